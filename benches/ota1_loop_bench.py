#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bench, spice, wiring  # noqa: E402

DECK = ROOT / "benches" / "ota1_loop.sp"
SCHEMATIC = ROOT / "circuits" / "int1.sp"
PER_STATE = ["vg_phi2_v", "y1_phi2_v", "vg_hold_v", "y1_hold_v", "y1_follower_v_300", "y1_follower_v_700",
             "y1_reset_v", "pm_deg", "pm_d0_deg", "pm_d1_deg", "pm_hold_deg", "pm_follower_deg", "pm_reset_deg",
             "ugf_phi2_mhz", "ugf_hold_mhz", "ugf_follower_mhz", "ugf_reset_mhz", "gm1_us", "gm2_us", "p2_mhz",
             "cc_pf", "rz_kohm", "rz_cc_error", "zero_mhz", "zero_ratio"]
WORST = ["pm_deg", "pm_hold_deg", "pm_follower_deg", "zero_ratio"]
FIGURES = WORST + [f"{name}_state{state}" for state in (0, 1) for name in PER_STATE]
WIRED_NETS = ["vg1", "y1", "inp1", "cf1_l", "cs1_l", "cs1_r"]
DECIMALS = {**{name: 3 for name in FIGURES if name.startswith(("pm_", "ugf_", "gm", "p2_", "cc_", "rz_k", "zero_m"))},
            **{name: 4 for name in FIGURES if name.startswith("zero_ratio")},
            **{f"wire_{net}_ff": 2 for net in WIRED_NETS}, "wire_excess_ff": 2}


def measure(corner):
    deck = spice.compose(DECK, corner.header, corner.netlist, bench.CELLS)

    # INT1 TOP-CELL WIRING
    # --at top_wiring=0 runs the leaf cells alone, which a --schematic run needs too
    switch = os.environ.get("SIGNOFF_TOP_WIRING", "1")
    if switch not in ("0", "0.0", "1", "1.0"):
        raise MeasureError(f"top_wiring is {switch}, 0 or 1 expected")
    if float(switch) == 0:
        added, excess = {}, 0.0
    else:
        added, excess = wiring.top_wiring(corner.netlist.read_text(), SCHEMATIC.read_text(), "int1")
    lines = ["* INT1 TOP-CELL WIRING, EXTRACTED INT1 LESS ITS EXTRACTED LEAF CELLS"]
    lines += wiring.wiring_lines(added, wiring.deck_nets(deck))
    deck = wiring.insert_before_control(deck, lines)

    figures = spice.run(deck, corner.folder, "ota1_loop", needed=FIGURES)
    result = {name: figures[name] for name in FIGURES}
    result.update({f"wire_{net}_ff": 1e15 * wiring.net_total(added, net) for net in WIRED_NETS})
    result["wire_excess_ff"] = 1e15 * excess
    return result


if __name__ == "__main__":
    sys.exit(bench.main(measure, DECIMALS))
