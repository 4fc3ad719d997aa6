# ==============================================================================
# plain_dff.py: writes the plain flip-flop of the cost comparison
# ==============================================================================

import re
import sys
from pathlib import Path

HERE  = Path(__file__).resolve().parent
LATCH = HERE / "seu_latch.spice"
PINS  = {"D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE", "sub!"}


def half(lines, prefix, joined):
    """The latch's devices with inner nets and names prefixed and pins joined."""
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets, rest = [], []
        for word in words[1:]:
            if "=" in word or rest or word in ("npn13G2", "rppd", "ptap1"):
                rest.append(word)
            else:
                nets.append(word)
        nets = [joined.get(net, net if net in PINS else prefix + net) for net in nets]
        found.append(" ".join([words[0][0] + prefix.upper() + words[0][1:], *nets, *rest]))
    return found


def main():
    body = re.search(r"(?ms)^\.subckt seu_latch [^\n]*\n(.*?)^\.ends", LATCH.read_text())[1].split("\n")
    # master transparent while CLK is low; its outputs are mq and mq_n
    master = half(body, "m", {"CLK": "CLK_N", "CLK_N": "CLK", "Q": "mq", "Q_N": "mq_n"})
    slave = half(body, "s", {"D": "mq", "D_N": "mq_n"})
    text = "\n".join([
        "* " + "=" * 78,
        "* plain_dff.spice: plain 1 mA master-slave CML D flip-flop",
        "* " + "=" * 78,
        "* Written by tests/cases/seu/plain_dff.py from tests/cases/seu/seu_latch.spice.",
        ".subckt plain_dff D D_N CLK CLK_N Q Q_N VB VCC VEE",
        *master, *slave,
        ".ends",
        "",
    ])
    (HERE / "plain_dff.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
