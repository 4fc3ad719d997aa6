# ==============================================================================
# cml_latch_2.py: writes the triple current-voted latch schematic
# ==============================================================================

import argparse
import sys
from pathlib import Path

COPIES = "abc"

# ------------------------------------------------------------------------------
# Variants of the voted loop
# ------------------------------------------------------------------------------
# load_top and load_bottom are the load lengths (rppd, 2 um wide) above and
# below copy A's pin tap. A bottom part gives the loop a larger swing than the
# pins. own_length and other_length are the degeneration lengths (rppd, 1 um
# wide) of a copy's own third and of the two thirds held by the other copies.
#
# output names the stage that drives Q and Q_N: "copy_a" takes them from copy
# A's collectors, "voted" from a stage of three pairs of a third each, pair X
# read from copy X's own hold followers and biased from copy X's VB node, on
# one load pair. vb_networks is 1 for one isolated VB node a copy, or 3 for
# one a third; decoupling is the side of each VB node's cmim. output_follower
# is the (width, length) of the pull-downs of each copy's own hold followers,
# which drive the voted output stage too, and output_length the degeneration
# length of each third of that stage, whose tail stands on a diode where
# output_diode is set. The master of a flip-flop has output "none": its own
# hold followers drive the slave instead.

BASE = dict(load_top=2.815e-6, load_bottom=0.0, own_length=1.05e-6, other_length=1.05e-6,
            hold_length=40e-6, clock_length=22.9e-6, output="copy_a", vb_networks=1,
            decoupling=8.2e-6, output_follower=(0.5e-6, 40e-6), output_length=1.05e-6, output_diode=True)

VARIANTS = {
    "equal":      dict(BASE),
    "swing550":   dict(BASE, load_bottom=1.0e-6),
    "own_light":  dict(BASE, own_length=1.45e-6, other_length=0.9e-6),
    "own_heavy":  dict(BASE, own_length=0.8e-6, other_length=1.1e-6),
    "hold_fast":  dict(BASE, hold_length=20e-6),
    "both":       dict(BASE, load_bottom=1.0e-6, own_length=0.85e-6, other_length=1.2e-6),
    "swing500":   dict(BASE, load_bottom=0.5e-6),
    "own_heavier": dict(BASE, own_length=0.7e-6, other_length=1.45e-6),
    "own_heavy_b": dict(BASE, own_length=0.65e-6, other_length=1.22e-6),
    "own_heavy_c": dict(BASE, own_length=0.6e-6, other_length=1.35e-6),
}
# the VB strike on copy A, each from the cell's loop
HEAVY = VARIANTS["own_heavy_b"]
VARIANTS.update({
    "cv_double":  dict(HEAVY, decoupling=11.6e-6),
    "vb_thirds":  dict(HEAVY, vb_networks=3),
    "voted_bare": dict(HEAVY, output="voted", output_diode=False),
    "voted_slow": dict(HEAVY, output="voted"),
    "voted_out":  dict(HEAVY, output="voted", output_follower=(1e-6, 22.9e-6)),
    "voted_full": dict(HEAVY, output="voted", output_follower=(1e-6, 22.9e-6), output_length=0.96e-6),
})
# the cell: voted_full with every degeneration 7% shorter, for the base
# current that the copy's tails draw through its isolation resistor
VARIANTS["voted_rated"] = dict(VARIANTS["voted_full"], own_length=0.6e-6, other_length=1.13e-6, output_length=0.89e-6)
# voted feedback: tail_length is the full tail's degeneration (2 um wide, as
# the buffer's), majority_length each majority third's, majority_load the
# majority stage's loads and majority_follower the followers to the hold pair
FULL = VARIANTS["voted_full"]
VARIANTS.update({
    "feedback": dict(FULL, loop="feedback", tail_length=0.5e-6, majority_length=0.96e-6,
                     majority_load=2.815e-6, majority_follower=(1e-6, 22.9e-6)),
})
DEFAULT = "voted_rated"

# fixed sizes
FOLLOWER      = dict(w=1e-6, l=22.9e-6)      # data followers, as cml_buf_2
LOAD_WIDTH    = 2e-6
DEGEN_WIDTH   = 1e-6
HOLD_WIDTH    = 0.5e-6
ISOLATION     = dict(w=0.5e-6, l=7.6e-6)     # about 4 kOhm
RING          = dict(w=1.0222e-6, l=45.9978e-6)   # area and perimeter of a 16 x 9.51 um ring


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def true_net(copy, tapped):
    return "Q" if copy == "a" and not tapped else "q" + copy


def complement_net(copy, tapped):
    return "Q_N" if copy == "a" and not tapped else "q" + copy + "_n"


def devices(variant, data="shared"):
    """(name, symbol, nets, parameters) of every device, nets in pin order.

    data "shared" reads D and D_N through one follower pair for all copies.
    "copy" gives copy X one data pair on the nets dxX and dxX_n, and "thirds"
    gives each third its own data pair, on the nets of its holding copy. A
    flip-flop joins those nets to its master's copies.
    """
    voted = variant["output"] == "voted"
    if variant["output"] not in ("copy_a", "voted", "none") or variant["vb_networks"] not in (1, 3):
        raise ValueError("unknown output stage %r or VB network count %r" % (variant["output"], variant["vb_networks"]))
    if data not in ("shared", "copy", "thirds"):
        raise ValueError("unknown data drive %r" % data)
    # with a voted output stage copy A's collectors are inner nets, as with a tap
    tapped = variant["load_bottom"] > 0 or variant["output"] != "copy_a"
    loop = variant.get("loop", "thirds")
    if loop not in ("thirds", "feedback") or (loop == "feedback" and data == "thirds"):
        raise ValueError("unknown loop %r, or data in thirds with one hold pair a copy" % loop)
    decoupling = dict(w=variant["decoupling"], l=variant["decoupling"])
    found = []

    def npn(name, collector, base, emitter, nx=1):
        found.append((name, "npn", (collector, base, emitter, "sub!"), dict(Nx=nx)))

    def rppd(name, plus, minus, w, l):
        found.append((name, "rppd", (plus, minus), dict(w=w, l=l)))

    # one ptap1 for each pair's guard ring
    def tap(name):
        found.append((name, "ptap1", ("VEE", "sub!"), dict(RING)))

    # Voted feedback: one clock pair and one hold pair at full current, the
    # hold pair driven through followers by the copy's own majority stage,
    # which reads every copy's own follower pair in thirds.
    def feedback(copy, true, complement, vb):
        big = copy.upper()
        npn(f"QCK{big}", f"e{copy}", f"c{copy}2", f"t{copy}")
        npn(f"QCK{big}N", f"h{copy}", f"c{copy}2_n", f"t{copy}")
        npn(f"QT{big}", f"t{copy}", vb, f"r{copy}", nx=2)
        rppd(f"RT{big}", f"r{copy}", "VEE", LOAD_WIDTH, variant["tail_length"])
        npn(f"QH{big}N", complement, f"g{copy}", f"h{copy}")
        npn(f"QH{big}P", true, f"g{copy}_n", f"h{copy}")
        tap(f"TAP{big}K")
        tap(f"TAP{big}H")

        # own follower pair, read by the three majority stages and the next stage
        width, length = variant["output_follower"]
        own = f"f{copy}{copy}"
        npn(f"QF{big}{big}", "VCC", true, own)
        rppd(f"RF{big}{big}", own, "VEE", width, length)
        npn(f"QF{big}{big}N", "VCC", complement, own + "_n")
        rppd(f"RF{big}{big}N", own + "_n", "VEE", width, length)

        # majority stage, each third's tail on a diode
        for reader in COPIES:
            name = f"{big}{reader.upper()}"
            pair = f"o{copy}{reader}"
            npn(f"QM{name}N", f"m{copy}_n", f"f{reader}{reader}", pair)
            npn(f"QM{name}P", f"m{copy}", f"f{reader}{reader}_n", pair)
            npn(f"QDM{name}", pair, pair, f"u{copy}{reader}")
            npn(f"QTM{name}", f"u{copy}{reader}", vb, f"w{copy}{reader}")
            rppd(f"RTM{name}", f"w{copy}{reader}", "VEE", DEGEN_WIDTH, variant["majority_length"])
            tap(f"TAPM{name}")
        rppd(f"RM{big}P", "VCC", f"m{copy}", LOAD_WIDTH, variant["majority_load"])
        rppd(f"RM{big}N", "VCC", f"m{copy}_n", LOAD_WIDTH, variant["majority_load"])

        # followers to the hold pair
        width, length = variant["majority_follower"]
        npn(f"QG{big}", "VCC", f"m{copy}", f"g{copy}")
        rppd(f"RG{big}", f"g{copy}", "VEE", width, length)
        npn(f"QG{big}N", "VCC", f"m{copy}_n", f"g{copy}_n")
        rppd(f"RG{big}N", f"g{copy}_n", "VEE", width, length)

    # shared data followers
    if data == "shared":
        data_follower = variant.get("data_follower", FOLLOWER)
        npn("QFD", "VCC", "D", "dl")
        rppd("RFD", "dl", "VEE", **data_follower)
        npn("QFDN", "VCC", "D_N", "dl_n")
        rppd("RFDN", "dl_n", "VEE", **data_follower)

    for copy in COPIES:
        big = copy.upper()
        true, complement = true_net(copy, tapped), complement_net(copy, tapped)

        # loads, copy A tapped for the pins
        if tapped and copy == "a" and variant["output"] == "copy_a":
            rppd("RLAP", "VCC", "Q", LOAD_WIDTH, variant["load_top"])
            rppd("RLAPB", "Q", true, LOAD_WIDTH, variant["load_bottom"])
            rppd("RLAN", "VCC", "Q_N", LOAD_WIDTH, variant["load_top"])
            rppd("RLANB", "Q_N", complement, LOAD_WIDTH, variant["load_bottom"])
        else:
            length = variant.get("copy_load", variant["load_top"] + variant["load_bottom"])
            rppd(f"RL{big}P", "VCC", true, LOAD_WIDTH, length)
            rppd(f"RL{big}N", "VCC", complement, LOAD_WIDTH, length)

        # data pair, shared by the three clock pairs of the copy
        if data != "thirds":
            base = "dl" if data == "shared" else f"dx{copy}"
            npn(f"QD{big}N", complement, base, f"e{copy}")
            npn(f"QD{big}P", true, base + "_n", f"e{copy}")

        # clock chain of the copy, L1 then L2
        npn(f"QC{big}1", "VCC", "CLK", f"c{copy}1")
        rppd(f"RC{big}1", f"c{copy}1", "VEE", w=1e-6, l=variant["clock_length"])
        npn(f"QC{big}1N", "VCC", "CLK_N", f"c{copy}1_n")
        rppd(f"RC{big}1N", f"c{copy}1_n", "VEE", w=1e-6, l=variant["clock_length"])
        npn(f"QK{big}", "VCC", "VCC", f"k{copy}")
        npn(f"QC{big}2", f"k{copy}", f"c{copy}1", f"c{copy}2")
        rppd(f"RC{big}2", f"c{copy}2", "VEE", w=1e-6, l=variant["clock_length"])
        npn(f"QC{big}2N", f"k{copy}", f"c{copy}1_n", f"c{copy}2_n")
        rppd(f"RC{big}2N", f"c{copy}2_n", "VEE", w=1e-6, l=variant["clock_length"])

        # isolated tail bias; the cmim's top plate is VEE, so that it joins
        # the TopMetal1 rail
        def vb_node(holder):
            return f"vb{copy}{holder}" if variant["vb_networks"] == 3 else f"vb{copy}"

        for node in dict.fromkeys(vb_node(holder) for holder in COPIES):
            suffix = big + node[3:].upper()
            rppd(f"RV{suffix}", "VB", node, **ISOLATION)
            found.append((f"CV{suffix}", "cmim", ("VEE", node), dict(decoupling)))

        # data pair ring
        tap(f"TAP{big}D")

        if loop == "feedback":
            feedback(copy, true, complement, vb_node(copy))

        # thirds, each held by one copy through its own follower pair
        for holder in COPIES if loop == "thirds" else ():
            third = f"{copy}{holder}"
            name = f"{big}{holder.upper()}"
            data_side = f"e{third}" if data == "thirds" else f"e{copy}"
            if data == "thirds":
                npn(f"QD{name}N", complement, f"dx{holder}", data_side)
                npn(f"QD{name}P", true, f"dx{holder}_n", data_side)
            npn(f"QCK{name}", data_side, f"c{copy}2", f"t{third}")
            npn(f"QCK{name}N", f"h{third}", f"c{copy}2_n", f"t{third}")
            npn(f"QT{name}", f"t{third}", vb_node(holder), f"r{third}")
            length = variant["own_length"] if holder == copy else variant["other_length"]
            rppd(f"RT{name}", f"r{third}", "VEE", DEGEN_WIDTH, length)

            npn(f"QH{name}N", complement, f"f{third}", f"h{third}")
            npn(f"QH{name}P", true, f"f{third}_n", f"h{third}")
            tap(f"TAP{name}K")
            tap(f"TAP{name}H")
            # the own pair also drives the voted output stage, or the slave
            width, length = HOLD_WIDTH, variant["hold_length"]
            if variant["output"] != "copy_a" and holder == copy:
                width, length = variant["output_follower"]
            npn(f"QF{name}", "VCC", true_net(holder, tapped), f"f{third}")
            rppd(f"RF{name}", f"f{third}", "VEE", width, length)
            npn(f"QF{name}N", "VCC", complement_net(holder, tapped), f"f{third}_n")
            rppd(f"RF{name}N", f"f{third}_n", "VEE", width, length)

        # a third of the voted output stage, read from the copy's own hold
        # followers and biased from its own VB node
        if voted:
            npn(f"QO{big}N", "Q_N", f"f{copy}{copy}", f"o{copy}")
            npn(f"QO{big}P", "Q", f"f{copy}{copy}_n", f"o{copy}")
            tail = f"to{copy}" if variant["output_diode"] else f"o{copy}"
            if variant["output_diode"]:
                npn(f"QDO{big}", f"o{copy}", f"o{copy}", tail)
            npn(f"QTO{big}", tail, vb_node(copy), f"ro{copy}")
            rppd(f"RTO{big}", f"ro{copy}", "VEE", DEGEN_WIDTH, variant["output_length"])
            tap(f"TAPO{big}")

    if voted:
        rppd("RLOP", "VCC", "Q", LOAD_WIDTH, variant["load_top"])
        rppd("RLON", "VCC", "Q_N", LOAD_WIDTH, variant["load_top"])
    return found


# ------------------------------------------------------------------------------
# xschem text
# ------------------------------------------------------------------------------

PINS = {
    "npn":   [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "rppd":  [(0, -30), (0, 30)],
    "cmim":  [(0, -30), (0, 30)],
    "ptap1": [(0, -30), (0, 30)],
}
SYMBOLS = {
    "npn":   "sg13g2_pr/npn13G2.sym",
    "rppd":  "sg13g2_pr/rppd.sym",
    "cmim":  "sg13g2_pr/cap_cmim.sym",
    "ptap1": "sg13g2_pr/ptap1.sym",
}
PORTS = [("D", "ipin"), ("D_N", "ipin"), ("CLK", "ipin"), ("CLK_N", "ipin"),
         ("Q", "opin"), ("Q_N", "opin"), ("VB", "ipin"), ("VCC", "iopin"), ("VEE", "iopin")]

HEADER = """\
v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_latch_2.sch: triple current-voted D latch, written by cml_latch_2.py
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
"""


def number(value):
    return "%.6g" % value


def resistance(w, l):
    """The rppd value by the symbol's own expression. xschem leaves that
    expression unevaluated in the LVS netlist of an instance without a
    value, and the kit's LVS then reads it for the device class."""
    ohms = 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)
    return "%.4gk" % (ohms / 1e3) if ohms >= 1e3 else "%.4g" % ohms


def attributes(name, kind, parameters):
    lines = [f"name={name}"]
    if kind == "npn":
        lines += ["model=npn13G2", "spiceprefix=X", f"Nx={parameters['Nx']}"]
    elif kind == "rppd":
        lines += [f"w={number(parameters['w'])}", f"l={number(parameters['l'])}", "model=rppd", "body=sub!",
                  "spiceprefix=X", "b=0", "m=1", f"value={resistance(**parameters)}"]
    elif kind == "cmim":
        lines += ["model=cap_cmim", "spiceprefix=X", f"w={number(parameters['w'])}", f"l={number(parameters['l'])}", "m=1"]
    elif kind == "ptap1":
        lines += ["model=ptap1", "spiceprefix=X", f"w={number(parameters['w'])}", f"l={number(parameters['l'])}"]
    return "{" + "\n".join(lines) + "\n}"


def drawing(header, parts, wires=()):
    """xschem text of the devices, in rows of twelve, and of each (net, farads)
    wire as a capacitor to VEE below them."""
    lines = [header.rstrip("\n")]
    label = 0

    def pin_label(x, y, net):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")

    # ports in a column on the left
    for row, (port, kind) in enumerate(PORTS):
        y = -1200 + 60 * row
        lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{row} lab={port}}}")

    # devices in rows of twelve, 200 apart
    for index, (name, kind, nets, parameters) in enumerate(parts):
        x = 200 * (index % 12)
        y = -1200 + 160 * (index // 12)
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {attributes(name, kind, parameters)}")
        for (dx, dy), net in zip(PINS[kind], nets):
            pin_label(x + dx, y + dy, net)

    # wiring, a row below the devices
    start = len(parts) + 12
    for index, (net, farads) in enumerate(wires):
        x = 200 * ((start + index) % 12)
        y = -1200 + 160 * ((start + index) // 12)
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=CW{index} m=1 value={farads * 1e15:.3f}f}}")
        pin_label(x, y - 30, net)
        pin_label(x, y + 30, "VEE")
    return "\n".join(lines) + "\n"


def schematic(variant):
    return drawing(HEADER, devices(variant))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the schematic of cml_latch_2.")
    parser.add_argument("--variant", default=DEFAULT, choices=sorted(VARIANTS))
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".sch")))
    arguments = parser.parse_args(argv)
    Path(arguments.out).write_text(schematic(VARIANTS[arguments.variant]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
