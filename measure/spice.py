import re
import subprocess
from pathlib import Path

from .record import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", re.IGNORECASE)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


def compose(deck, header, netlist, cells, params=None):
    """A deck for a command bench: its title, the corner's header and the cell netlist, its own
    parameters, then its body.

    Includes of the listed cells are dropped, since the netlist defines them (drawn cells as
    extracted), and every other $ROOT include is given its absolute path. A deck's own .param line
    for a parameter that params sets is dropped too, because the later line would win.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck} is empty")
    dropped = {f"circuits/{cell}.sp" for cell in cells}
    body = []
    given = {name.lower() for name in (params or {})}
    for line in lines[1:]:
        param = PARAM.match(line)
        if param and param.group(1).lower() in given:
            continue
        match = INCLUDE.match(line)
        if match:
            path = match.group(1).replace("$ROOT", str(ROOT))
            relative = Path(path).resolve().relative_to(ROOT).as_posix() if path.startswith(str(ROOT)) else None
            if relative in dropped:
                continue
            line = f".include {path}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name} = {value}" for name, value in (params or {}).items()]
    return "\n".join(head + body) + "\n"


def parse_figures(text):
    """Every "name = number" line of an ngspice log; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run(text, folder, name, needed):
    """Run one deck with ngspice in folder and return the figures it prints.

    Any ngspice error, a missing figure or one that is not finite fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if errors:
        raise MeasureError(f"{name}: {errors[0].strip()}")
    figures = parse_figures(result.stdout)
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise MeasureError(f"{name}: no figure {', '.join(missing)} in {log}")
    for figure in needed:
        value = figures[figure]
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name}: {figure} is {value}")
    return figures
