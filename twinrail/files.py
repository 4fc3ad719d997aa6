# ==============================================================================
# files.py: writing generated files
# ==============================================================================

import os


def write(path, text):
    """Write `text` to a temporary name beside `path` and move it into place,
    so that a failed run never leaves half a file behind."""
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = path + ".part"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)
