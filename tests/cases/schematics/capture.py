# ==============================================================================
# capture.py: writes a cell's expected devices from its netlist
# ==============================================================================
# Used for cells whose schematic a generator writes (cml_latch_2), so that a
# change of the generator shows up as a change of this file in review.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from twinrail.benches.spice import number, read_netlist  # noqa: E402

KEEP = {"npn13G2": ["Nx"], "rppd": ["w", "l", "b", "m"], "ptap1": ["w", "l"], "cap_cmim": ["w", "l", "m"]}


def capture(cell):
    part = read_netlist(ROOT / "build" / "spice" / f"{cell}.spice").subcircuits[cell.lower()]
    lines = [
        "# " + "=" * 78,
        f"# {cell}.toml: devices expected in the {cell} netlists",
        "# " + "=" * 78,
        f"# Captured from build/spice/{cell}.spice by tests/cases/schematics/capture.py.",
        "# Nodes are C B E for npn13G2, P M for rppd and ptap1 and the plates for",
        "# cap_cmim, without the substrate node that the checks add.",
        "",
        "[devices]",
    ]
    width = max(len(element.name) for element in part.elements) - 1
    for element in part.elements:
        model = next(model for model in KEEP if model.lower() == element.model.lower())
        nodes = element.nodes[:3] if model == "npn13G2" else element.nodes[:2]
        params = ", ".join(f"{key} = {number(element.values[key.lower()]):.6g}" for key in KEEP[model])
        nodes_text = ", ".join(f'"{node}"' for node in nodes)
        lines.append(f'{element.name[1:]:<{width}} = {{model = "{model}", nodes = [{nodes_text}], params = {{{params}}}}}')
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        (Path(__file__).parent / f"{cell}.toml").write_text(capture(cell))
