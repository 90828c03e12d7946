"""Running the model's own ngspice decks on the netlist and models that sign-off hands over."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?([^\"\s]+)\"?\s*$")
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)")
VALUE = re.compile(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ERROR = re.compile(r"(?im)^(error\b.*|.*\bfatal\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*unable to open.*)$")


class SimulationError(RuntimeError):
    pass


def inline(path, cells, root=str(ROOT), seen=()):
    """The deck's text with every project include written out, leaving out the project's own copy of
    each listed cell, since sign-off's netlist holds the one to simulate (the extracted core).
    $ROOT becomes root."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", root).splitlines():
        match = INCLUDE.match(line)
        if not match or Path(match[1]).is_absolute():
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target.parent == ROOT / "spice" and target.stem in cells:
            continue
        lines.extend(inline(target, cells, root, (*seen, path)).splitlines())
    return "\n".join(lines)


def mismatch_header(header):
    """The corner's model sections with their mismatch variants, so that every device draws its own
    deviation. The diode and pad sections have none."""
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)\s*$", r"\1_mismatch", header)
    if text == header:
        raise SimulationError("the header names no MOS, resistor or capacitor corner section")
    return text


def set_parameters(text, values):
    """The deck with each named .param given a new value. A name that no .param line sets once
    is refused, so a renamed parameter cannot leave a run at its default."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\s){name}\s*=\s*\S+")
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"no single .param line sets {name}")
        text = pattern.sub(lambda match: f"{match[1]}{name}={value}", text)
    return text


def run(deck, folder, header, netlist, name=None, seed=None, minutes=30, parameters=None):
    """Run one deck in folder and return the figures that it printed as name = value. The deck's own
    copies of the cells that the netlist defines are left out."""
    deck, folder = Path(deck), Path(folder)
    name = name or deck.stem
    cells = [cell.lower() for cell in SUBCKT.findall(Path(netlist).read_text())]
    # ngspice lowercases the d_cosim arguments, so the project is reached by a relative path
    text = inline(deck, cells, os.path.relpath(ROOT, folder))
    body = set_parameters(text, parameters or {}).splitlines()
    text = [body[0], f'.include "{header}"', f'.include "{netlist}"', *body[1:]]
    if seed is not None:
        text.insert(1, f".option seed={seed}")
    (folder / f"{name}.sp").write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}), see {log}")
    return {key.lower(): float(value) for key, value in VALUE.findall(done.stdout)}


def require(values, names, deck):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]
