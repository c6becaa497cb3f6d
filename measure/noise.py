import math

from .record import MeasureError
from .spice import parse_figures

SIGNAL_PEAK_V = 0.2  # -6 dBFS of the 0.4 V full scale
SPREAD_SEEDS = (11, 29, 101)  # the floor again at other fixed seeds

# The model has no comparator noise, so the comparator has no entry.
SOURCES = {
    "ota1_white": ("ota1_white",),
    "ota1_flicker": ("ota1_flicker",),
    "ota2": ("ota2_white", "ota2_flicker"),
}


def floor_params(params):
    """Model parameters of the dithered floor: kT/C of the sampling capacitors on, every OTA
    source off."""
    missing = [name for names in SOURCES.values() for name in names if name not in params]
    if missing:
        raise MeasureError(f"no model parameter {', '.join(missing)}")
    floor = {**params, "noise": 1}
    for names in SOURCES.values():
        floor.update({name: 0.0 for name in names})
    return floor


def source_params(params, source):
    """The floor with one source of SOURCES back at its characterised value."""
    if source not in SOURCES:
        raise MeasureError(f"no noise source {source}")
    floor = floor_params(params)
    floor.update({name: params[name] for name in SOURCES[source]})
    return floor


def noise_rms(sndr_db, peak=SIGNAL_PEAK_V):
    """Input-referred rms of the in-band noise and distortion, from the SNDR of a sine of this
    peak."""
    if not math.isfinite(sndr_db):
        raise MeasureError(f"SNDR {sndr_db} is not finite")
    return peak / math.sqrt(2) * 10 ** (-sndr_db / 20)


def increment(sndr_db, floor_db):
    """rms that a source adds in quadrature over the floor. A run that reads above the floor
    gives a negative increment, whose square counts against the sum."""
    difference = noise_rms(sndr_db) ** 2 - noise_rms(floor_db) ** 2
    return math.copysign(math.sqrt(abs(difference)), difference)


def budget(floor_db, source_db, full_db):
    """The floor, each source's increment over it, their quadrature sum and its miss against the
    full run, in V and dB."""
    missing = [source for source in SOURCES if source not in source_db]
    if missing:
        raise MeasureError(f"no run for {', '.join(missing)}")
    floor = noise_rms(floor_db)
    increments = {source: increment(source_db[source], floor_db) for source in SOURCES}
    power = floor ** 2 + sum(math.copysign(value ** 2, value) for value in increments.values())
    if power <= 0:
        raise MeasureError("the increments cancel the floor")
    total = math.sqrt(power)
    full = noise_rms(full_db)
    sum_db = 20 * math.log10(SIGNAL_PEAK_V / math.sqrt(2) / total)
    return {"floor_v": floor, **{f"{source}_v": value for source, value in increments.items()},
            "sum_v": total, "full_v": full, "sum_minus_full_v": total - full,
            "sum_sndr_db": sum_db, "sum_minus_full_db": sum_db - full_db}


def spread(values):
    """Largest minus smallest of two or more runs."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} runs, a spread needs two")
    return max(values) - min(values)


def figure_names(spread_seeds):
    """Every figure that the noise_budget bench prints, in its order."""
    return (["sndr_floor_db", *(f"sndr_{source}_db" for source in SOURCES), "sndr_full_db", "floor_uv",
             *(f"{source}_uv" for source in SOURCES), "sum_uv", "full_uv", "sum_minus_full_uv", "sum_sndr_db",
             "sum_minus_full_db", *(f"sndr_floor_seed{seed}_db" for seed in spread_seeds), "floor_spread_db",
             "floor_spread_uv"])


def read_budget(text, spread_seeds):
    """The figures of one noise_budget run from its printed lines. A missing or non-finite
    figure fails."""
    figures = parse_figures(text)
    names = figure_names(spread_seeds)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"{', '.join(bad)} not finite")
    return {name: figures[name] for name in names}
