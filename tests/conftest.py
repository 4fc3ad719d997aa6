# ==============================================================================
# conftest.py: shared test helpers
# ==============================================================================

import os
import shutil

from twinrail import template as tp
from twinrail.templatecheck import CUT_RULES, STACK_PADS, cut_counts


def require(tools, paths):
    """Fail, never skip, when a tool, PDK_ROOT or a built view is missing."""
    for tool in tools:
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, "not built (make views): " + ", ".join(missing)


# ------------------------------------------------------------------------------
# Rail stacks of the template
# ------------------------------------------------------------------------------

def template_stack(x, y):
    """Layer name to boxes in um of a template rail stack centred at (x, y)."""
    parts = {}
    for cut, (size, space, _) in CUT_RULES.items():
        columns, rows = cut_counts(cut)
        pitch = size + space
        left = x - ((columns - 1) * pitch + size) / 2
        bottom = y - ((rows - 1) * pitch + size) / 2
        parts[cut] = [(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
                      for i in range(columns) for j in range(rows)]
    for pad, cuts in STACK_PADS.items():
        reach = max((parts[cut][-1][2] - parts[cut][0][0]) / 2 + CUT_RULES[cut][2] for cut in cuts)
        parts[pad] = [(x - reach, y - tp.RAIL_WIDTH / 2, x + reach, y + tp.RAIL_WIDTH / 2)]
    return parts
