# ==============================================================================
# conftest.py: shared test helpers
# ==============================================================================

import os
import shutil


def require(tools, paths):
    """Fail, never skip, when a tool, PDK_ROOT or a built view is missing."""
    for tool in tools:
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, "not built (make views): " + ", ".join(missing)
