# ==============================================================================
# test_schematics.py: xschem netlists of the drawn cells
# ==============================================================================
import importlib.util
import math
import os
import shutil
import stat
import subprocess
import tomllib
from pathlib import Path

import pytest

from twinrail.benches.spice import number, read_netlist
from twinrail.cells import CELLS, names

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/schematics"
SUBSTRATE = "sub!"

NPN = "npn13G2"
RPPD = "rppd"
PTAP = "ptap1"
CMIM = "cap_cmim"


def expected_devices(cell, folder=CASES):
    """Name -> (model, nodes, params) of tests/cases/schematics/CELL.toml."""
    path = folder / f"{cell}.toml"
    assert path.is_file(), f"{cell} has no expected devices in {path}"
    devices = tomllib.loads(path.read_text())["devices"]
    return {name: (entry["model"], tuple(entry["nodes"]), entry["params"]) for name, entry in devices.items()}


def table_ports(cell):
    return [port.name for port in CELLS[cell].ports]


# ------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------
def subcircuit(path, cell):
    """The netlist's one .subckt, which must be `cell`."""
    circuit = read_netlist(path)
    found = [part.name for part in circuit.subcircuits.values()]
    assert found == [cell], f"{path}: .subckt {', '.join(found)}, expected {cell}"
    assert not circuit.elements, f"{path}: elements outside .subckt {cell}"
    return circuit.subcircuits[cell.lower()]


def split_params(fields):
    words = [field for field in fields if "=" not in field]
    params = {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
    return words, params


def assert_params(where, found, expected, rel_tol=1e-9):
    for key, value in expected.items():
        key = key.lower()
        assert key in found, f"{where}: parameter {key} missing"
        assert math.isclose(number(found[key]), value, rel_tol=rel_tol, abs_tol=1e-18), \
            f"{where}: {key}={found[key]}, expected {value}"


def parse_spice(path, cell):
    """Ports, and devices of the simulation netlist as name -> (model, nodes, params)."""
    part = subcircuit(path, cell)
    devices = {}
    for element in part.elements:
        assert element.name.startswith("X"), f"{path}: unexpected element {element.name}"
        devices[element.name[1:]] = (element.model, tuple(element.nodes), element.values)
    return part.ports, devices


def parse_cdl(path, cell):
    """Ports, and devices of the LVS netlist as name -> (model, nodes, params).

    The bench reader keeps only the line of a Q or R element, so its fields
    are split here.
    """
    part = subcircuit(path, cell)
    devices = {}
    for element in part.elements:
        fields = element.text.split()
        name = fields[0]
        words, params = split_params(fields[1:])
        if name.startswith("Q"):
            devices[name[1:]] = (words[-1], tuple(words[:-1]), params)
        elif name.startswith("R") and "$sub" in params:
            model = next(word for word in words if word.startswith("$["))
            nodes = tuple(words[:2]) + (params.pop("$sub"),)
            devices[name[1:]] = (model.strip("$[]"), nodes, params)
        elif name.startswith("R") or name.startswith("C"):
            devices[name[1:]] = (words[-1], tuple(words[:-1]), params)
        else:
            pytest.fail(f"{path}: unexpected element {name}")
    return part.ports, devices


# ------------------------------------------------------------------------------
# netlisting
# ------------------------------------------------------------------------------
def make(root, home, *arguments):
    env = dict(os.environ, HOME=str(home))
    return subprocess.run(["make", "--no-print-directory", "-f", "mk/schematics.mk", *arguments],
                          cwd=root, env=env, capture_output=True, text=True, timeout=120)


def copy_project(destination):
    """Copy of the makefile fragment and xschem folder for runs that break them."""
    (destination / "mk").mkdir(parents=True)
    shutil.copy(ROOT / "mk" / "schematics.mk", destination / "mk")
    shutil.copytree(ROOT / "xschem", destination / "xschem")
    return destination


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    base = tmp_path_factory.mktemp("netlists")
    home = base / "home"
    home.mkdir()
    result = make(ROOT, home, "schematics", "CELLS=" + " ".join(names()),
                  f"SPICE_DIR={base}/spice", f"LVS_DIR={base}/lvs")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (home / ".xschem").is_dir()
    return base


# ------------------------------------------------------------------------------
# simulation netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", names())
def test_spice_ports(netlists, cell):
    ports, _ = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    assert ports == table_ports(cell)


@pytest.mark.parametrize("cell", names())
def test_spice_devices(netlists, cell):
    _, devices = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    expected = expected_devices(cell)
    assert sorted(devices) == sorted(expected)

    for name, (model, nodes, params) in expected.items():
        found_model, found_nodes, found_params = devices[name]
        assert found_model == model, f"X{name}: model {found_model}"
        if model == NPN:
            assert found_nodes == nodes + (SUBSTRATE,), f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"nx"}
        elif model == RPPD:
            assert found_nodes == nodes + (SUBSTRATE,), f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"w", "l", "b", "m"}
        elif model == CMIM:
            assert found_nodes == nodes, f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"w", "l", "m"}
        else:
            assert found_nodes == nodes, f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"r", "w", "l"}
        assert_params(f"X{name}", found_params, params)


@pytest.mark.parametrize("cell", names())
def test_substrate_reaches_vee_only_through_tap(netlists, cell):
    ports, devices = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    assert SUBSTRATE not in ports

    for name, (model, nodes, _) in devices.items():
        if model == CMIM:
            assert SUBSTRATE not in nodes, f"X{name}: substrate on a plate"
        elif model in (NPN, RPPD):
            assert nodes[-1] == SUBSTRATE, f"X{name}: bulk {nodes[-1]}"
            assert SUBSTRATE not in nodes[:-1], f"X{name}: substrate on a main terminal"
    taps = [name for name, (model, _, _) in devices.items() if model == PTAP]
    assert taps and all(name.startswith("TAP") for name in taps), taps
    for name in taps:
        assert devices[name][1] == ("VEE", SUBSTRATE), f"X{name}: nodes {devices[name][1]}"


# ------------------------------------------------------------------------------
# LVS netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", names())
def test_cdl_matches_table(netlists, cell):
    ports, devices = parse_cdl(netlists / "lvs" / f"{cell}.cdl", cell)
    assert ports == table_ports(cell)
    expected = expected_devices(cell)
    assert sorted(devices) == sorted(expected)

    for name, (model, nodes, params) in expected.items():
        found_model, found_nodes, found_params = devices[name]
        assert found_model == model, f"{name}: model {found_model}"
        if model == NPN:
            assert found_nodes == nodes + (SUBSTRATE,), f"{name}: nodes {found_nodes}"
            assert_params(name, found_params, {"Nx": params["Nx"], "m": 1})
        elif model == RPPD:
            assert found_nodes == nodes + (SUBSTRATE,), f"{name}: nodes {found_nodes}"
            assert_params(name, found_params, params)
        elif model == CMIM:
            assert found_nodes == nodes, f"{name}: nodes {found_nodes}"
            assert_params(name, found_params, params)
        else:
            assert found_nodes == nodes, f"{name}: nodes {found_nodes}"
            area = params["w"] * params["l"]
            perimeter = 2 * (params["w"] + params["l"])
            # xschem prints area and perimeter to four digits
            assert_params(name, found_params, {"A": area, "P": perimeter}, rel_tol=1e-3)


@pytest.mark.parametrize("cell", names())
def test_cdl_element_prefixes(netlists, cell):
    """Element letters that the kit's LVS reader sorts devices by."""
    expected = expected_devices(cell)
    for element in subcircuit(netlists / "lvs" / f"{cell}.cdl", cell).elements:
        model = expected[element.name[1:]][0]
        assert element.name[0] == {NPN: "Q", CMIM: "C"}.get(model, "R"), element.text


# ------------------------------------------------------------------------------
# reader self-checks
# ------------------------------------------------------------------------------
def test_reader_rejects_wrong_cell(netlists):
    with pytest.raises(AssertionError):
        subcircuit(netlists / "spice" / "cml_bias.spice", "cml_buf_2")


def test_every_table_cell_has_expected_devices():
    missing = [cell for cell in names() if not (CASES / f"{cell}.toml").is_file()]
    assert not missing, f"no expected devices in {CASES} for " + ", ".join(missing)
    strays = sorted(path.stem for path in CASES.glob("*.toml") if path.stem not in CELLS)
    assert not strays, "expected devices of cells outside the table: " + ", ".join(strays)


def test_cell_without_expected_devices_fails():
    with pytest.raises(AssertionError, match="no expected devices"):
        expected_devices("cml_nokit_9")


def test_garbled_expected_devices_fail(tmp_path):
    (tmp_path / "cml_bias.toml").write_text('[devices]\nQD1 = {model = "npn13G2", nodes = [\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        expected_devices("cml_bias", tmp_path)


def test_parameter_check_catches_both_directions():
    assert_params("R", {"l": "10e-6"}, {"l": 10e-6})
    with pytest.raises(AssertionError):
        assert_params("R", {"l": "10.1e-6"}, {"l": 10e-6})
    with pytest.raises(AssertionError):
        assert_params("R", {"l": "9.9e-6"}, {"l": 10e-6})
    with pytest.raises(AssertionError):
        assert_params("R", {"w": "1e-6"}, {"l": 10e-6})


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------
def assert_make_fails(root, home, target, message):
    result = make(root, home, target)
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr
    assert not (root / target).exists()
    assert not (root / (target + ".tmp")).exists()


@pytest.mark.parametrize("target", ["build/spice/cml_buf_2.spice", "build/lvs/cml_buf_2.cdl"])
def test_missing_schematic_fails(tmp_path, target):
    root = copy_project(tmp_path / "project")
    (root / "xschem" / "cml_buf_2.sch").unlink()
    assert_make_fails(root, tmp_path, target, "cml_buf_2")


def test_unknown_cell_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    assert_make_fails(root, tmp_path, "build/spice/nosuch.spice", "nosuch")


def test_list_targets_need_the_cells(tmp_path):
    root = copy_project(tmp_path / "project")
    result = make(root, tmp_path, "schematics")
    assert result.returncode != 0, result.stdout
    assert "no CELLS given" in result.stderr, result.stderr
    assert not (root / "build").exists()


@pytest.mark.parametrize("target", ["build/spice/cml_buf_2.spice", "build/lvs/cml_buf_2.cdl"])
def test_garbled_schematic_fails(tmp_path, target):
    root = copy_project(tmp_path / "project")
    (root / "xschem" / "cml_buf_2.sch").write_text("this is no schematic {{\n")
    assert_make_fails(root, tmp_path, target, "xschem failed")


def test_truncated_schematic_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    schematic = root / "xschem" / "cml_bias.sch"
    text = schematic.read_text()
    schematic.write_text(text[: len(text) // 2])
    assert_make_fails(root, tmp_path, "build/spice/cml_bias.spice", "xschem failed")


def test_missing_symbol_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    schematic = root / "xschem" / "cml_bias.sch"
    schematic.write_text(schematic.read_text().replace("sg13g2_pr/npn13G2.sym", "nokit/npn13G2.sym"))
    assert_make_fails(root, tmp_path, "build/spice/cml_bias.spice", "cml_bias")


def test_failed_run_removes_old_netlist(tmp_path):
    root = copy_project(tmp_path / "project")
    assert make(root, tmp_path, "build/spice/cml_bias.spice").returncode == 0
    (root / "xschem" / "cml_bias.sch").write_text("garbage\n")
    assert_make_fails(root, tmp_path, "build/spice/cml_bias.spice", "xschem failed")


def fake_xschem(folder, body):
    """Stand-in for xschem that writes body, if given, as the -N file in the -o folder."""
    script = folder / "fake_xschem"
    write = "" if body is None else f'printf "%b" "{body}" > "$out/$name"'
    script.write_text(
        "#!/bin/sh\n"
        'while [ $# -gt 0 ]; do\n'
        '  case "$1" in -o) out=$2; shift ;; -N) name=$2; shift ;; esac\n'
        "  shift\n"
        "done\n"
        f"{write}\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


BIAS_HEADER = ".subckt cml_bias " + " ".join(table_ports("cml_bias")) + "\\n"


@pytest.mark.parametrize("body, message", [
    (None, "no netlist"),
    ("", "no netlist"),
    ("* only a comment\\n", "no .subckt"),
    (BIAS_HEADER, "no .ends"),
    (BIAS_HEADER + "*  QD1 -  npn13G2  IS MISSING !!!!\\n.ends\\n", "missing symbols"),
])
def test_bad_xschem_output_fails(tmp_path, body, message):
    root = copy_project(tmp_path / "project")
    xschem = fake_xschem(tmp_path, body)
    result = make(root, tmp_path, f"XSCHEM={xschem}", "build/spice/cml_bias.spice")
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr
    assert not list((root / "build" / "spice").glob("cml_bias.spice*"))


def test_fake_xschem_good_output_passes(tmp_path):
    """The stand-in passes the checks when its netlist is whole."""
    root = copy_project(tmp_path / "project")
    xschem = fake_xschem(tmp_path, BIAS_HEADER + ".ends\\n")
    result = make(root, tmp_path, f"XSCHEM={xschem}", "build/spice/cml_bias.spice")
    assert result.returncode == 0, result.stderr
    assert (root / "build" / "spice" / "cml_bias.spice").exists()


# ------------------------------------------------------------------------------
# the voted latch's generator
# ------------------------------------------------------------------------------

def latch_generator():
    spec = importlib.util.spec_from_file_location("latch_generator", ROOT / "xschem" / "cml_latch_2.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("w, l, value", [(1e-6, 22.9e-6, "5.988k"), (2e-6, 2.815e-6, "399.9"),
                                         (0.5e-6, 40e-6, "20.69k")])
def test_resistor_value_as_the_symbol_gives_it(w, l, value):
    # the first two as xschem wrote them into the hand-drawn cml_buf_2.sch
    assert latch_generator().resistance(w, l) == value


def test_resistor_value_on_either_side_of_a_kilohm():
    resistance = latch_generator().resistance
    assert resistance(1e-6, 3.8e-6) == "1.052k"
    assert resistance(1e-6, 3.5e-6) == "974.6"

