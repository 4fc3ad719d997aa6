# ==============================================================================
# test_cells.py: the cell table against each cell's sources and views
# ==============================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from twinrail import cells
from twinrail.benches.spice import read_deck
from twinrail.cells import CELLS, TABLE, Cell, Port, drawn, names

ROOT = Path(__file__).resolve().parents[1]

SOURCES = [("layout", ".py"), ("xschem", ".sch"), ("xschem", ".sym"), ("verilog", ".v")]

# sources that only a drawn cell has
DRAWN_ONLY = [("layout", ".py")]

VERILOG_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SYMBOL_DIRECTIONS  = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
SUPPLY_USES        = ("POWER", "GROUND")


def made_up(name="cml_nokit_9", ports=None, **fields):
    ports = ports or (Port("A", "INPUT", "SIGNAL"), Port("VCC", "INOUT", "POWER"), Port("VEE", "INOUT", "GROUND"))
    values = dict(name=name, function="made up", tail="", ports=ports, ring=False, benches=(), signoff={})
    values.update(fields)
    return Cell(**values)


# ------------------------------------------------------------------------------
# Sources of every cell
# ------------------------------------------------------------------------------

def source_problems(root, cell_names, drawn_names):
    problems = []
    for folder, suffix in SOURCES:
        owners = drawn_names if (folder, suffix) in DRAWN_ONLY else cell_names
        found = {path.stem for path in (root / folder).glob("*" + suffix)}
        problems += [f"{folder}/{stem}{suffix} belongs to no cell of the table" for stem in sorted(found - set(cell_names))]
        problems += [f"{folder}/{stem}{suffix} belongs to a cell that is not drawn"
                     for stem in sorted(found & set(cell_names) - set(owners))]
        problems += [f"{cell} has no {folder}/{cell}{suffix}" for cell in owners if cell not in found]
    return problems


def test_every_source_belongs_to_a_table_cell():
    assert source_problems(ROOT, names(), drawn()) == []


@pytest.fixture
def sources(tmp_path):
    for folder, suffix in SOURCES:
        (tmp_path / folder).mkdir(exist_ok=True)
        for cell in drawn() if (folder, suffix) in DRAWN_ONLY else names():
            (tmp_path / folder / (cell + suffix)).write_text("")
    return tmp_path


def test_source_check_passes_a_whole_set(sources):
    assert source_problems(sources, names(), drawn()) == []


def test_stray_layout_fails(sources):
    (sources / "layout" / "cml_nokit_9.py").write_text("")
    assert source_problems(sources, names(), drawn()) == ["layout/cml_nokit_9.py belongs to no cell of the table"]


def test_layout_of_a_cell_not_drawn_fails(sources):
    # the last cell of the table taken for one with a schematic only
    undrawn = names()[-1]
    (sources / "layout" / (undrawn + ".py")).write_text("")
    others = [cell for cell in drawn() if cell != undrawn]
    assert source_problems(sources, names(), others) == [f"layout/{undrawn}.py belongs to a cell that is not drawn"]


@pytest.mark.parametrize("folder, suffix", SOURCES)
def test_missing_source_fails(sources, folder, suffix):
    cell = drawn()[-1]
    (sources / folder / (cell + suffix)).unlink()
    assert source_problems(sources, names(), drawn()) == [f"{cell} has no {folder}/{cell}{suffix}"]


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def verilog_ports(text):
    """Module name and its ANSI port list as (name, direction), in order."""
    text = re.sub(r"(?s)/\*.*?\*/|//[^\n]*", "", text)
    header = re.search(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text)
    if not header:
        raise ValueError("no module header with a port list")
    ports = []
    for entry in header[2].split(","):
        port = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)\s*", entry)
        if not port:
            raise ValueError(f"unread port declaration {entry.strip()!r}")
        ports.append((port[2], VERILOG_DIRECTIONS[port[1]]))
    return header[1], ports


def verilog_problems(cell, text):
    module, ports = verilog_ports(text)
    problems = []
    if module != cell.name:
        problems.append(f"module {module}, table cell {cell.name}")
    expected = [(port.name, port.direction) for port in cell.ports]
    if ports != expected:
        problems.append(f"ports {ports}, table {expected}")
    directions = dict(ports)
    for port in cell.ports:
        if port.use in SUPPLY_USES and directions.get(port.name) != "INOUT":
            problems.append(f"supply {port.name} is {directions.get(port.name, 'missing')}, not inout")
    return problems


@pytest.mark.parametrize("cell", names())
def test_verilog_ports_follow_the_table(cell):
    assert verilog_problems(CELLS[cell], (ROOT / "verilog" / f"{cell}.v").read_text()) == []


def buffer_verilog():
    return (ROOT / "verilog" / "cml_buf_2.v").read_text()


def test_swapped_verilog_ports_fail():
    text = buffer_verilog()
    first, second = "    input  wire A,\n", "    input  wire A_N,\n"
    assert first in text and second in text
    swapped = text.replace(first, "@").replace(second, first).replace("@", second)
    assert verilog_problems(CELLS["cml_buf_2"], swapped)


def test_verilog_direction_other_than_the_table_fails():
    text = buffer_verilog().replace("input  wire VB,", "inout  wire VB,")
    assert verilog_problems(CELLS["cml_buf_2"], text)


def test_missing_verilog_port_fails():
    text = buffer_verilog().replace("    output wire Y_N,\n", "")
    assert verilog_problems(CELLS["cml_buf_2"], text)


def test_other_module_name_fails():
    text = buffer_verilog().replace("module cml_buf_2", "module cml_buf_4")
    assert verilog_problems(CELLS["cml_buf_2"], text) == ["module cml_buf_4, table cell cml_buf_2"]


def test_supply_that_is_not_inout_fails_in_both_places():
    cell = made_up(ports=(Port("A", "INPUT", "SIGNAL"), Port("VCC", "INPUT", "POWER"), Port("VEE", "INOUT", "GROUND")))
    text = "module cml_nokit_9 (input wire A, input wire VCC, inout wire VEE);\nendmodule\n"
    assert verilog_problems(cell, text) == ["supply VCC is INPUT, not inout"]


@pytest.mark.parametrize("text", [
    "",
    "module cml_buf_2;\nendmodule\n",
    "module cml_buf_2 (\n    input  wire A,\n    wire B\n);\nendmodule\n",
    "module cml_buf_2 (\n    input  wire [1:0] A\n);\nendmodule\n",
])
def test_unread_verilog_fails(text):
    with pytest.raises(ValueError):
        verilog_problems(CELLS["cml_buf_2"], text)


# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

def symbol_pins(text):
    """(name, direction) of the symbol's pins, in the order drawn."""
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        attributes = re.fullmatch(r"B 5 (?:\S+ ){4}\{(.*)\}\s*", line)
        if not attributes:
            raise ValueError(f"unread pin line {line!r}")
        fields = {key: value.strip('"') for key, value in re.findall(r'(\w+)=("[^"]*"|\S+)', attributes[1])}
        if "name" not in fields or fields.get("dir") not in SYMBOL_DIRECTIONS:
            raise ValueError(f"pin without a name or a dir of in, out or inout: {line!r}")
        pins.append((fields["name"], SYMBOL_DIRECTIONS[fields["dir"]]))
    if not pins:
        raise ValueError("the symbol has no pins")
    return pins


def symbol_problems(cell, text):
    pins = symbol_pins(text)
    expected = [(port.name, port.direction) for port in cell.ports]
    return [] if pins == expected else [f"pins {pins}, table {expected}"]


@pytest.mark.parametrize("cell", names())
def test_symbol_pins_follow_the_table(cell):
    assert symbol_problems(CELLS[cell], (ROOT / "xschem" / f"{cell}.sym").read_text()) == []


def bias_symbol():
    return (ROOT / "xschem" / "cml_bias.sym").read_text()


def test_symbol_direction_other_than_the_table_fails():
    text = bias_symbol().replace("{name=VB dir=out}", "{name=VB dir=inout}")
    assert symbol_problems(CELLS["cml_bias"], text)


def test_swapped_symbol_pins_fail():
    text = bias_symbol()
    lines = text.splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    assert symbol_problems(CELLS["cml_bias"], "\n".join(lines))


def test_missing_symbol_pin_fails():
    text = "\n".join(line for line in bias_symbol().splitlines() if "name=IREF" not in line)
    assert symbol_problems(CELLS["cml_bias"], text)


@pytest.mark.parametrize("text", [
    "",
    "B 5 -122.5 -2.5 -117.5 2.5 {name=IREF}\n",
    "B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=sideways}\n",
    "B 5 -122.5 -2.5 -117.5 2.5 {name=IREF\ndir=in}\n",
])
def test_unread_symbol_fails(text):
    with pytest.raises(ValueError):
        symbol_problems(CELLS["cml_bias"], text)


# ------------------------------------------------------------------------------
# README cell table
# ------------------------------------------------------------------------------

def readme_rows(text):
    """Rows of the table in section 1 as dicts keyed by its header."""
    section = re.search(r"(?ms)^## 1\. Cells$(.*?)(?=^## |\Z)", text)
    if not section:
        raise ValueError("no section 1. Cells")
    lines = [line.strip() for line in section[1].splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError("section 1 holds no table")
    split = lambda line: [field.strip() for field in line.strip("|").split("|")]
    header = split(lines[0])
    missing = [column for column in ("Cell", "Function", "Tail", "Pins") if column not in header]
    if missing:
        raise ValueError("the table has no column " + ", ".join(missing))
    rows = []
    for line in lines[2:]:
        fields = split(line)
        if len(fields) != len(header):
            raise ValueError(f"row of {len(fields)} columns under a header of {len(header)}: {line}")
        rows.append(dict(zip(header, fields)))
    return rows


# size column of a cell that has only its schematic
NOT_DRAWN = "not drawn"


def lef_sizes(text):
    """Cell name to "W x H" in um from the MACRO blocks of a LEF."""
    sizes = dict(re.findall(r"(?ms)^MACRO (\S+)$.*?^  SIZE (\S+ BY \S+) ;", text))
    if not sizes:
        raise ValueError("the LEF holds no MACRO with a SIZE")
    return {name: size.replace(" BY ", " x ") for name, size in sizes.items()}


def readme_problems(table, text, sizes=None):
    rows = readme_rows(text)
    problems = []
    listed = [row["Cell"] for row in rows]
    if listed != [cell.name for cell in table]:
        problems.append(f"cells {listed}, table {[cell.name for cell in table]}")
    by_name = {cell.name: cell for cell in table}
    for row in rows:
        cell = by_name.get(row["Cell"])
        if cell is None:
            continue
        if row["Function"] != cell.function:
            problems.append(f"{cell.name}: function {row['Function']!r}, table {cell.function!r}")
        if row["Tail"] != cell.tail:
            problems.append(f"{cell.name}: tail {row['Tail']!r}, table {cell.tail!r}")
        pins = [pin for pin in re.split(r"[,\s]+", row["Pins"]) if pin]
        if pins != [port.name for port in cell.ports]:
            problems.append(f"{cell.name}: pins {pins}, table {[port.name for port in cell.ports]}")
        if sizes is not None:
            size = sizes.get(cell.name) if cell.drawn else NOT_DRAWN
            if row.get("Size (um)") != size:
                problems.append(f"{cell.name}: size {row.get('Size (um)')!r}, LEF {size!r}")
    return problems


def readme():
    return (ROOT / "README.md").read_text()


def committed_sizes():
    return lef_sizes((ROOT / "lef" / "twinrail.lef").read_text())


def test_readme_lists_the_table():
    assert readme_problems(TABLE, readme(), committed_sizes()) == []


@pytest.mark.parametrize("old, new", [("| 24.96 x 30.24 |", "| 23.04 x 30.24 |"),
                                      ("| 23.04 x 30.24 |", "| 23.04 x 28.00 |")])
def test_readme_size_other_than_the_lef_fails(old, new):
    text = readme()
    assert old in text
    assert readme_problems(TABLE, text.replace(old, new), committed_sizes())


def test_lef_without_sizes_fails():
    with pytest.raises(ValueError, match="no MACRO"):
        lef_sizes("VERSION 5.8 ;\nEND LIBRARY\n")


def test_readme_without_a_table_cell_fails():
    assert readme_problems(TABLE + (made_up(),), readme())


def test_readme_row_of_no_table_cell_fails():
    assert readme_problems(TABLE[:-1], readme())


@pytest.mark.parametrize("old, new", [
    ("| buffer, Y = A |", "| inverter, Y = A_N |"),
    ("| 1 mA |", "| 2 mA |"),
    ("| A A_N, Y Y_N, VB, VCC, VEE |", "| A_N A, Y Y_N, VB, VCC, VEE |"),
    ("| IREF, VB, VCC, VEE |", "| IREF, VB, VCC |"),
])
def test_readme_row_other_than_the_table_fails(old, new):
    text = readme()
    assert old in text
    assert readme_problems(TABLE, text.replace(old, new))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("## 1. Cells", "## 1. Library"),
    lambda text: re.sub(r"(?m)^\| cml_bias .*$", "| cml_bias | tail bias |", text),
    lambda text: text.replace("| Cell | Function | Tail | Pins |", "| Cell | Function | Pins |"),
])
def test_unread_readme_fails(damage):
    with pytest.raises(ValueError):
        readme_problems(TABLE, damage(readme()))


# ------------------------------------------------------------------------------
# Benches named by the table
# ------------------------------------------------------------------------------

def bench_problems(cell, benches=ROOT / "benches"):
    """A bench holds the cell where one of its decks, in any configuration, instantiates it."""
    problems = []
    for bench in cell.benches:
        decks = deck_benches().get(bench, [benches / f"{bench}.sp"])
        if bench in command_benches():
            if command_benches()[bench] != cell.name:
                problems.append(f"{cell.name}: the command bench {bench} is for {command_benches()[bench]}")
            continue
        missing = [deck for deck in decks if not deck.is_file()]
        if missing:
            problems += [f"{cell.name}: no bench {deck}" for deck in missing]
        elif not any(element.model == cell.name for deck in decks for element in read_deck(deck).elements):
            problems.append(f"{cell.name}: {', '.join(map(str, decks))} has no instance of it")
    return problems


def deck_benches():
    """Name to decks of the deck benches of the sign-off configurations."""
    found = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        for bench in config.get("bench", []):
            if "deck" in bench:
                found.setdefault(bench["name"], [])
                if ROOT / bench["deck"] not in found[bench["name"]]:
                    found[bench["name"]].append(ROOT / bench["deck"])
    return found


def command_benches():
    """Name to cell of the command benches of the sign-off configurations."""
    found = {}
    for path in (ROOT / "signoff").glob("*.toml"):
        config = tomllib.loads(path.read_text())
        found.update({bench["name"]: bench.get("cell") for bench in config.get("bench", []) if "command" in bench})
    return found


@pytest.mark.parametrize("cell", names())
def test_benches_of_the_table_hold_the_cell(cell):
    assert CELLS[cell].benches
    assert bench_problems(CELLS[cell]) == []


def test_unknown_bench_fails():
    assert bench_problems(made_up(benches=("nokit",))) == [f"cml_nokit_9: no bench {ROOT / 'benches' / 'nokit.sp'}"]


def test_bench_without_the_cell_fails():
    decks = ", ".join(str(deck) for deck in deck_benches()["dc"])
    assert str(ROOT / "benches" / "dc.sp") in decks
    assert bench_problems(made_up(benches=("dc",))) == [f"cml_nokit_9: {decks} has no instance of it"]


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

def toml_problems(path):
    if not path.is_file():
        return [f"{path}: no such file"]
    if path.read_text() != cells.signoff_toml():
        return [f"{path} is not what python3 -m twinrail.cells --toml writes"]
    return []


def test_committed_cell_toml_is_current():
    assert toml_problems(ROOT / "signoff" / "cells.toml") == []


def test_missing_cell_toml_fails(tmp_path):
    assert toml_problems(tmp_path / "cells.toml") == [f"{tmp_path / 'cells.toml'}: no such file"]


def test_edited_cell_toml_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((ROOT / "signoff" / "cells.toml").read_text().replace("500u", "600u"))
    assert toml_problems(path)


def test_cell_toml_reads_back_as_the_table():
    written = tomllib.loads(cells.signoff_toml())
    assert written["library"] == {"cells": drawn()}
    assert written["cell"] == [{"name": cell.name, **cell.signoff} for cell in TABLE if cell.drawn]


def test_cell_not_drawn_is_left_out():
    written = tomllib.loads(cells.signoff_toml((made_up(), made_up("cml_nokit_8", drawn=False))))
    assert written["library"] == {"cells": ["cml_nokit_9"]}
    assert [cell["name"] for cell in written["cell"]] == ["cml_nokit_9"]


def test_block_gets_row_false():
    block = made_up(row=False, signoff={"reason": 'a "quoted"\\ reason\non two lines\x7f'})
    written = tomllib.loads(cells.signoff_toml((block,)))
    assert written["cell"] == [{"name": "cml_nokit_9", "reason": 'a "quoted"\\ reason\non two lines\x7f', "row": False}]


@pytest.mark.parametrize("key", ["name", "row"])
def test_signoff_key_of_a_table_field_is_refused(key):
    with pytest.raises(ValueError, match=key):
        cells.signoff_toml((made_up(signoff={key: "x"}),))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, object()])
def test_value_without_a_toml_form_is_refused(value):
    with pytest.raises(ValueError):
        cells.toml_value(value)


def run_cells(*arguments):
    return subprocess.run([sys.executable, "-m", "twinrail.cells", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_names():
    done = run_cells()
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == names()


def test_command_prints_the_drawn_names():
    done = run_cells("--drawn")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == drawn()
    assert set(drawn()) <= set(names())


def test_command_writes_the_toml(tmp_path):
    path = tmp_path / "config" / "cells.toml"
    done = run_cells("--toml", str(path))
    assert done.returncode == 0, done.stderr
    assert path.read_text() == cells.signoff_toml()
    assert not list(path.parent.glob("*.part"))


# ------------------------------------------------------------------------------
# Makefile
# ------------------------------------------------------------------------------

def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_makefile_takes_the_cells_of_the_table():
    done = make("--eval=print-cells: ; @echo $(CELLS) / $(DRAWN) / $(GDS)", "print-cells")
    assert done.returncode == 0, done.stderr
    every, layouts, gds = done.stdout.split(" / ")
    assert every.split() == names()
    assert layouts.split() == drawn()
    assert gds.split() == [f"build/gds/{cell}.gds" for cell in drawn()]


@pytest.mark.parametrize("python, says", [
    ("false", "failed, so the cell list is unknown"),
    (f"{sys.executable} -c pass", "printed no cells"),
])
def test_makefile_without_cells_stops(python, says):
    done = make("-n", f"PYTHON={python}", "views")
    assert done.returncode != 0
    assert says in done.stderr
