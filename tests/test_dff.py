# ==============================================================================
# test_dff.py: the flip-flop's schematic generator
# ==============================================================================

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from twinrail.wiring import WiringError

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "xschem/cml_dff_2.sch"


def load(path, name="dff_generator"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load(ROOT / "xschem/cml_dff_2.py")
latch     = generator.latch
VARIANTS  = sorted(generator.VARIANTS)
THIRDS    = [name for name in VARIANTS if generator.VARIANTS[name]["loop"].get("loop", "thirds") == "thirds"]
PINS      = set(generator.PINS)


def half_first(name):
    """A device name with its half's letter first (QMDAN to MQDAN), as these tests read it."""
    kind = "TAP" if name.startswith("TAP") else name[0]
    return name[len(kind)] + kind + name[len(kind) + 1:]


def devices(variant):
    return {half_first(name): (kind, nets) for name, kind, nets, _ in generator.devices(generator.VARIANTS[variant])}


@pytest.mark.parametrize("variant", VARIANTS)
def test_device_names_keep_their_kind_first(variant):
    prefixes = {"npn": "Q", "rppd": "R", "cmim": "C", "ptap1": "TAP"}
    for name, kind, _, _ in generator.devices(generator.VARIANTS[variant]):
        assert name.startswith(prefixes[kind]) and name[len(prefixes[kind])] in "MS", name


def bases(found, net):
    return {name for name, (kind, nets) in found.items() if kind == "npn" and nets[1] == net}


# ------------------------------------------------------------------------------
# halves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("variant", VARIANTS)
def test_halves_take_their_prefix(variant):
    found = devices(variant)
    chosen = generator.VARIANTS[variant]
    master = latch.devices(dict(chosen["loop"], output="none"))
    slave = latch.devices(chosen["loop"], data=chosen["slave_data"])
    assert sorted(found) == sorted(["M" + name for name, *_ in master] + ["S" + name for name, *_ in slave])
    for name, (kind, nets) in found.items():
        inner = [net for net in nets if net not in PINS]
        if name.startswith("M"):
            assert all(net.startswith("m") for net in inner), name
        else:
            assert all(net.startswith("s") or re.fullmatch(r"mf([abc])\1(_n)?", net) for net in inner), name


@pytest.mark.parametrize("variant", VARIANTS)
def test_master_is_transparent_while_the_clock_is_low(variant):
    found = devices(variant)
    master = latch.devices(dict(generator.VARIANTS[variant]["loop"], output="none"))
    swapped = {"CLK": "CLK_N", "CLK_N": "CLK"}
    clocked = [(name, nets) for name, _, nets, _ in master if {"CLK", "CLK_N"} & set(nets)]
    assert len(clocked) == 6
    for name, nets in clocked:
        assert found["M" + name][1] == tuple(swapped.get(net, "m" + net if net not in PINS else net) for net in nets)
    slave = [name for name, (_, nets) in found.items() if name.startswith("S") and "CLK" in nets]
    assert sorted(slave) == ["SQCA1", "SQCB1", "SQCC1"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_master_drives_no_pin(variant):
    found = devices(variant)
    assert not any({"Q", "Q_N"} & set(nets) for name, (_, nets) in found.items() if name.startswith("M"))
    assert not any({"D", "D_N"} & set(nets) for name, (_, nets) in found.items() if name.startswith("S"))


@pytest.mark.parametrize("variant", VARIANTS)
def test_output_pins_on_the_slave_stage_only(variant):
    found = devices(variant)
    on_pins = {name for name, (_, nets) in found.items() if {"Q", "Q_N"} & set(nets)}
    assert on_pins == {f"SQO{copy}{side}" for copy in "ABC" for side in "NP"} | {"SRLOP", "SRLON"}
    for copy in "ABC":
        assert found[f"SQO{copy}N"][1][0] == "Q_N" and found[f"SQO{copy}P"][1][0] == "Q"


@pytest.mark.parametrize("variant", VARIANTS)
def test_six_isolated_bias_nets(variant):
    found = devices(variant)
    nets = {net for _, netlist in found.values() for net in netlist if re.fullmatch(r"[ms]vb\w*", net)}
    assert sorted(nets) == ["mvba", "mvbb", "mvbc", "svba", "svbb", "svbc"]
    for half in "MS":
        for copy in "ABC":
            assert found[f"{half}RV{copy}"][1] == ("VB", f"{half.lower()}vb{copy.lower()}")


@pytest.mark.parametrize("variant", VARIANTS)
def test_no_data_net_is_left_open(variant):
    found = devices(variant)
    assert not any("dx" in net or net.startswith("sdl") for _, nets in found.values() for net in nets)


# ------------------------------------------------------------------------------
# slave data from the master's own hold followers
# ------------------------------------------------------------------------------

def test_one_to_one_slave_copy_reads_its_master_copy():
    found = devices("one_to_one")
    for copy in "abc":
        big = copy.upper()
        assert bases(found, f"mf{copy}{copy}") == {f"MQH{big}{big}N", f"SQD{big}N"}
        assert bases(found, f"mf{copy}{copy}_n") == {f"MQH{big}{big}P", f"SQD{big}P"}
        assert found[f"SQD{big}N"][1][:3] == (f"sq{copy}_n", f"mf{copy}{copy}", f"se{copy}")
        assert found[f"SQD{big}P"][1][:3] == (f"sq{copy}", f"mf{copy}{copy}_n", f"se{copy}")


def test_thirds_slave_third_reads_its_holding_master_copy():
    found = devices("thirds")
    for holder in "abc":
        big = holder.upper()
        assert bases(found, f"mf{holder}{holder}") == {f"MQH{big}{big}N"} | {f"SQD{copy}{big}N" for copy in "ABC"}
        assert bases(found, f"mf{holder}{holder}_n") == {f"MQH{big}{big}P"} | {f"SQD{copy}{big}P" for copy in "ABC"}
        for copy in "abc":
            third = f"{copy.upper()}{big}"
            assert found[f"SQD{third}N"][1][:3] == (f"sq{copy}_n", f"mf{holder}{holder}", f"se{copy}{holder}")
            assert found[f"SQD{third}P"][1][:3] == (f"sq{copy}", f"mf{holder}{holder}_n", f"se{copy}{holder}")
            assert found[f"SQCK{third}"][1][0] == f"se{copy}{holder}"


@pytest.mark.parametrize("variant", THIRDS)
def test_master_other_followers_drive_only_their_hold_pairs(variant):
    found = devices(variant)
    for copy in "abc":
        for holder in "abc":
            if copy != holder:
                assert bases(found, f"mf{copy}{holder}") == {f"MQH{copy.upper()}{holder.upper()}N"}


# ------------------------------------------------------------------------------
# copies
# ------------------------------------------------------------------------------
# A device belongs with the copy whose letter follows its kind in the latch's
# name (QTAB is copy A's, held by B). A net belongs with the copy whose letter
# follows its kind (mqa, mvbb, mfab, seab).

DEVICE_COPY = re.compile(r"[MS](QCK|QDO|QTO|QC|QK|QT|QH|QF|QD|QO|RTO|RT|RF|RL|RC|RV|CV|TAPO|TAP)([ABC])([ABC]?)")
NET_COPY    = re.compile(r"([ms])(ro|to|vb|q|e|c|k|t|r|h|f|o)([abc])")


def strays(found):
    """(device, net) pairs where a net of one copy lands on a device of another."""
    wrong = []
    for name, (kind, nets) in found.items():
        device = DEVICE_COPY.match(name)
        if not device:
            continue
        half, copy, holder = name[0].lower(), device[2].lower(), device[3].lower()
        for pin, net in enumerate(nets):
            match = NET_COPY.match(net)
            if not match:
                continue
            expected = (half, copy)
            if device[1] == "QF" and pin == 1:
                expected = (half, holder)
            elif half == "s" and device[1] == "QD" and pin == 1:
                expected = ("m", holder or copy)
            if (match[1], match[3]) != expected:
                wrong.append((name, net))
    return wrong


@pytest.mark.parametrize("variant", THIRDS)
def test_every_device_stays_with_its_copy(variant):
    found = devices(variant)
    assert strays(found) == []
    assert len([name for name in found if DEVICE_COPY.match(name)]) > 0.9 * len(found)


@pytest.mark.parametrize("name, pin, net", [
    ("MQTBA", 0, "mqa"), ("SQHCAN", 0, "sqa_n"), ("SQTAB", 1, "svbb"),
    ("SQFAB", 1, "sqa"), ("SQDAN", 1, "mfbb"), ("MQCKCC", 1, "mcb2"),
])
def test_strays_finds_a_misplaced_net(name, pin, net):
    found = devices("one_to_one")
    kind, nets = found[name]
    found[name] = (kind, nets[:pin] + (net,) + nets[pin + 1:])
    assert strays(found) == [(name, net)]


# ------------------------------------------------------------------------------
# wiring of the drawn latch
# ------------------------------------------------------------------------------

def latch_nets(variant):
    nets = set()
    for _, part, _ in generator.halves(generator.VARIANTS[variant]):
        nets |= {net for _, _, pins, _ in part for net in pins}
    return sorted(net for net in nets if net != "sub!" and not net.startswith("dx") and not re.fullmatch(r"e[abc]{2}", net))


def extraction():
    """A femtofarad apart on every net of the drawn latch."""
    return {net: (index + 1) * 1e-15 for index, net in enumerate(latch_nets("one_to_one"))}


@pytest.mark.parametrize("variant", THIRDS)
def test_wiring_sums_both_halves(variant):
    extracted = extraction()
    found = dict(generator.wiring(generator.VARIANTS[variant], extracted))
    assert found["CLK"] == pytest.approx(extracted["CLK"] + extracted["CLK_N"])
    assert found["CLK_N"] == pytest.approx(extracted["CLK"] + extracted["CLK_N"])
    assert found["VB"] == pytest.approx(2 * extracted["VB"])
    assert found["D"] == pytest.approx(extracted["D"]) and found["Q_N"] == pytest.approx(extracted["Q_N"])
    assert found["mqa"] == found["sqa"] == pytest.approx(extracted["qa"])
    assert found["mfab_n"] == found["sfab_n"] == pytest.approx(extracted["fab_n"])
    assert found["mdl"] == pytest.approx(extracted["dl"]) and "sdl" not in found
    assert "soa" in found and "moa" not in found
    assert "VCC" not in found and "VEE" not in found


def test_wiring_keeps_the_clock_pins_apart():
    """Unequal CLK and CLK_N in both orders: each pin holds one of each."""
    for clock, complement in ((1e-15, 10e-15), (10e-15, 1e-15)):
        extracted = extraction() | {"CLK": clock, "CLK_N": complement}
        found = dict(generator.wiring(generator.VARIANTS["one_to_one"], extracted))
        assert found["CLK"] == found["CLK_N"] == pytest.approx(11e-15)


def test_wiring_of_a_third_takes_its_copy_data_side():
    extracted = extraction()
    found = dict(generator.wiring(generator.VARIANTS["thirds"], extracted))
    for copy in "abc":
        assert found[f"me{copy}"] == pytest.approx(extracted[f"e{copy}"])
        for holder in "abc":
            assert found[f"se{copy}{holder}"] == pytest.approx(extracted[f"e{copy}"])
        assert f"se{copy}" not in found


def test_wiring_prefers_a_third_of_its_own():
    extracted = extraction() | {"eab": 42e-15}
    found = dict(generator.wiring(generator.VARIANTS["thirds"], extracted))
    assert found["seab"] == pytest.approx(42e-15) and found["seaa"] == pytest.approx(extracted["ea"])


@pytest.mark.parametrize("variant, net, half", [
    ("one_to_one", "fbb", "master"), ("one_to_one", "oa", "slave"), ("one_to_one", "CLK_N", "master"),
    ("thirds", "ea", "master"), ("thirds", "toc", "slave"), ("thirds", "Q", "slave"),
])
def test_wiring_without_a_net_fails(variant, net, half):
    extracted = extraction()
    del extracted[net]
    with pytest.raises(WiringError, match=rf"the extraction has no net {net} for \w+ of the {half}"):
        generator.wiring(generator.VARIANTS[variant], extracted)


def test_wiring_drops_empty_nets():
    extracted = extraction() | {"kb": 0.0}
    found = dict(generator.wiring(generator.VARIANTS["one_to_one"], extracted))
    assert "mkb" not in found and "skb" not in found and "mka" in found


# ------------------------------------------------------------------------------
# xschem text and the command
# ------------------------------------------------------------------------------

def write_extraction(path, values):
    lines = [".subckt cml_latch_2 D D_N CLK CLK_N Q Q_N VB VCC VEE"]
    lines += [f"C{index} {net} VEE {farads * 1e15:g}f" for index, (net, farads) in enumerate(values.items()) if net != "VEE"]
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def test_committed_schematic_is_the_default():
    assert COMMITTED.read_text() == generator.schematic(generator.VARIANTS[generator.DEFAULT])


def test_schematic_places_each_wire_to_vee():
    text = generator.schematic(generator.VARIANTS["thirds"], [("mqa", 1.5e-15), ("Q", 2.25e-15)])
    assert "{name=CW0 m=1 value=1.500f}" in text and "{name=CW1 m=1 value=2.250f}" in text
    assert text.count("C {capa.sym}") == 2 and text.count("lab=VEE}") > 2
    assert "C {capa.sym}" not in generator.schematic(generator.VARIANTS["thirds"])


def test_list_names_the_variants(capsys):
    assert generator.main(["--list"]) == 0
    assert capsys.readouterr().out == " ".join(VARIANTS) + "\n"


@pytest.mark.parametrize("variant", VARIANTS)
def test_command_writes_the_variant(tmp_path, variant):
    out = tmp_path / "cml_dff_2.sch"
    assert generator.main(["--variant", variant, "--out", str(out)]) == 0
    assert out.read_text() == generator.schematic(generator.VARIANTS[variant])


def test_command_with_wiring(tmp_path):
    out = tmp_path / "study.sch"
    path = write_extraction(tmp_path / "latch.spice", extraction())
    assert generator.main(["--wiring", str(path), "--out", str(out)]) == 0
    wires = generator.wiring(generator.VARIANTS[generator.DEFAULT], extraction())
    assert out.read_text().count("C {capa.sym}") == len(wires) > 100


@pytest.mark.parametrize("options", [[], ["--out", "cml_dff_2.sch"]])
def test_wiring_never_goes_to_the_committed_schematic(tmp_path, monkeypatch, options):
    """A copy of the generator, so that a wrong path would write only the copy's schematic."""
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("cml_dff_2.py", "cml_latch_2.py"):
        shutil.copy(ROOT / "xschem" / name, folder / name)
    copy = load(folder / "cml_dff_2.py", "dff_generator_copy")
    path = write_extraction(tmp_path / "latch.spice", extraction())
    monkeypatch.chdir(folder)
    with pytest.raises(SystemExit) as raised:
        copy.main(["--wiring", str(path), *options])
    assert raised.value.code == 2
    assert not (folder / "cml_dff_2.sch").exists()


def test_wiring_refused_for_the_committed_schematic(capsys):
    before = COMMITTED.read_text()
    with pytest.raises(SystemExit):
        generator.main(["--wiring", "/nonexistent/latch.spice"])
    assert "never the committed one" in capsys.readouterr().err
    assert COMMITTED.read_text() == before


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("VEE 1f", "VEE 1f m=1"), "is not a capacitor between two nets"),
    (lambda text: text.replace("VEE 1f", "VEE 1#f"), "is not a number"),
    (lambda text: text.replace("cml_latch_2", "cml_latch_3"), "no subcircuit cml_latch_2"),
    (lambda text: "\n".join(line for line in text.split("\n") if " oa " not in line), "no net oa for oa of the slave"),
])
def test_command_with_garbled_wiring_fails(tmp_path, capsys, damage, message):
    path = write_extraction(tmp_path / "latch.spice", extraction())
    path.write_text(damage(path.read_text()))
    out = tmp_path / "study.sch"
    assert generator.main(["--wiring", str(path), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_command_with_a_missing_extraction_fails(tmp_path, capsys):
    out = tmp_path / "study.sch"
    assert generator.main(["--wiring", str(tmp_path / "latch.spice"), "--out", str(out)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# voted feedback
# ------------------------------------------------------------------------------

FEEDBACK = [name for name in VARIANTS if name not in THIRDS]


@pytest.mark.parametrize("variant", FEEDBACK)
def test_each_majority_stage_reads_every_copy(variant):
    found = devices(variant)
    for half in "ms":
        for copy in "abc":
            big = copy.upper()
            for reader in "abc":
                name = f"{half.upper()}QM{big}{reader.upper()}"
                assert found[name + "N"][1][:2] == (f"{half}m{copy}_n", f"{half}f{reader}{reader}")
                assert found[name + "P"][1][:2] == (f"{half}m{copy}", f"{half}f{reader}{reader}_n")
                # the tail takes the copy's own isolated VB
                assert found[f"{half.upper()}QTM{big}{reader.upper()}"][1][1] == f"{half}vb{copy}"


@pytest.mark.parametrize("variant", FEEDBACK)
def test_hold_pair_takes_its_own_majority_only(variant):
    found = devices(variant)
    for half in "ms":
        for copy in "abc":
            big = copy.upper()
            assert found[f"{half.upper()}QH{big}N"][1][:2] == (f"{half}q{copy}_n", f"{half}g{copy}")
            assert found[f"{half.upper()}QH{big}P"][1][:2] == (f"{half}q{copy}", f"{half}g{copy}_n")
            assert bases(found, f"{half}g{copy}") == {f"{half.upper()}QH{big}N"}
            assert bases(found, f"{half}m{copy}") == {f"{half.upper()}QG{big}"}
            # one data pair, one clock pair and one hold pair on each collector
            assert len([name for name, (kind, nets) in found.items() if nets[0] == f"{half}q{copy}"]) == 2


@pytest.mark.parametrize("variant", FEEDBACK)
def test_own_follower_wiring_reaches_three_stages(variant):
    extracted = {net: 1e-15 for net in latch_nets("one_to_one")}
    extracted |= {"fba": 3e-15, "fca": 5e-15, "faa": 7e-15, "ta": 0.0, "q" + "a": 2e-15}
    found = dict(generator.wiring(generator.VARIANTS[variant], extracted))
    assert found["mfaa"] == found["sfaa"] == pytest.approx(15e-15)
    assert found["mga"] == pytest.approx(7e-15)
    assert found["sma"] == pytest.approx(2e-15)
    assert found["mta"] == pytest.approx(extracted["taa"])


def test_feedback_with_data_in_thirds_is_refused():
    with pytest.raises(ValueError, match="one hold pair a copy"):
        latch.devices(latch.VARIANTS["feedback"], data="thirds")


# ------------------------------------------------------------------------------
# floor-plan scale and the plain flip-flop
# ------------------------------------------------------------------------------

def test_scale_multiplies_every_wire(tmp_path):
    path = write_extraction(tmp_path / "latch.spice", extraction())
    full, half = tmp_path / "full.sch", tmp_path / "half.sch"
    assert generator.main(["--wiring", str(path), "--out", str(full)]) == 0
    assert generator.main(["--wiring", str(path), "--scale", "0.5", "--out", str(half)]) == 0
    values = [[float(value) for value in re.findall(r"value=([\d.]+)f", path.read_text())] for path in (full, half)]
    assert len(values[0]) == len(values[1]) > 100
    assert all(b == pytest.approx(a / 2, abs=1e-3) for a, b in zip(*values))


@pytest.mark.parametrize("scale", ["0", "-1"])
def test_scale_that_is_not_positive_fails(tmp_path, scale):
    path = write_extraction(tmp_path / "latch.spice", extraction())
    out = tmp_path / "study.sch"
    assert generator.main(["--wiring", str(path), "--scale", scale, "--out", str(out)]) == 1
    assert not out.exists()


def test_plain_flip_flop_is_what_its_generator_writes(tmp_path):
    source = ROOT / "tests/cases/seu"
    for name in ("plain_dff.py", "seu_latch.spice"):
        shutil.copy(source / name, tmp_path / name)
    subprocess.run([sys.executable, str(tmp_path / "plain_dff.py")], check=True, timeout=60)
    assert (tmp_path / "plain_dff.spice").read_text() == (source / "plain_dff.spice").read_text()
