# ==============================================================================
# cml_dff_2.py: writes the voted master-slave flip-flop schematic
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cml_latch_2 as latch                       # noqa: E402
from twinrail.wiring import WiringError, capacitance  # noqa: E402

COPIES = latch.COPIES
PINS   = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE", "sub!")

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------
# loop is the latch generator's variant of both halves. slave_data is the
# slave's data drive: "copy" gives slave copy X one data pair read from
# master copy X (one to one), "thirds" splits it in thirds read from master
# copies A, B and C.

LOOP     = latch.VARIANTS[latch.DEFAULT]
FEEDBACK = latch.VARIANTS["feedback"]

VARIANTS = {
    "one_to_one":  dict(loop=LOOP, slave_data="copy"),
    "thirds":      dict(loop=LOOP, slave_data="thirds"),

    # levers of the loop, one at a time
    "clock_x4":    dict(loop=dict(LOOP, clock_length=5.725e-6), slave_data="copy"),
    "fast_x4":     dict(loop=dict(LOOP, clock_length=5.725e-6, hold_length=10e-6), slave_data="copy"),
    "tails_up":    dict(loop=dict(LOOP, own_length=0.5e-6, other_length=1.0e-6), slave_data="copy"),
    "swing_up":    dict(loop=dict(LOOP, load_bottom=0.5e-6), slave_data="copy"),
    "swing_down":  dict(loop=dict(LOOP, copy_load=2.1e-6), slave_data="copy"),
    "followers":   dict(loop=dict(LOOP, output_follower=(1e-6, 11.45e-6), data_follower=dict(w=1e-6, l=11.45e-6)),
                        slave_data="copy"),

    # every lever that helped, together
    "levers":      dict(loop=dict(LOOP, clock_length=5.725e-6, own_length=0.5e-6, other_length=1.0e-6, copy_load=2.1e-6,
                                  output_follower=(1e-6, 11.45e-6), data_follower=dict(w=1e-6, l=11.45e-6)),
                        slave_data="copy"),

    # voted feedback
    "feedback":    dict(loop=FEEDBACK, slave_data="copy"),
}
DEFAULT = "one_to_one"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_name(prefix, name):
    """The latch's device name with the half's letter after its kind (QDAN to QMDAN, TAPAD to TAPMAD)."""
    kind = "TAP" if name.startswith("TAP") else name[0]
    return kind + prefix.upper() + name[len(kind):]


def half(found, prefix, joined):
    """The devices of one latch renamed into the flip-flop: inner nets take
    the prefix, device names the half's letter, and pins keep their names
    or are swapped by joined."""
    def net(name):
        if name in joined:
            return joined[name]
        return name if name in PINS else prefix + name

    return [(device_name(prefix, name), kind, tuple(net(item) for item in nets), parameters)
            for name, kind, nets, parameters in found]


def halves(variant):
    """(prefix, devices of the latch, net map) of the master and the slave."""
    master_loop = dict(variant["loop"], output="none")
    master = latch.devices(master_loop)

    # master transparent while CLK is low
    swap = {"CLK": "CLK_N", "CLK_N": "CLK"}

    # slave copies read the master's own hold followers
    slave = latch.devices(variant["loop"], data=variant["slave_data"])
    reads = {}
    for copy in COPIES:
        reads[f"dx{copy}"] = f"mf{copy}{copy}"
        reads[f"dx{copy}_n"] = f"mf{copy}{copy}_n"
    return [("m", master, swap), ("s", slave, reads)]


def devices(variant):
    found = []
    for prefix, part, joined in halves(variant):
        found += half(part, prefix, joined)
    return found


# ------------------------------------------------------------------------------
# Wiring of the drawn latch
# ------------------------------------------------------------------------------

# Nets of the voted feedback loop that the drawn latch lacks, by the latch
# nets that stand for them: the full tail and hold nodes by the own third's,
# the hold pair's followers by the own follower, the majority stage by the
# voted output stage and its loads by the copy's collectors. A copy's own
# follower reaches all three majority stages, so it takes every follower net
# of that copy's outputs.
FEEDBACK_NETS = (
    (r"([tr])([abc])",         lambda match: [match[1] + match[2] * 2]),
    (r"h([abc])",              lambda match: ["h" + match[1] * 2]),
    (r"g([abc])(_n)?",         lambda match: ["f" + match[1] * 2 + (match[2] or "")]),
    (r"f([abc])\1(_n)?",       lambda match: ["f" + copy + match[1] + (match[2] or "") for copy in COPIES]),
    (r"m([abc])(_n)?",         lambda match: ["q" + match[1] + (match[2] or "")]),
    (r"o([abc])[abc]",         lambda match: ["o" + match[1]]),
    (r"u([abc])[abc]",         lambda match: ["to" + match[1]]),
    (r"w([abc])[abc]",         lambda match: ["ro" + match[1]]),
)


def sources(name, loop):
    """The nets of the drawn latch whose wiring stands for a net of one half."""
    if loop.get("loop", "thirds") == "feedback":
        for pattern, rule in FEEDBACK_NETS:
            match = re.fullmatch(pattern, name)
            if match:
                return rule(match)
    # a data side of a third runs where its copy's data side runs
    if re.fullmatch(r"e[abc][abc]", name):
        return ["e" + name[1]]
    return [name]


def wiring(variant, extracted):
    """(net, farads) on each net of the flip-flop: what the extraction of the
    drawn cml_latch_2 gives its matching net, summed over both halves."""
    found = {}
    for prefix, part, joined in halves(variant):
        nets = dict.fromkeys(net for _, _, pins, _ in part for net in pins)
        for name in nets:
            if name == "sub!" or name.startswith("dx"):
                continue
            matched = sources(name, variant["loop"])
            missing = [net for net in matched if net not in extracted]
            if missing:
                raise WiringError(f"the extraction has no net {', '.join(missing)} for {name} of the "
                                  f"{'master' if prefix == 'm' else 'slave'}")
            target = joined.get(name, name if name in PINS else prefix + name)
            found[target] = found.get(target, 0.0) + sum(extracted[net] for net in matched)
    return [(net, value) for net, value in found.items() if net not in ("VCC", "VEE") and value > 0]


# ------------------------------------------------------------------------------
# xschem text
# ------------------------------------------------------------------------------

HEADER = """\
v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_dff_2.sch: triple current-voted D flip-flop, written by cml_dff_2.py
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
"""


def schematic(variant, wires=()):
    return latch.drawing(HEADER, devices(variant), wires)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the schematic of cml_dff_2.")
    parser.add_argument("--variant", default=DEFAULT, choices=sorted(VARIANTS))
    parser.add_argument("--wiring", metavar="SPICE",
                        help="add to every net the capacitance of its net in this extracted cml_latch_2 (a study netlist, never the cell)")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".sch")))
    parser.add_argument("--scale", type=float, default=1.0, help="multiply the wiring by this (a floor-plan study)")
    parser.add_argument("--list", action="store_true", help="print the variants' names")
    arguments = parser.parse_args(argv)
    if arguments.list:
        print(" ".join(sorted(VARIANTS)))
        return 0
    variant = VARIANTS[arguments.variant]
    wires = ()
    if arguments.wiring:
        if Path(arguments.out).resolve() == Path(__file__).with_suffix(".sch").resolve():
            parser.error("a schematic with wiring is a study netlist and never the committed one; give --out")
        try:
            if not arguments.scale > 0:
                raise WiringError(f"the wiring scale must be positive, not {arguments.scale:g}")
            wires = [(net, arguments.scale * farads) for net, farads in wiring(variant, capacitance(arguments.wiring, "cml_latch_2"))]
        except WiringError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    Path(arguments.out).write_text(schematic(variant, wires))
    return 0


if __name__ == "__main__":
    sys.exit(main())
