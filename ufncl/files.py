"""Writing build outputs so that an interrupted step leaves nothing under a real name."""

import os
from pathlib import Path


def publish(path, data):
    """Write bytes or text through a temporary name, unless the file already holds them.

    An unchanged file keeps its time, so that make does not redo the steps after it.
    Returns whether the file was written.
    """
    path = Path(path)
    data = data.encode() if isinstance(data, str) else data
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_bytes() == data:
        return False
    partial = path.with_name(path.name + ".partial")
    partial.write_bytes(data)
    os.replace(partial, path)
    return True
