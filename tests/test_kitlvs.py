# ==============================================================================
# test_kitlvs.py: kit LVS runs and their result reader
# ==============================================================================

import contextlib
import io
import re
import shutil
from pathlib import Path

import pytest
from conftest import require

from twinrail import kitlvs
from twinrail.cells import drawn
from twinrail.kitlvs import KitLvsError

# The case files end in .txt because the ignore list drops *.log and *.lvsdb.
ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/kitlvs"
GDS   = ROOT / "build/gds"
LVS   = ROOT / "build/lvs"

VIEWS = [GDS / f"{cell}.gds" for cell in drawn()] + [LVS / f"{cell}.cdl" for cell in drawn()]

# the cell whose netlist gets a larger ptap1 in the kit runs
ALTERED = "cml_buf_2"


@pytest.fixture
def views():
    require(["klayout"], VIEWS)


needs_views = pytest.mark.usefixtures("views")

CRASHING_DECK = """import sys
print("ERROR: RuntimeError: deck fell over")
sys.exit(3)
"""

SILENT_DECK = "print('nothing written')\n"


def run(*arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = kitlvs.main([str(argument) for argument in arguments])
    return code, output.getvalue()


def line_of(output, cell):
    return next(line for line in output.splitlines() if line.startswith(cell + ":"))


@pytest.fixture
def inputs(tmp_path):
    """Folders with a placeholder GDS and netlist of cml_bias, and a run folder."""
    gds, netlists = tmp_path / "gds", tmp_path / "netlists"
    gds.mkdir()
    netlists.mkdir()
    (gds / "cml_bias.gds").write_text("placeholder")
    (netlists / "cml_bias.cdl").write_text("placeholder")
    return gds, netlists, tmp_path / "runs"


def fake_deck(tmp_path, text):
    deck = tmp_path / "run_lvs.py"
    deck.write_text(text)
    return deck


# ------------------------------------------------------------------------------
# result reader
# ------------------------------------------------------------------------------

def test_match_passes():
    assert kitlvs.verdict(CASES / "pass.log.txt", CASES / "tiny.lvsdb.txt", "tiny") == (True, "")


def test_parameter_mismatch_fails():
    passed, detail = kitlvs.verdict(CASES / "fail.log.txt", CASES / "tiny_params.lvsdb.txt", "tiny")
    assert not passed
    assert detail.startswith("device TAP (layout $1) parameters differ")


def test_port_error_is_reported():
    passed, detail = kitlvs.verdict(CASES / "fail.log.txt", CASES / "tiny_ports.lvsdb.txt", "tiny")
    assert not passed
    assert detail == "Port mismatch '$2' vs. 'VEE'"


@pytest.mark.parametrize("log, lvsdb", [
    ("pass.log.txt", "tiny_params.lvsdb.txt"),
    ("pass.log.txt", "tiny_ports.lvsdb.txt"),
    ("fail.log.txt", "tiny.lvsdb.txt"),
])
def test_log_and_cross_reference_must_agree(log, lvsdb):
    passed, _ = kitlvs.verdict(CASES / log, CASES / lvsdb, "tiny")
    assert not passed


@pytest.mark.parametrize("log", ["unknown.log.txt", "garbled.log.txt", "both.log.txt", "missing.log.txt"])
def test_log_without_one_result_fails(log):
    with pytest.raises(KitLvsError, match="comparison result|both PASS and FAIL|unreadable log"):
        kitlvs.verdict(CASES / log, CASES / "tiny.lvsdb.txt", "tiny")


@pytest.mark.parametrize("lvsdb", ["garbled.lvsdb.txt", "truncated.lvsdb.txt", "missing.lvsdb.txt"])
def test_bad_cross_reference_fails(lvsdb):
    with pytest.raises(KitLvsError, match="no cross-reference|unreadable|no such file"):
        kitlvs.verdict(CASES / "pass.log.txt", CASES / lvsdb, "tiny")


def test_other_top_cell_fails():
    with pytest.raises(KitLvsError, match="no layout circuit cml_bias"):
        kitlvs.verdict(CASES / "pass.log.txt", CASES / "tiny.lvsdb.txt", "cml_bias")


def test_summary_limit():
    items = [f"net N{index}" for index in range(kitlvs.SHOWN + 1)]
    assert "more" not in kitlvs.summary(items[:-1])
    assert kitlvs.summary(items).endswith("; and 1 more")


def test_run_folder_needs_one_log(tmp_path):
    with pytest.raises(KitLvsError, match="no run log"):
        kitlvs.outputs(tmp_path, "tiny")
    for stamp in ("2026_01_01_00_00_00", "2026_01_01_00_00_01"):
        shutil.copy(CASES / "pass.log.txt", tmp_path / f"lvs_run_{stamp}.log")
    with pytest.raises(KitLvsError, match="2 run logs"):
        kitlvs.outputs(tmp_path, "tiny")


# ------------------------------------------------------------------------------
# command line without the kit deck
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path):
    code, output = run("nocell", "--runs", tmp_path)
    assert code == 1
    assert line_of(output, "nocell").startswith("nocell: FAIL nocell is no drawn cell")
    assert "kit lvs: 0 runs" in output


@pytest.mark.parametrize("index, name, message", [(0, "cml_bias.gds", "no such layout"),
                                                  (1, "cml_bias.cdl", "no such netlist")])
def test_missing_input_fails(inputs, index, name, message):
    gds, netlists, runs = inputs
    (inputs[index] / name).unlink()
    code, output = run("cml_bias", "--gds", gds, "--netlists", netlists, "--runs", runs)
    assert code == 1
    assert message in line_of(output, "cml_bias")


def test_deck_crash_fails(inputs, tmp_path):
    gds, netlists, runs = inputs
    deck = fake_deck(tmp_path, CRASHING_DECK)
    code, output = run("cml_bias", "--gds", gds, "--netlists", netlists, "--runs", runs, "--deck", deck)
    assert code == 1
    assert line_of(output, "cml_bias") == "cml_bias: FAIL the deck exited with code 3: ERROR: RuntimeError: deck fell over"


def test_deck_without_results_fails(inputs, tmp_path):
    gds, netlists, runs = inputs
    deck = fake_deck(tmp_path, SILENT_DECK)
    code, output = run("cml_bias", "--gds", gds, "--netlists", netlists, "--runs", runs, "--deck", deck)
    assert code == 1
    assert "no run log" in line_of(output, "cml_bias")


def test_foreign_run_folder_is_kept(inputs, tmp_path):
    gds, netlists, runs = inputs
    notes = runs / "cml_bias" / "notes.txt"
    notes.parent.mkdir(parents=True)
    notes.write_text("keep")
    code, output = run("cml_bias", "--gds", gds, "--netlists", netlists, "--runs", runs,
                       "--deck", fake_deck(tmp_path, SILENT_DECK))
    assert code == 1
    assert "will not empty" in line_of(output, "cml_bias")
    assert notes.read_text() == "keep"


def test_zero_jobs_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        run("cml_bias", "--jobs", 0, "--runs", tmp_path)


# ------------------------------------------------------------------------------
# kit deck on the drawn cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """Every cell as drawn, but ALTERED against a netlist whose ptap1 area is 5 % larger."""
    netlists = tmp_path_factory.mktemp("netlists")
    for cell in drawn():
        shutil.copy(LVS / f"{cell}.cdl", netlists)

    def larger(line):
        return re.sub(r"\bA=(\S+)", lambda match: f"A={float(match.group(1)) * 1.05:.6g}", line) if " ptap1 " in line else line

    original = (LVS / f"{ALTERED}.cdl").read_text()
    altered = "\n".join(larger(line) for line in original.splitlines()) + "\n"
    assert altered != original
    (netlists / f"{ALTERED}.cdl").write_text(altered)

    runs = tmp_path_factory.mktemp("runs")
    code, output = run(*drawn(), "--netlists", netlists, "--runs", runs, "--gds", GDS)
    return code, output, runs


@needs_views
@pytest.mark.parametrize("cell", [cell for cell in drawn() if cell != ALTERED])
def test_drawn_cell_passes(kit_runs, cell):
    _, output, runs = kit_runs
    assert line_of(output, cell) == f"{cell}: PASS"
    assert (runs / cell / f"{cell}_extracted.cir").is_file()


@needs_views
def test_larger_ptap_fails(kit_runs):
    code, output, _ = kit_runs
    assert code == 1
    assert re.match(rf"{ALTERED}: FAIL device TAP \(layout \$\d+\) parameters differ", line_of(output, ALTERED))
    assert re.search(rf"^kit lvs: {len(drawn())} runs, \d+ s$", output, re.MULTILINE)
