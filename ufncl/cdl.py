"""Checks that a hand-written CDL schematic carries the header lines of the kit's CDL for its cell source."""

from pathlib import Path


class CdlError(ValueError):
    pass


def check(path, source):
    """Raises CdlError unless the file holds one .SUBCKT of the cell with the source's ports, a *.PININFO line
    right after it that gives each port its direction, and a .ENDS that names the cell."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_bytes().decode("utf-8").splitlines()]
    except OSError as error:
        raise CdlError(f"cannot read the schematic {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise CdlError(f"{path}: not UTF-8 text: {error.reason} at byte {error.start}") from error
    heads = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(heads) != 1:
        raise CdlError(f"{path}: holds {len(heads)} .SUBCKT lines, expected one")
    head = lines[heads[0]].split()
    if len(head) < 2 or head[1] != source.cell:
        raise CdlError(f"{path}: .SUBCKT names {head[1] if len(head) > 1 else 'nothing'}, not {source.cell}")
    ports = head[2:]
    if sorted(ports) != sorted(source.ports) or len(set(ports)) != len(ports):
        raise CdlError(f"{path}: ports {' '.join(ports)} differ from the source's {' '.join(source.ports)}")
    info = lines[heads[0] + 1] if heads[0] + 1 < len(lines) else ""
    if not info.upper().startswith("*.PININFO"):
        raise CdlError(f"{path}: no *.PININFO line after the .SUBCKT line")
    given = {}
    for entry in info.split()[1:]:
        name, _, direction = entry.partition(":")
        if direction not in ("I", "O", "B") or name in given:
            raise CdlError(f"{path}: garbled *.PININFO entry {entry!r}")
        given[name] = direction
    wanted = {port: "O" if port in source.outputs else "I" for port in ports}
    if given != wanted:
        wrong = sorted(set(given.items()) ^ set(wanted.items()))
        raise CdlError(f"{path}: *.PININFO differs from the source's directions at {', '.join(f'{n}:{d}' for n, d in wrong)}")
    ends = [line for line in lines if line.upper().startswith(".ENDS")]
    if ends != [f".ENDS {source.cell}"]:
        raise CdlError(f"{path}: expected one '.ENDS {source.cell}', found {ends or 'none'}")
