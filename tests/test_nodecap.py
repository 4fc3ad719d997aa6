# ==============================================================================
# test_nodecap.py: itemised capacitance of one net
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from twinrail.benches import dc, nodecap

ROOT     = Path(__file__).resolve().parents[1]
CAPTURED = ROOT / "tests/cases/nodecap/captured"
DECK     = ROOT / "benches/nodecap.sp"

TOY_NETLIST = """\
.subckt toy A A_N Y Y_N VB VCC VEE
XQS1 Y_N A ne sub! npn13G2 Nx=1
XQS2 Y A_N ne sub! npn13G2 Nx=1
XRL1 VCC Y_N sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRL2 VCC Y sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQF VCC Y yf sub! npn13G2 Nx=1
XRF yf VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQT ne VB VEE sub! npn13G2 Nx=1
CW0 Y VEE 10f m=1
CW1 Y Y_N 2f m=2
.ends
"""

TOY_DECK = """\
* toy nodecap
vcc     vcc   0     3.6
xtoy    a     a_n   y     y_n   vb    vcc   0     toy
iprobe  0     y     dc 0  ac 1
.control
op
write op.raw
show q : cbe cbex cbc cbcx cbep cbcp > devices.txt
ac lin 1 1g 1g
print f_probe z_real z_imag > ac.txt
.endc
.end
"""

PAIR     = {"cbe": 2.0e-15, "cbex": 0.0, "cbc": 0.3e-15, "cbcx": 0.0, "cbep": 0.8e-15, "cbcp": 0.9e-15}
FOLLOWER = {"cbe": 5.0e-15, "cbex": 0.1e-15, "cbc": 0.4e-15, "cbcx": 0.01e-15, "cbep": 1.0e-15, "cbcp": 0.9e-15}
SHOWN    = {"xtoy.xqs1": PAIR, "xtoy.xqs2": PAIR, "xtoy.xqf": FOLLOWER, "xtoy.xqt": PAIR}

# the toy's net y, in fF
COLLECTOR = 0.3 + 0.8 + 0.9
BASE      = 5.0 + 0.1 + 0.4 + 0.01 + 1.0
WIRE      = 10 + 2 * 2
PROBED    = 20.0


# ------------------------------------------------------------------------------
# toy run
# ------------------------------------------------------------------------------

def show_text(shown):
    blocks = []
    for path, values in shown.items():
        blocks.append(f"q.{path}.qnpn13g2:\n    model              = {path}:npn13g2_nx_vbic\n")
        blocks += [f"{name:>11} {value:>21}\n" for name, value in values.items()]
    return "".join(blocks)


def ac_text(farads, siemens=2.5e-3, frequency=1e9, sign=1):
    impedance = sign / complex(siemens, 2 * math.pi * frequency * farads)
    return f"f_probe = {frequency:.10e}\nz_real = {impedance.real:.10e}\nz_imag = {impedance.imag:.10e}\n"


def op_raw():
    return ("Title: * toy nodecap\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
            "Variables:\n\t0\tv(y)\tvoltage\nValues:\n 0\t3.6\n")


@pytest.fixture
def toy(tmp_path):
    (tmp_path / "nodecap.sp").write_text(TOY_DECK)
    (tmp_path / "cells.spice").write_text(TOY_NETLIST)
    (tmp_path / "op.raw").write_text(op_raw())
    (tmp_path / "devices.txt").write_text(show_text(SHOWN))
    (tmp_path / "ac.txt").write_text(ac_text(PROBED * 1e-15))
    return tmp_path


def run(folder, capsys, deck="nodecap.sp"):
    code = nodecap.main([str(folder / deck), "--dir", str(folder), "--netlist", str(folder / "cells.spice")])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def listed(out):
    return {device: (kind, value) for device, kind, value in re.findall(r"(?m)^\* (\S+) (\S+) (\S+)$", out)}


def test_toy_itemises_each_kind_on_the_net(toy, capsys):
    code, out, err = run(toy, capsys)
    assert code == 0, err
    assert figures(out) == pytest.approx({"y_devices_ff": COLLECTOR + BASE, "y_wire_ff": WIRE,
                                          "y_total_ff": COLLECTOR + BASE + WIRE, "y_ac_ff": PROBED}, rel=1e-6)
    items = listed(out)
    assert sorted(items) == ["xtoy.cw0", "xtoy.cw1", "xtoy.xqf", "xtoy.xqs2", "xtoy.xrl2"]
    assert items["xtoy.xqs2"][0] == "collector" and float(items["xtoy.xqs2"][1]) == pytest.approx(COLLECTOR)
    assert items["xtoy.xqf"][0] == "base" and float(items["xtoy.xqf"][1]) == pytest.approx(BASE)
    assert items["xtoy.xrl2"] == ("rppd_end", "unread")
    assert float(items["xtoy.cw1"][1]) == pytest.approx(4.0)


@pytest.mark.parametrize("source, sign", [("iprobe  0     y", 1), ("iprobe  y     0", -1)])
def test_probe_reads_the_same_either_way_round(toy, capsys, source, sign):
    (toy / "nodecap.sp").write_text(TOY_DECK.replace("iprobe  0     y", source))
    (toy / "ac.txt").write_text(ac_text(PROBED * 1e-15, sign=sign))
    code, out, err = run(toy, capsys)
    assert code == 0, err
    assert figures(out)["y_ac_ff"] == pytest.approx(PROBED, rel=1e-6)


@pytest.mark.parametrize("siemens", [1e-6, 2.5e-3, 0.1])
def test_probe_ignores_the_shunt_conductance(toy, capsys, siemens):
    (toy / "ac.txt").write_text(ac_text(PROBED * 1e-15, siemens=siemens))
    code, out, err = run(toy, capsys)
    assert code == 0, err
    assert figures(out)["y_ac_ff"] == pytest.approx(PROBED, rel=1e-6)


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, code", [(-1e-21, 1), (0.0, 0)])
def test_device_capacitance_must_not_be_negative(toy, capsys, value, code):
    (toy / "devices.txt").write_text(show_text(SHOWN | {"xtoy.xqs2": PAIR | {"cbcx": value}}))
    assert run(toy, capsys)[0] == code


@pytest.mark.parametrize("reactance, code", [(1e-6, 1), (-1e-6, 0)])
def test_probe_must_read_a_capacitance(toy, capsys, reactance, code):
    (toy / "ac.txt").write_text(f"f_probe = 1e9\nz_real = 400\nz_imag = {reactance}\n")
    found, out, err = run(toy, capsys)
    assert found == code
    if code:
        assert "not a capacitance" in err and out == ""


def captured(folder):
    shutil.copytree(CAPTURED, folder, dirs_exist_ok=True)
    for kept in folder.glob("*.raw.txt"):
        kept.rename(kept.with_suffix(""))
    shutil.copy(DECK, folder / "nodecap.sp")
    return folder


@pytest.mark.parametrize("shortfall, code", [(1e-4, 1), (-1e-4, 0)])
def test_slave_must_hold_its_value(tmp_path, capsys, shortfall, code):
    folder = captured(tmp_path)
    raw = folder / "dc_hold_high_clock_low.raw"
    lines = raw.read_text().split("\n")
    start = lines.index("Values:") + 1
    high = float(lines[start].split()[1])
    lines[start + 1] = f"\t{high - dc.HELD_MARGIN + shortfall:.15e}"
    raw.write_text("\n".join(lines))
    found, out, err = run(folder, capsys)
    assert found == code
    if code:
        assert "did not hold" in err and "sqa/sqa_n" in err and out == ""


# ------------------------------------------------------------------------------
# output that gives no figure
# ------------------------------------------------------------------------------

def drop_block(text, device):
    return re.sub(rf"(?ms)^q\.{re.escape(device)}\.qnpn13g2:\n.*?(?=^q\.|\Z)", "", text)


def replace(name, old, new):
    def damage(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return damage


COLUMN_SHOW = """\
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xtoy.xqf.qnpn13g2 q.xtoy.xqs2.qnpn13g2
        cbc           4.0e-16               3.0e-16
"""


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "op.raw").unlink(), "op.raw: no such file"),
    (lambda folder: (folder / "devices.txt").unlink(), "devices.txt: no such file"),
    (lambda folder: (folder / "ac.txt").unlink(), "ac.txt: no such file"),
    (lambda folder: (folder / "cells.spice").unlink(), "no such netlist"),
    (lambda folder: (folder / "devices.txt").write_text(drop_block(show_text(SHOWN), "xtoy.xqf")),
     "printed nothing of q.xtoy.xqf.qnpn13g2"),
    (lambda folder: (folder / "devices.txt").write_text(show_text(SHOWN | {"xtoy.xqs2": {"cbe": 2e-15, "cbc": 3e-16}})),
     "printed no cbcx of q.xtoy.xqs2.qnpn13g2"),
    (lambda folder: (folder / "devices.txt").write_text(show_text(SHOWN | {"xtoy.xqf": FOLLOWER | {"cbe": "?????????"}})),
     "cbe of q.xtoy.xqf.qnpn13g2 is '?????????', not a number"),
    (lambda folder: (folder / "devices.txt").write_text(COLUMN_SHOW), "no device was shown"),
    (lambda folder: (folder / "ac.txt").write_text("f_probe = 1e9\nz_real = 400\n"), "printed no z_imag"),
    (lambda folder: (folder / "ac.txt").write_text("f_probe = 1e9\nz_real = 400\nz_imag = -4~7\n"), "not a number"),
    (replace("cells.spice", "CW0 Y VEE 10f", "CW0 Y VEE 10~f"), "'10~f' is not a number"),
    (replace("nodecap.sp", "iprobe  0     y", "iprobe  0     nowhere"), "no device of the netlist touches nowhere"),
    (replace("nodecap.sp", "iprobe  0     y     dc 0  ac 1", "iprobe  0     y     dc 0"), "0 AC current sources"),
    (replace("nodecap.sp", "iprobe  0     y", "iprobe  y_n   y"), "between ground and the probed net"),
    (replace("nodecap.sp", "> devices.txt", ""), "no show of the deck's control section"),
    (replace("nodecap.sp", "iprobe  0     y", "iprobe  0     xtoy.ne"), "emitter on xtoy.ne"),
    (replace("cells.spice", "CW0 Y VEE 10f m=1", "XCM Y VEE cap_cmim w=8.2e-06 l=8.2e-06 m=1"), "(cap_cmim) is on y"),
])
def test_bad_output_fails_cleanly(toy, capsys, damage, says):
    damage(toy)
    code, out, err = run(toy, capsys)
    assert code == 1
    assert out == ""
    assert says in err


def test_command_line_exits_non_zero_with_a_message(toy):
    (toy / "devices.txt").unlink()
    environment = os.environ | {"SIGNOFF_DIR": str(toy), "SIGNOFF_NETLIST": str(toy / "cells.spice")}
    done = subprocess.run([sys.executable, "-m", "twinrail.benches.nodecap", str(toy / "nodecap.sp")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("nodecap: ") and "devices.txt: no such file" in done.stderr


# ------------------------------------------------------------------------------
# captured run: one_to_one, wired, tt_27 at 125 C
# ------------------------------------------------------------------------------

def test_captured_net_holds_the_expected_devices(tmp_path, capsys):
    code, out, err = run(captured(tmp_path), capsys)
    assert code == 0, err
    kinds = sorted(kind for kind, _ in listed(out).values())
    assert kinds == ["base"] * 3 + ["collector"] * 4 + ["rppd_end", "wire"]
    assert figures(out)["sqa_wire_ff"] == pytest.approx(29.685)


def test_captured_collector_matches_a_hand_sum(tmp_path, capsys):
    # cbc + cbcx + cbep + cbcp of xqsdap as ngspice showed them, in fF
    hand = 0.340119 + 0.0 + 0.791387 + 0.924722
    code, out, err = run(captured(tmp_path), capsys)
    assert code == 0, err
    kind, value = listed(out)["xcml_dff_2.xqsdap"]
    assert kind == "collector"
    assert float(value) == pytest.approx(hand, rel=1e-3)


def test_captured_total_agrees_with_the_ac_probe(tmp_path, capsys):
    # hand figure of the probe: Im(1/Z) / (2 pi f) from the printed Z at 1 GHz
    hand = (1 / complex(398.08201072, -47.69405299)).imag / (2 * math.pi * 1e9) * 1e15
    code, out, err = run(captured(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["sqa_ac_ff"] == pytest.approx(hand, rel=1e-6)
    assert found["sqa_total_ff"] == pytest.approx(found["sqa_ac_ff"], rel=0.2)


# ------------------------------------------------------------------------------
# a lone device against its own probe
# ------------------------------------------------------------------------------

LONE_NETLIST = """\
.subckt lone C B E
XQ1 C B E sub! npn13G2 Nx=1
.ends
"""

LONE_DECK = TOY_DECK.replace("xtoy    a     a_n   y     y_n   vb    vcc   0     toy", "xlone   c     b     e     lone") \
                    .replace("iprobe  0     y", "iprobe  0     c")

# ngspice at 125 C for an Nx=1 npn13G2 held off at VCB 0.85 V, its collector
# on 400 ohm to VCC: the op values and the probe's capacitance at 1 GHz
LONE        = {"cbc": 3.490799e-16, "cbcx": 2.529301e-37, "cbep": 8.122382e-16, "cbcp": 9.246831e-16}
LONE_PROBED = 2.675873e-15


@pytest.mark.xfail(strict=True, reason="ngspice's VBIC shows no overlap capacitance (cbco = 0.59 fF at Nx=1), "
                                       "so a collector reads 22 % under its AC probe")
def test_collector_item_matches_a_lone_device_probe(tmp_path, capsys):
    (tmp_path / "nodecap.sp").write_text(LONE_DECK)
    (tmp_path / "cells.spice").write_text(LONE_NETLIST)
    (tmp_path / "op.raw").write_text(op_raw())
    (tmp_path / "devices.txt").write_text(show_text({"xlone.xq1": LONE}))
    (tmp_path / "ac.txt").write_text(ac_text(LONE_PROBED, siemens=1 / 400))
    code, out, err = run(tmp_path, capsys)
    assert code == 0, err
    found = figures(out)
    assert found["c_devices_ff"] == pytest.approx(found["c_ac_ff"], rel=0.05)
