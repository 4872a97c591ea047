"""Magic's .mag view of each built GDS, with the kit and tool checks that come before any drawing."""

import os
import shutil
import subprocess
from pathlib import Path

KIT = "sky130A"
TAIL = 15
PAINT_SKIPPED = {"end", "labels", "properties", "checkpaint", "comment"}


class MagicError(ValueError):
    pass


def rcfile(environ=None):
    """The kit's Magic start-up file, or an error that names the file that is missing."""
    environ = os.environ if environ is None else environ
    wanted = Path(KIT) / "libs.tech" / "magic" / f"{KIT}.magicrc"
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise MagicError(f"PDK_ROOT is not set, so the kit file $PDK_ROOT/{wanted} cannot be found; "
                         f"set PDK_ROOT to the folder that holds {KIT}")
    path = Path(root) / wanted
    if not path.is_file():
        raise MagicError(f"the kit file {path} is missing; PDK_ROOT={root} holds no {KIT}")
    return path


def preflight(environ=None):
    """The start-up file, once Magic is known to be on PATH."""
    rc = rcfile(environ)
    path = (os.environ if environ is None else environ).get("PATH")
    if shutil.which("magic", path=path) is None:
        raise MagicError("magic is not on PATH; make cells needs Magic to read each GDS back into a .mag")
    return rc


def check(path, cell, tech=KIT):
    """A .mag that Magic wrote for the cell: it must name the kit's technology and hold painted layers."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MagicError(f"Magic wrote no {Path(path).name}: {error.strerror}") from error
    if not lines or lines[0].strip() != "magic":
        raise MagicError(f"{path} is not a Magic layout")
    named = next((line.split()[1:] for line in lines if line.startswith("tech ")), None)
    if named != [tech]:
        raise MagicError(f"{path} names technology {' '.join(named or ['none'])}, not {tech}; "
                         "Magic did not load the kit's start-up file")
    painted, layer = set(), None
    for line in lines:
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer not in PAINT_SKIPPED and layer is not None:
            painted.add(layer)
    if not painted:
        raise MagicError(f"{path} holds no layer of {cell}")
    return painted


def tail(path, count=TAIL):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return "(no log)"
    return "\n".join(lines[-count:]) if lines else "(empty log)"


def read_back(cell, gds, folder, rc):
    """Magic reads the cell's GDS and saves folder/<cell>.mag, which is then checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mag = folder / f"{cell}.mag"
    script = folder / f"{cell}.tcl"
    log = folder / f"{cell}.magic.log"
    mag.unlink(missing_ok=True)
    # Braces keep a path with spaces whole in Tcl.
    script.write_text(f"gds read {{{Path(gds).resolve()}}}\nload {cell}\nsave {cell}\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name]
    try:
        with log.open("w") as output:
            completed = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        mag.unlink(missing_ok=True)
        raise MagicError(f"Magic did not run on {cell}: {error}") from error
    try:
        if completed.returncode != 0:
            raise MagicError(f"Magic stopped with exit code {completed.returncode}")
        check(mag, cell)
    except MagicError as error:
        mag.unlink(missing_ok=True)
        raise MagicError(f"{error}\nlast lines of {log}:\n{tail(log)}") from error
    return mag
