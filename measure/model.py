import subprocess
from pathlib import Path

import numpy as np

from .record import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "pamsd_model.sv", ROOT / "model" / "model_tb.sv"]
PARAMS_FILE = "model_params.svh"
BITS_FILE = "bits.txt"


def write_params(params, path):
    """One defparam line a model parameter, which model_tb.sv includes."""
    lines = []
    for name, value in params.items():
        if isinstance(value, bool) or isinstance(value, int):
            lines.append(f"defparam dut.{name.upper()} = {int(value)};")
        else:
            value = float(value)
            if not np.isfinite(value):
                raise MeasureError(f"model parameter {name} is {value}")
            lines.append(f"defparam dut.{name.upper()} = {value:.9g};")
    Path(path).write_text("\n".join(lines) + "\n")


def read_bits(path, count):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    lines = text.split()
    if len(lines) != count:
        raise MeasureError(f"{path} holds {len(lines)} bits, {count} expected")
    if any(line not in ("0", "1") for line in lines):
        raise MeasureError(f"{path} holds a bit other than 0 or 1")
    return np.array([int(line) for line in lines])


def run(params, folder, cycles, xin_dc=0.0, amplitude=0.0, frequency=250.0):
    """Compile and run the model testbench in folder and return its bitstream, bit k of cycle k.

    params are the model's parameters by name. The run starts from reset as the transistor
    benches do.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / PARAMS_FILE)
    (folder / BITS_FILE).unlink(missing_ok=True)
    overrides = {"XIN_DC": xin_dc, "XIN_AMPLITUDE": amplitude, "FIN": frequency, "CYCLES": cycles}
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp")]
    compile_command += [f"-Pmodel_tb.{name}={int(value)}" if name == "CYCLES" else f"-Pmodel_tb.{name}={float(value)!r}"
                        for name, value in overrides.items()]
    compile_command += [str(source) for source in SOURCES]
    for command in (compile_command, ["vvp", "-n", "model.vvp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with (folder / "model.log").open("a") as log:
            log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        # iverilog warns of a bad -P value on stderr and goes on with the default
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise MeasureError(f"{command[0]} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-300:]}")
    return read_bits(folder / BITS_FILE, cycles)
