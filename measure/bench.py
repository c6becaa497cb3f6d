import os
import re
from pathlib import Path

from .post import report
from .record import MeasureError

# every cell that the modulator and the block runs use, the drawn ones as extracted
CELLS = ["int1", "ota1", "ota2", "cap_int1", "cap_int2", "tgate", "nswitch", "bias", "clkgen", "comparator",
         "dacsel", "testsw"]


class Corner:
    """What signoff gives a command bench: its folder, the corner's header and the cell netlist."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_TEMP", "SIGNOFF_VCM", "SIGNOFF_VREFP", "SIGNOFF_VREFN")
                   if not environment.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise MeasureError(f"missing {path}")
        self.name = environment["SIGNOFF_CORNER"]
        self.seed = environment.get("SIGNOFF_SEED", "")
        try:
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vcm = float(environment["SIGNOFF_VCM"])
            self.vrefp = float(environment["SIGNOFF_VREFP"])
            self.vrefn = float(environment["SIGNOFF_VREFN"])
            self.xin = float(environment["SIGNOFF_XIN"]) if environment.get("SIGNOFF_XIN") else None
        except ValueError as error:
            raise MeasureError(f"a SIGNOFF_ variable is not a number ({error})") from None

        # MODE
        # Runs are chopped, the normal mode, unless a row sets chop = 0.
        chop = environment.get("SIGNOFF_CHOP", "1")
        if chop not in ("0", "1", "0.0", "1.0"):
            raise MeasureError(f"SIGNOFF_CHOP is {chop}, 0 or 1 expected")
        self.chop = int(float(chop))

    def mismatch(self):
        """True in a mismatch sample, from the kit's mismatch switch in the corner's header."""
        found = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", self.header.read_text(),
                           re.IGNORECASE | re.MULTILINE)
        if len(found) != 1 or found[0] not in ("0", "1"):
            raise MeasureError(f"{self.header} sets MC_MM_SWITCH {len(found)} times, once to 0 or 1 expected")
        return found[0] == "1"

    def model_params(self):
        return {"vcm": self.vcm, "vrefp": self.vrefp, "vrefn": self.vrefn, "temp_c": self.temp, "chop": self.chop}


def main(measure, decimals):
    """Run measure(corner) and print its figures, or fail with a one-line reason and no figure."""
    return report(lambda: measure(Corner()), decimals)
