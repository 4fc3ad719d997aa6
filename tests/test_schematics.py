# ==============================================================================
# test_schematics.py: xschem netlists of the bias and buffer cells
# ==============================================================================
import math
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUBSTRATE = "sub!"

# expected devices
# Nodes are C B E for npn13G2 and P M for rppd and ptap1, without the
# substrate node that the checks add.
NPN = "npn13G2"
RPPD = "rppd"
PTAP = "ptap1"

CELLS = {
    "cml_bias": {
        "ports": ["IREF", "VB", "VCC", "VEE"],
        "devices": {
            "QD1":  (NPN,  ("VCC", "VCC", "nd1"),   {"Nx": 1}),
            "QD2":  (NPN,  ("nd1", "nd1", "nfc"),   {"Nx": 1}),
            "QF":   (NPN,  ("nfc", "IREF", "nvbf"), {"Nx": 1}),
            "RPD":  (RPPD, ("nvbf", "VEE"),         {"w": 1e-6, "l": 10e-6, "b": 0, "m": 1}),
            "RISO": (RPPD, ("nvbf", "VB"),          {"w": 1e-6, "l": 0.89e-6, "b": 0, "m": 1}),
            "QDR":  (NPN,  ("IREF", "IREF", "nrc"), {"Nx": 1}),
            "QR":   (NPN,  ("nrc", "nvbf", "nre"),  {"Nx": 1}),
            "RER":  (RPPD, ("nre", "VEE"),          {"w": 1e-6, "l": 0.5e-6, "b": 0, "m": 1}),
            "TAP":  (PTAP, ("VEE", SUBSTRATE),      {"w": 0.8e-6, "l": 3e-6}),
        },
    },
    "cml_buf_2": {
        "ports": ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
        "devices": {
            "QFA":  (NPN,  ("VCC", "A", "la"),      {"Nx": 1}),
            "QFAN": (NPN,  ("VCC", "A_N", "lan"),   {"Nx": 1}),
            "RFA":  (RPPD, ("la", "VEE"),           {"w": 1e-6, "l": 22.9e-6, "b": 0, "m": 1}),
            "RFAN": (RPPD, ("lan", "VEE"),          {"w": 1e-6, "l": 22.9e-6, "b": 0, "m": 1}),
            "QS1":  (NPN,  ("Y_N", "la", "ne"),     {"Nx": 1}),
            "QS2":  (NPN,  ("Y", "lan", "ne"),      {"Nx": 1}),
            "RL1":  (RPPD, ("VCC", "Y_N"),          {"w": 2e-6, "l": 2.815e-6, "b": 0, "m": 1}),
            "RL2":  (RPPD, ("VCC", "Y"),            {"w": 2e-6, "l": 2.815e-6, "b": 0, "m": 1}),
            "QDS":  (NPN,  ("ne", "ne", "nt"),      {"Nx": 1}),
            "QT":   (NPN,  ("nt", "VB", "nte"),     {"Nx": 2}),
            "RET":  (RPPD, ("nte", "VEE"),          {"w": 2e-6, "l": 0.5e-6, "b": 0, "m": 1}),
            "TAP":  (PTAP, ("VEE", SUBSTRATE),      {"w": 1.0222e-6, "l": 45.9978e-6}),
        },
    },
}


# ------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------
def read_subckt(path, cell):
    """Ports and element lines of .subckt `cell`, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    headers = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    assert len(headers) == 1, f"{path}: expected one .subckt, found {len(headers)}"
    start = headers[0]
    header = lines[start].split()
    assert header[1] == cell, f"{path}: .subckt {header[1]}, expected {cell}"
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return header[2:], lines[start + 1:end]


def split_params(fields):
    words = [field for field in fields if "=" not in field]
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    return words, params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def assert_params(where, found, expected, rel_tol=1e-9):
    for key, value in expected.items():
        assert key in found, f"{where}: parameter {key} missing"
        assert math.isclose(number(found[key]), value, rel_tol=rel_tol, abs_tol=1e-18), \
            f"{where}: {key}={found[key]}, expected {value}"


def parse_spice(path, cell):
    """Devices of the simulation netlist as name -> (model, nodes, params)."""
    ports, elements = read_subckt(path, cell)
    devices = {}
    for line in elements:
        fields = line.split()
        assert fields[0].startswith("X"), f"{path}: unexpected element {fields[0]}"
        words, params = split_params(fields[1:])
        devices[fields[0][1:]] = (words[-1], tuple(words[:-1]), params)
    return ports, devices


def parse_cdl(path, cell):
    """Devices of the LVS netlist as name -> (model, nodes, params)."""
    ports, elements = read_subckt(path, cell)
    devices = {}
    for line in elements:
        fields = line.split()
        name = fields[0]
        words, params = split_params(fields[1:])
        if name.startswith("Q"):
            devices[name[1:]] = (words[-1], tuple(words[:-1]), params)
        elif name.startswith("R") and "$SUB" in params:
            model = next(word for word in words if word.startswith("$["))
            nodes = tuple(words[:2]) + (params.pop("$SUB"),)
            devices[name[1:]] = (model.strip("$[]"), nodes, params)
        elif name.startswith("R"):
            devices[name[1:]] = (words[-1], tuple(words[:-1]), params)
        else:
            pytest.fail(f"{path}: unexpected element {name}")
    return ports, devices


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
    result = make(ROOT, home, "schematics", f"SPICE_DIR={base}/spice", f"LVS_DIR={base}/lvs")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (home / ".xschem").is_dir()
    return base


# ------------------------------------------------------------------------------
# simulation netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_spice_ports(netlists, cell):
    ports, _ = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    assert ports == CELLS[cell]["ports"]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_spice_devices(netlists, cell):
    _, devices = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    expected = CELLS[cell]["devices"]
    assert sorted(devices) == sorted(expected)

    for name, (model, nodes, params) in expected.items():
        found_model, found_nodes, found_params = devices[name]
        assert found_model == model, f"X{name}: model {found_model}"
        if model == NPN:
            assert found_nodes == nodes + (SUBSTRATE,), f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"Nx"}
        elif model == RPPD:
            assert found_nodes == nodes + (SUBSTRATE,), f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"w", "l", "b", "m"}
        else:
            assert found_nodes == nodes, f"X{name}: nodes {found_nodes}"
            assert set(found_params) == {"R", "w", "l"}
        assert_params(f"X{name}", found_params, params)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_substrate_reaches_vee_only_through_tap(netlists, cell):
    ports, devices = parse_spice(netlists / "spice" / f"{cell}.spice", cell)
    assert SUBSTRATE not in ports

    for name, (model, nodes, _) in devices.items():
        if model in (NPN, RPPD):
            assert nodes[-1] == SUBSTRATE, f"X{name}: bulk {nodes[-1]}"
            assert SUBSTRATE not in nodes[:-1], f"X{name}: substrate on a main terminal"
    taps = [name for name, (model, _, _) in devices.items() if model == PTAP]
    assert taps == ["TAP"]


# ------------------------------------------------------------------------------
# LVS netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cdl_matches_table(netlists, cell):
    ports, devices = parse_cdl(netlists / "lvs" / f"{cell}.cdl", cell)
    assert ports == CELLS[cell]["ports"]
    expected = CELLS[cell]["devices"]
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
        else:
            assert found_nodes == nodes, f"{name}: nodes {found_nodes}"
            area = params["w"] * params["l"]
            perimeter = 2 * (params["w"] + params["l"])
            # xschem prints area and perimeter to four digits
            assert_params(name, found_params, {"A": area, "P": perimeter}, rel_tol=1e-3)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cdl_element_prefixes(netlists, cell):
    """Element letters that the kit's LVS reader sorts devices by."""
    _, elements = read_subckt(netlists / "lvs" / f"{cell}.cdl", cell)
    for line in elements:
        name = line.split()[0]
        model = CELLS[cell]["devices"][name[1:]][0]
        assert name[0] == ("Q" if model == NPN else "R"), line


# ------------------------------------------------------------------------------
# reader self-checks
# ------------------------------------------------------------------------------
def test_reader_rejects_wrong_cell(netlists):
    with pytest.raises(AssertionError):
        read_subckt(netlists / "spice" / "cml_bias.spice", "cml_buf_2")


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


@pytest.mark.parametrize("body, message", [
    (None, "no netlist"),
    ("", "no netlist"),
    ("* only a comment\\n", "no .subckt"),
    (".subckt cml_bias IREF VB VCC VEE\\n", "no .ends"),
    (".subckt cml_bias IREF VB VCC VEE\\n*  QD1 -  npn13G2  IS MISSING !!!!\\n.ends\\n", "missing symbols"),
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
    xschem = fake_xschem(tmp_path, ".subckt cml_bias IREF VB VCC VEE\\n.ends\\n")
    result = make(root, tmp_path, f"XSCHEM={xschem}", "build/spice/cml_bias.spice")
    assert result.returncode == 0, result.stderr
    assert (root / "build" / "spice" / "cml_bias.spice").exists()
