import os
import sys
from pathlib import Path

from .record import MeasureError, read_record


def format_figure(value, decimals):
    if isinstance(value, int):
        return str(value)
    # Round before printing so that a tiny residue never shows as -0.0000 or 1e-14
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def report(figures_of, decimals, comments=()):
    """Print the figures that figures_of() returns, or fail with a one-line reason and none.

    Every figure is computed before any is printed, so a failure prints none.
    """
    script = Path(sys.argv[0]).name
    try:
        figures = figures_of()
        lines = [f"{name} = {format_figure(value, decimals.get(name, 6))}" for name, value in figures.items()]
    except (MeasureError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print("\n".join([*comments, *lines]))
    return 0


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def run(filename, columns, measure, decimals):
    """Measure $SIGNOFF_DIR/filename and print its figures, or fail with a one-line reason."""
    def figures():
        time, data = read_record(signoff_dir() / filename, columns)
        return measure(time, data)
    return report(figures, decimals)
