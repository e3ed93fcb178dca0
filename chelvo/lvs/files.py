# ======================================================================
# files.py   Input files of the LVS audit
# ======================================================================

import pathlib


class LvsError(Exception):
    """An input of the audit is missing, empty or cannot be read."""


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LvsError(f"{path}: no such {what}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"{path}: cannot read {what} ({error})") from None
    if not text.strip():
        raise LvsError(f"{path}: empty {what}")
    return text
