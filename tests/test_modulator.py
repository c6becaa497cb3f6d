import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, modulator, read_record
from records import ROOT, write_record

PERIOD = 1 / 256e3
EDGE = 10e-9
RELEASE = 2.3 * PERIOD  # first clk fall after it is at 2.5 periods, cycle 1 starts at 3
BIT_DELAY = 100e-9
WINDOW_END = 163 * PERIOD + 50e-9


def ramps(transitions, initial):
    """Breakpoints of a waveform that ramps over EDGE to each (instant, level)."""
    times, values = [0.0], [initial]
    for instant, level in transitions:
        times += [instant, instant + EDGE]
        values += [values[-1], level]
    return np.array(times), np.array(values)


def triangle_weight(bit):
    return max(0, min(bit - 32, 160 - bit))


def spikes(base, events, width=0.02 * PERIOD):
    """Breakpoints of a level base with a triangle to level at each (instant, level)."""
    times, values = [0.0], [base]
    for instant, level in sorted(events):
        times += [instant - width / 2, instant, instant + width / 2]
        values += [base, level, base]
    return np.array(times), np.array(values)


FLAT_INTEGRATORS = {"v(xdut.y1)": spikes(0.6, []), "v(xdut.vg1)": spikes(0.2, []),
                    "v(xdut.y2)": spikes(0.6, []), "v(xdut.vg2)": spikes(0.2, [])}


def toggle_instant(origin, k):
    """The chopper toggle of cycle k, in the gap between the fall of phi1 and the rise of phi2."""
    return (origin + k + 0.5) * PERIOD + 25e-9


def phase_waves(origin, first, cycles, vdd=1.8, drop=()):
    """phi1 and phi2 of every cycle from first on, each rising 40 ns after its clk edge and falling
    10 ns after the next one, with the cycles in drop left out of phi2, chop high, and ch toggled
    in the gap of every such cycle."""
    running = range(first, cycles - origin)
    phi1 = ramps([edge for k in running for edge in (((origin + k) * PERIOD + 40e-9, vdd),
                                                     ((origin + k + 0.5) * PERIOD + 10e-9, 0.0))], 0.0)
    phi2 = ramps([edge for k in running if k not in drop for edge in (((origin + k + 0.5) * PERIOD + 40e-9, vdd),
                                                                      ((origin + k + 1) * PERIOD + 10e-9, 0.0))], 0.0)
    ch = ramps([(toggle_instant(origin, k), vdd * ((k - first + 1) % 2)) for k in running], 0.0)
    return {"v(xdut.phi1)": phi1, "v(xdut.phi2)": phi2, "v(xdut.ch)": ch, "v(chop)": ramps([], vdd)}


def modulator_record(path, bits, cycles=170, stop=None, vin=0.7, vdd=1.8, bs_high=None,
                     supply_ripple=0.5, drop=(), integrators=None, origin=2, extra=None, phase_from=1):
    """Write a modulator record whose bs holds bits[k - 1] through cycle k, which starts at
    (origin + k) periods."""
    stop = cycles * PERIOD if stop is None else stop
    clk = ramps([(n * PERIOD + half * PERIOD / 2, vdd * (1 - half))
                 for n in range(cycles + 1) for half in (0, 1)], 0.0)
    rst_n = ramps([(RELEASE, vdd)], 0.0)
    bs_high = vdd if bs_high is None else bs_high
    bs = ramps([((origin + k) * PERIOD + BIT_DELAY, bs_high * bit) for k, bit in enumerate(bits, start=1)], bs_high)
    supply = ramps([(RELEASE, -10e-6), (WINDOW_END, -50e-6)], -100e-6)
    vrefp_current = ramps([(RELEASE, -1e-6), (WINDOW_END, -20e-6)], -20e-6)
    vcm_current = ramps([(n * PERIOD + half * PERIOD / 2, 2e-6 - 3e-6 * half)
                         for n in range(cycles + 1) for half in (0, 1)], 0.0)
    waves = {**FLAT_INTEGRATORS, **phase_waves(origin, phase_from, cycles, vdd), **(integrators or {}),
             **(extra or {})}

    breakpoints = np.concatenate([clk[0], rst_n[0], bs[0], supply[0], vrefp_current[0],
                                  *(wave[0] for wave in waves.values())])
    time = np.unique(np.concatenate([breakpoints, np.arange(0, stop, PERIOD / 50), [stop]]))
    time = time[(time >= 0) & (time <= stop)]
    ripple = 1 + supply_ripple * np.sin(2 * np.pi * time / PERIOD) * (time > RELEASE) * (time < WINDOW_END)

    columns = {
        "v(clk)": np.interp(time, *clk),
        "v(rst_n)": np.interp(time, *rst_n),
        "v(bs)": np.interp(time, *bs),
        **{name: np.interp(time, *wave) for name, wave in waves.items()},
        "v(vdd)": np.full(time.size, vdd),
        "i(vvdd)": np.interp(time, *supply) * ripple,
        "v(vrefp_src)": np.full(time.size, 1.0),
        "i(vvrefp)": np.interp(time, *vrefp_current),
        "v(vrefn_src)": np.full(time.size, 0.2),
        "i(vvrefn)": np.full(time.size, 2e-6),
        "v(vcm_src)": np.full(time.size, 0.6),
        "i(vvcm)": np.interp(time, *vcm_current),
        "v(vin_src)": np.interp(time, *vin) if isinstance(vin, tuple) else np.full(time.size, vin),
    }
    for name in drop:
        del columns[name]
    write_record(path, time, columns)
    return path


def measure_file(path):
    return modulator.measure(*read_record(path, modulator.COLUMNS))


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


PLACED = {34: 2, 96: 64, 150: 10}


def placed_bits():
    """Ones at bits 34, 96 and 150 inside the average, and ones outside it that must not count."""
    bits = np.zeros(170, dtype=int)
    bits[[1, 5, 31, 159, 160, 165]] = 1
    for bit in PLACED:
        bits[bit - 1] = 1
    return bits


# SINC2 AVERAGE

def test_weights():
    weights = modulator.SINC2_WEIGHTS
    assert weights.size == 127
    assert weights.sum() == 4096
    assert list(weights) == [triangle_weight(bit) for bit in range(33, 160)]


def test_placed_bits_give_known_estimate(tmp_path):
    result = measure_file(modulator_record(tmp_path / "modulator.dat", placed_bits()))
    expected = 2 * sum(PLACED.values()) / 4096 - 1
    assert result["estimate"] == pytest.approx(expected, abs=1e-12)
    assert result["xin"] == pytest.approx(0.25, abs=1e-12)
    assert result["error_pct"] == pytest.approx(100 * (expected - 0.25), abs=1e-9)
    assert result["ones"] == 7


def test_first_order_bitstream(tmp_path):
    bits, state = [], 0.0
    for _ in range(170):
        bit = int(state >= 0)
        state += -0.5 - (1 if bit else -1)
        bits.append(bit)
    bits = np.array(bits)
    result = measure_file(modulator_record(tmp_path / "modulator.dat", bits, vin=0.4))
    mean = sum(triangle_weight(bit) * bits[bit - 1] for bit in range(33, 160)) / 4096
    assert result["xin"] == pytest.approx(-0.5, abs=1e-12)
    assert result["estimate"] == pytest.approx(2 * mean - 1, abs=1e-12)
    assert abs(result["error_pct"]) < 0.1
    assert result["ones"] == bits[:160].sum()


def test_all_ones_and_all_zeros(tmp_path):
    ones = measure_file(modulator_record(tmp_path / "ones.dat", np.ones(170, dtype=int), vin=1.0))
    zeros = measure_file(modulator_record(tmp_path / "zeros.dat", np.zeros(170, dtype=int), vin=0.2))
    assert (ones["estimate"], ones["xin"], ones["ones"]) == (pytest.approx(1), pytest.approx(1), 160)
    assert (zeros["estimate"], zeros["xin"], zeros["ones"]) == (pytest.approx(-1), pytest.approx(-1), 0)


def test_threshold_follows_vdd(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), vdd=1.2, bs_high=0.7)
    result = measure_file(path)
    assert result["estimate"] == pytest.approx(2 * sum(PLACED.values()) / 4096 - 1, abs=1e-12)


def test_sinc2_needs_159_bits():
    with pytest.raises(MeasureError, match="too few"):
        modulator.sinc2_estimate(np.ones(158))


# POWER

def test_power_over_window(tmp_path):
    result = measure_file(modulator_record(tmp_path / "modulator.dat", placed_bits()))
    supply = 1.8 * 10
    references = 1.0 * 1 + 0.2 * 2 + 0.6 * 0.5
    assert result["supply_uw"] == pytest.approx(supply, rel=1e-5)
    assert result["refs_uw"] == pytest.approx(references, rel=1e-5)
    assert result["power_uw"] == pytest.approx(supply + references, rel=1e-5)


def test_power_window_ends_with_short_record(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), stop=162.9 * PERIOD, supply_ripple=0)
    result = measure_file(path)
    start, stop = 3 * PERIOD + EDGE / 2, 162.9 * PERIOD
    # Whole periods to the start of cycle 161, less the part past the end, where i(vvcm) is -1 uA
    vcm_charge = 160 * PERIOD * 0.5e-6 + 0.1 * PERIOD * 1e-6 + 0.25e-6 * EDGE / 2
    references = 1.0 + 0.4 + 1e6 * 0.6 * vcm_charge / (stop - start)
    assert result["supply_uw"] == pytest.approx(18, rel=1e-9)
    assert result["refs_uw"] == pytest.approx(references, rel=1e-6)


def test_supply_that_absorbs_power_fails(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits())
    time, columns = read_record(path, modulator.COLUMNS)
    columns["i(vvdd)"] = -columns["i(vvdd)"]
    with pytest.raises(MeasureError, match="delivers no power"):
        modulator.measure(time, columns)


# INTEGRATOR STATES
# Cycle 1 starts at 3 periods and cycle 33, after the settling cycles, at 35 periods.
FIRST = 3 * PERIOD + EDGE / 2
SETTLED = 35 * PERIOD + EDGE / 2


def states(early_dip, late_dip):
    """y1 rising from 0.55 V to a peak inside the settling cycles and a higher one after them, y2
    falling from 0.65 V, and one dip of each virtual ground before and one after cycle 33."""
    y1 = (np.array([0, FIRST - 0.5 * PERIOD, FIRST + 0.5 * PERIOD, 20 * PERIOD, 21 * PERIOD, 22 * PERIOD,
                    60 * PERIOD, 61 * PERIOD, 62 * PERIOD]),
          np.array([0.55, 0.55, 0.65, 0.8, 1.23, 0.8, 0.8, 1.47, 0.8]))
    y2 = (np.array([0, FIRST - 0.5 * PERIOD, FIRST + 0.5 * PERIOD]), np.array([0.65, 0.65, 0.55]))
    return {
        "v(xdut.y1)": y1,
        "v(xdut.y2)": y2,
        "v(xdut.vg1)": spikes(0.2, [(10 * PERIOD, early_dip), (100 * PERIOD, late_dip)]),
        "v(xdut.vg2)": spikes(0.2, [(20.5 * PERIOD, late_dip - 0.01), (120 * PERIOD, early_dip - 0.01)]),
    }


def test_states_at_first_strobe_and_peak(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), integrators=states(-0.3, -0.15))
    result = measure_file(path)
    assert result["y1_first_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["y2_first_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["y1_peak_v"] == pytest.approx(1.23, abs=1e-9)


@pytest.mark.parametrize("early_dip, late_dip", [(-0.3, -0.15), (-0.15, -0.3)])
def test_lowest_virtual_grounds(tmp_path, early_dip, late_dip):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), integrators=states(early_dip, late_dip))
    result = measure_file(path)
    assert result["vg1_min_v"] == pytest.approx(late_dip, abs=1e-9)
    assert result["vg1_run_min_v"] == pytest.approx(min(early_dip, late_dip), abs=1e-9)
    # vg2 has its dips the other way round
    assert result["vg2_min_v"] == pytest.approx(early_dip - 0.01, abs=1e-9)
    assert result["vg2_run_min_v"] == pytest.approx(min(early_dip, late_dip) - 0.01, abs=1e-9)


def test_dip_between_samples_is_interpolated(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits())
    time, columns = read_record(path, modulator.COLUMNS)
    # a window edge inside a falling ramp counts the value at the edge
    columns["v(xdut.vg1)"] = np.interp(time, [0, SETTLED - PERIOD, SETTLED + PERIOD, time[-1]], [-0.4, -0.4, 0.0, 0.0])
    result = modulator.measure(time, columns)
    assert result["vg1_min_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["vg1_run_min_v"] == pytest.approx(-0.4, abs=1e-9)


# BAD RECORDS

def test_too_few_bits_fails(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), stop=162.4 * PERIOD)
    with pytest.raises(MeasureError, match="159 bits"):
        measure_file(path)


def test_reset_never_released_fails(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits())
    time, columns = read_record(path, modulator.COLUMNS)
    columns["v(rst_n)"] = np.zeros(time.size)
    with pytest.raises(MeasureError, match="rst_n never rises"):
        modulator.measure(time, columns)


def test_inverted_references_fail(tmp_path):
    path = modulator_record(tmp_path / "modulator.dat", placed_bits())
    time, columns = read_record(path, modulator.COLUMNS)
    columns["v(vrefp_src)"], columns["v(vrefn_src)"] = columns["v(vrefn_src)"], columns["v(vrefp_src)"]
    with pytest.raises(MeasureError, match="vrefp"):
        modulator.measure(time, columns)


# FIGURES

def test_figures_of_a_record(tmp_path):
    modulator_record(tmp_path / "modulator.dat", placed_bits())
    measured = modulator.measure(*read_record(tmp_path / "modulator.dat", modulator.COLUMNS))
    assert list(measured) == ["error_pct", "power_uw", "bit_changes", "phase_errors", "chop_errors", "ones",
                              "estimate", "xin", "supply_uw", "refs_uw",
                              "y1_first_v", "y2_first_v", "y1_peak_v", "vg1_min_v", "vg2_min_v",
                              "vg1_run_min_v", "vg2_run_min_v"]
    assert measured["error_pct"] == pytest.approx(100 * (2 * 76 / 4096 - 1.25), abs=1e-4)
    assert measured["power_uw"] == pytest.approx(19.7, abs=1e-3)
    assert measured["ones"] == 7
    assert measured["bit_changes"] == 0
    assert measured["phase_errors"] == 0
    assert measured["chop_errors"] == 0


# BIT CHANGES WHILE CLK IS LOW

def bs_with_events(bits, origin=2, late=(), flips=(), vdd=1.8):
    """bs for bits[k - 1] in cycle k, decided 100 ns after the clk rise, or 0.6 periods after it in
    the cycles of late, and changed by itself 0.7 periods after the rise at each instant of flips
    (in periods)."""
    transitions = []
    for k, bit in enumerate(bits, start=1):
        delay = 0.6 * PERIOD if k in late else BIT_DELAY
        transitions.append(((origin + k) * PERIOD + delay, vdd * bit))
    level = dict(transitions)
    for instant in flips:
        before = [value for time, value in sorted(level.items()) if time < instant * PERIOD]
        transitions.append((instant * PERIOD, vdd - (before[-1] if before else vdd)))
    return ramps(sorted(transitions), vdd)


def test_bit_changes_count_late_decisions_and_flips(tmp_path):
    # bit 34 follows a 0 and comes after its clk fall, a flip in the low phase of cycle 60, and one
    # in reset before the release that must not count
    bits = placed_bits()
    bs = bs_with_events(bits, late=[34], flips=[1.7, 62.7])
    path = modulator_record(tmp_path / "modulator.dat", bits, extra={"v(bs)": bs})
    measured = measure_file(path)
    assert measured["bit_changes"] == 2
    assert measured["ones"] == 6  # bit 34 reads the 0 before it


def test_bit_changes_only_between_fall_and_rise(tmp_path):
    # every decision 0.45 periods after the rise comes before the fall and counts nothing, and one
    # at 0.55 periods, after the fall, counts
    bits = placed_bits()
    early = ramps([((2 + k + 0.45) * PERIOD, 1.8 * bit) for k, bit in enumerate(bits, start=1)], 1.8)
    path = modulator_record(tmp_path / "early.dat", bits, extra={"v(bs)": early})
    assert measure_file(path)["bit_changes"] == 0
    late = ramps([((2 + k + 0.45 + 0.1 * (k == 96)) * PERIOD, 1.8 * bit) for k, bit in enumerate(bits, start=1)],
                 1.8)
    path = modulator_record(tmp_path / "late.dat", bits, extra={"v(bs)": late})
    assert measure_file(path)["bit_changes"] == 1


def test_bit_changes_in_a_glitch_count_one_cycle():
    time = np.linspace(0, 4 * PERIOD, 4001)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    bs = np.zeros_like(time)
    bs[(time > 1.6 * PERIOD) & (time < 1.62 * PERIOD)] = 1.8
    bs[(time > 1.7 * PERIOD) & (time < 1.72 * PERIOD)] = 1.8
    bs[(time > 2.2 * PERIOD) & (time < 2.3 * PERIOD)] = 1.8  # clk high
    bs[time > 3.8 * PERIOD] = 1.8  # low phase up to the end of the record
    vdd = np.full(time.size, 1.8)
    assert modulator.bit_changes_clk_low(time, clk, bs, vdd, 0.2 * PERIOD) == 2
    assert modulator.bit_changes_clk_low(time, clk, bs, vdd, 2.0 * PERIOD) == 1


def test_bit_changes_need_a_clk_fall_after_the_release():
    time = np.linspace(0, 2 * PERIOD, 201)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    with pytest.raises(MeasureError, match="clk never falls after the release"):
        modulator.bit_changes_clk_low(time, clk, np.zeros_like(time), np.full(time.size, 1.8), 1.9 * PERIOD)


# PHASES OF EVERY CYCLE

def test_phase_errors_count_a_missing_phi2_and_an_extra_phi1(tmp_path):
    # no phi2 in cycles 40 and 41, and a second phi1 pulse in the low phase of cycle 90
    phases = phase_waves(2, 1, 170, drop=[40, 41])
    phi1 = [edge for k in range(1, 168) for edge in (((2 + k) * PERIOD + 40e-9, 1.8), ((2.5 + k) * PERIOD + 10e-9, 0.0))]
    phi1 = ramps(sorted(phi1 + [(92.6 * PERIOD, 1.8), (92.7 * PERIOD, 0.0)]), 0.0)
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(),
                            extra={"v(xdut.phi1)": phi1, "v(xdut.phi2)": phases["v(xdut.phi2)"]})
    assert measure_file(path)["phase_errors"] == 3


def test_phase_errors_without_phases_count_every_cycle(tmp_path):
    flat = ramps([], 0.0)
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), extra={"v(xdut.phi2)": flat})
    # 167 cycle starts after the release (3 to 169 periods), so 166 whole cycles
    assert measure_file(path)["phase_errors"] == 166


# CHOPPER TOGGLES

def ch_wave(instants, vdd=1.8):
    """ch changing at each instant, from 0."""
    return ramps([(instant, vdd * ((n + 1) % 2)) for n, instant in enumerate(sorted(instants))], 0.0)


def test_chop_errors_count_a_missed_a_doubled_and_a_misplaced_toggle(tmp_path):
    # no toggle in cycle 50, a second pair of changes in the low phase of cycle 80 and the toggle
    # of cycle 100 inside phi1
    instants = [toggle_instant(2, k) for k in range(1, 168) if k not in (50, 100)]
    instants += [(2 + 80 + 0.8) * PERIOD, (2 + 80 + 0.9) * PERIOD, (2 + 100 + 0.3) * PERIOD]
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), extra={"v(xdut.ch)": ch_wave(instants)})
    assert measure_file(path)["chop_errors"] == 3


def test_chop_errors_count_a_change_before_the_first_cycle(tmp_path):
    # a change between the release at 2.3 periods and the start of cycle 1 at 3
    instants = [2.6 * PERIOD] + [toggle_instant(2, k) + 1e-9 for k in range(1, 168)]
    path = modulator_record(tmp_path / "modulator.dat", placed_bits(), extra={"v(xdut.ch)": ch_wave(instants)})
    assert measure_file(path)["chop_errors"] == 1


def test_chop_errors_with_chop_low_count_every_change(tmp_path):
    low = {"v(chop)": ramps([], 0.0)}
    path = modulator_record(tmp_path / "held.dat", placed_bits(), extra={**low, "v(xdut.ch)": ramps([], 0.0)})
    assert measure_file(path)["chop_errors"] == 0
    path = modulator_record(tmp_path / "toggling.dat", placed_bits(), extra=low)
    assert measure_file(path)["chop_errors"] == 166


def test_phase_errors_need_a_whole_cycle():
    with pytest.raises(MeasureError, match="only 1 running cycles"):
        modulator.phase_errors(np.linspace(0, 1, 11), {"v(vdd)": np.full(11, 1.8), "v(xdut.phi1)": np.zeros(11),
                                                       "v(xdut.phi2)": np.zeros(11)}, np.array([0.5]))


@pytest.mark.parametrize("damage, reason", [
    ("missing file", "missing file"),
    ("missing column", "no column v(bs)"),
    ("missing virtual ground", "no column v(xdut.vg2)"),
    ("missing phase", "no column v(xdut.phi2)"),
    ("missing chopper", "no column v(xdut.ch)"),
    ("garbled", "not a number"),
    ("short", "159 bits"),
])
def test_bad_record_fails(tmp_path, damage, reason):
    path = tmp_path / "modulator.dat"
    if damage == "missing column":
        modulator_record(path, placed_bits(), drop=["v(bs)"])
    elif damage == "missing virtual ground":
        modulator_record(path, placed_bits(), drop=["v(xdut.vg2)"])
    elif damage == "missing phase":
        modulator_record(path, placed_bits(), drop=["v(xdut.phi2)"])
    elif damage == "missing chopper":
        modulator_record(path, placed_bits(), drop=["v(xdut.ch)"])
    elif damage == "garbled":
        modulator_record(path, placed_bits())
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        modulator_record(path, placed_bits(), stop=162.4 * PERIOD)
    with pytest.raises(MeasureError, match=re.escape(reason)):
        modulator.measure(*read_record(path, modulator.COLUMNS))


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_XIN"])
def test_bench_fails_without_its_corner(tmp_path, missing):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.6",
                       SIGNOFF_VREFP="1.0", SIGNOFF_VREFN="0.2", SIGNOFF_XIN="0.5")
    del environment[missing]
    result = subprocess.run([sys.executable, "benches/modulator_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr
    assert len(result.stderr.splitlines()) == 1


# TEST-MODE EXIT
# test falls at 6.25 periods and is taken at the clk fall at 6.5, so cycle 1 starts at 7 periods.
TEST_FALL = 6.25 * PERIOD


def exit_record(path, bits, test=None, integrators=None):
    test = ramps([(TEST_FALL, 0.0)], 1.8) if test is None else test
    return modulator_record(path, bits, cycles=175, origin=6, integrators=integrators, extra={"v(test)": test},
                            phase_from=2)


def measure_exit(path):
    return modulator.measure_test_exit(*read_record(path, modulator.TEST_EXIT_COLUMNS))


EXIT_PLACED = {34: 2, 50: 18, 140: 20}


def exit_bits():
    bits = np.zeros(170, dtype=int)
    bits[[1, 164]] = 1
    for bit in EXIT_PLACED:
        bits[bit - 1] = 1
    return bits


def test_exit_counts_from_the_fall_of_test(tmp_path):
    path = exit_record(tmp_path / "test_exit.dat", exit_bits())
    result = measure_exit(path)
    expected = 2 * sum(EXIT_PLACED.values()) / 4096 - 1
    assert result["estimate"] == pytest.approx(expected, abs=1e-12)
    assert result["xin"] == pytest.approx(0.25, abs=1e-12)
    assert result["error_pct"] == pytest.approx(100 * (expected - 0.25), abs=1e-9)
    assert result["ones"] == 4
    assert result["phase_errors"] == 0  # the held cycle after test has no phases and counts nothing
    assert result["chop_errors"] == 0
    # counted from rst_n, the window starts four bits early and reads 44 of 4096
    from_reset = modulator.measure(*read_record(path, modulator.COLUMNS))
    assert from_reset["estimate"] == pytest.approx(2 * 44 / 4096 - 1, abs=1e-12)


def test_exit_counts_bit_changes_after_test_only(tmp_path):
    # flips in the clk low phase at 4.7 periods, in test mode, and at 40.7, after it
    bits = exit_bits()
    test = ramps([(TEST_FALL, 0.0)], 1.8)
    held = bs_with_events(bits, origin=6, flips=[4.7])
    path = modulator_record(tmp_path / "held.dat", bits, cycles=175, origin=6, extra={"v(test)": test, "v(bs)": held})
    assert measure_exit(path)["bit_changes"] == 0
    running = bs_with_events(bits, origin=6, flips=[4.7, 40.7])
    path = modulator_record(tmp_path / "run.dat", bits, cycles=175, origin=6,
                            extra={"v(test)": test, "v(bs)": running})
    assert measure_exit(path)["bit_changes"] == 1


def test_exit_counts_chopper_changes_in_test_mode(tmp_path):
    # the chopper runs from cycle 2 after the exit, and a change at 4.6 periods falls in test mode
    bits = exit_bits()
    test = ramps([(TEST_FALL, 0.0)], 1.8)
    toggles = [toggle_instant(6, k) for k in range(2, 169)]
    path = modulator_record(tmp_path / "run.dat", bits, cycles=175, origin=6, phase_from=2,
                            extra={"v(test)": test, "v(xdut.ch)": ch_wave(toggles)})
    assert measure_exit(path)["chop_errors"] == 0
    path = modulator_record(tmp_path / "held.dat", bits, cycles=175, origin=6, phase_from=2,
                            extra={"v(test)": test, "v(xdut.ch)": ch_wave([4.6 * PERIOD] + toggles)})
    assert measure_exit(path)["chop_errors"] == 1


def test_exit_first_strobe_follows_the_reset_cycle(tmp_path):
    # y1 is 0.5 V through cycle 1, which clkgen holds in reset, and 0.62 V from the middle of it
    y1 = ramps([(7.5 * PERIOD, 0.62)], 0.5)
    path = exit_record(tmp_path / "test_exit.dat", placed_bits(), integrators={"v(xdut.y1)": y1})
    assert measure_exit(path)["y1_first_v"] == pytest.approx(0.62, abs=1e-9)


@pytest.mark.parametrize("test, reason", [
    (ramps([], 1.8), "test never falls"),
    (ramps([(TEST_FALL, 0.0), (20 * PERIOD, 1.8), (30 * PERIOD, 0.0)], 1.8), "test falls 2 times"),
    (ramps([(1.25 * PERIOD, 0.0)], 1.8), "before rst_n rises"),
])
def test_exit_with_a_wrong_test_fails(tmp_path, test, reason):
    path = exit_record(tmp_path / "test_exit.dat", placed_bits(), test=test)
    with pytest.raises(MeasureError, match=re.escape(reason)):
        measure_exit(path)


# OVERRANGE RECOVERY
# xin = +0.9 in cycles 1 to 64, which start at 3 periods, and +0.5 from the phi2 of cycle 64.
# The average takes bits 97 to 223.
OVER_PLACED = {98: 2, 160: 64, 214: 10}


def overrange_record(path, bits, cycles=230):
    vin = ramps([(66.75 * PERIOD, 0.8)], 0.96)
    return modulator_record(path, bits, cycles=cycles, vin=vin)


def measure_over(path):
    return modulator.measure_overrange(*read_record(path, modulator.OVERRANGE_COLUMNS))


def over_bits():
    """Ones inside the window at known weights, and every bit before it high, which must not count."""
    bits = np.zeros(230, dtype=int)
    bits[:96] = 1
    bits[[224, 226]] = 1
    for bit in OVER_PLACED:
        bits[bit - 1] = 1
    return bits


def test_overrange_window_after_the_return(tmp_path):
    result = measure_over(overrange_record(tmp_path / "overrange.dat", over_bits()))
    expected = 2 * sum(OVER_PLACED.values()) / 4096 - 1
    assert result["estimate"] == pytest.approx(expected, abs=1e-12)
    assert result["xin"] == pytest.approx(0.5, abs=1e-12)
    assert result["xin_over"] == pytest.approx(0.9, abs=1e-12)
    assert result["error_pct"] == pytest.approx(100 * (expected - 0.5), abs=1e-9)
    assert result["ones"] == 96 + 3


def test_overrange_short_record_fails(tmp_path):
    path = overrange_record(tmp_path / "overrange.dat", over_bits(), cycles=200)
    with pytest.raises(MeasureError, match="223 needed"):
        measure_over(path)
