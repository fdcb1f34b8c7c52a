# ==============================================================================
# files.py : whole-file writes for generated views
# ==============================================================================

import os
import tempfile
from pathlib import Path


def write_whole(path, text):
    """Writes the text to a neighbour and moves it into place, so a failed
    write leaves no partial view and an older one stays as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
