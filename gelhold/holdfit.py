"""The hold's parameters fitted on the holdstep deck, and the model run on them against the records.

Run as ``python3 -m gelhold.holdfit MODEL_RUN HOLDSTEP_RUN SINE_RUN FROZEN_RUN [--track-term]``:
MODEL_RUN holds model_parameters.txt of the model bench at one corner, HOLDSTEP_RUN the holdstep
deck's holdstep.raw at that corner, and SINE_RUN and FROZEN_RUN the sfdr record and its frozen
copy (sfdr.raw) at the converged numerics.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from gelhold import benchpost, held, model, rawfile, spectrum

PERIOD = 100e-9
LEAD_IN = 8
HOLDS = 24
TRACK_TIME = 48e-9
SLOPE_STEP = 0.2e-9  # half the interval of the slope's central difference
LEVELS = (-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35)
STRIDE = 11  # the deck's order of its 24 holds: hold i is (i * STRIDE) mod 24 of level-major order


# DECK ORDER

def hold_order():
    """(level, motion) of each counted hold; motion 0 still, 1 rising, 2 falling."""
    holds = [(level, motion) for level in range(len(LEVELS)) for motion in range(3)]
    return [(LEVELS[holds[(index * STRIDE) % HOLDS][0]], holds[(index * STRIDE) % HOLDS][1]) for index in range(HOLDS)]


# STATES

def states(raw_path, first_cycle, count):
    """Per hold: sampling instant, held output, input, X difference, start state and slope at the track's start."""
    plot = rawfile.read_raw(raw_path)
    time = plot.scale_values()
    level = 0.5 * plot["v(clk)"].max()
    sampling = benchpost.falling_crossings(time, plot["v(ph1e)"], level)
    sampling = sampling[sampling > benchpost.FIRST_HOLD_START + (first_cycle - 0.5) * PERIOD][:count]
    if sampling.size != count:
        raise ValueError(f"{raw_path}: found {sampling.size} sampling edges, expected {count}")
    flips = benchpost.rising_crossings(time, plot["v(ph2)"], level)
    flips = flips[flips > sampling[0]][:count]
    if flips.size != count:
        raise ValueError(f"{raw_path}: found {flips.size} hold starts, expected {count}")
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(inp)"] - plot["v(inn)"]
    return {
        "held": held.held_values(time, output, PERIOD, benchpost.FIRST_HOLD_START + first_cycle * PERIOD,
                                 benchpost.GUARD, count=count),
        "input": np.interp(sampling, time, source),
        "x": np.interp(sampling, time, plot["v(xp)"] - plot["v(xn)"]),
        "start": np.interp(flips, time, output),
        "slope": slope(time, source, sampling - TRACK_TIME),
        "slope_now": slope(time, source, sampling),
    }


def slope(time, wave, instants):
    return (np.interp(instants + SLOPE_STEP, time, wave) - np.interp(instants - SLOPE_STEP, time, wave)) / (2 * SLOPE_STEP)


# EQUATIONS, AS IN model/gelhold.sv

def static_targets(parameters, sampled):
    levels = np.asarray(parameters["gain_level_v"])
    gains = np.asarray(parameters["gain"])
    grid = np.linspace(-0.7, 0.7, 28001)
    inverse = 1.0 / np.interp(grid, levels, gains)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))])
    integral -= np.interp(0.0, grid, integral)
    beta = parameters["beta"]
    targets = []
    for value in np.atleast_1d(sampled):
        residual = lambda v, value=value: v + np.interp(v, grid, integral) / beta - value
        targets.append(brentq(residual, value - 0.05, value + 0.05, xtol=1e-15))
    return np.array(targets)


def hold_error(step, slew, fast, slow, share, hold):
    magnitude = np.abs(step)
    linear = slew * fast
    settle = lambda time: (1 - share) * np.exp(-time / fast) + share * np.exp(-time / slow)
    slewing = np.maximum(magnitude - linear, 0.0) / slew
    large = np.where(slewing >= hold, np.sign(step) * (magnitude - slew * hold),
                     np.sign(step) * linear * settle(np.maximum(hold - slewing, 0.0)))
    return np.where(magnitude <= linear, step * settle(hold), large)


# FIT

def fit(parameters, deck, track_term, joint=False):
    order = hold_order()
    still = np.array([motion == 0 for _, motion in order])
    if joint:
        return fit_jointly(parameters, deck)
    basis = np.column_stack([deck["x"], deck["input"]])
    gains, *_ = np.linalg.lstsq(basis, deck["start"], rcond=None)
    start = basis @ gains
    targets = static_targets(parameters, deck["input"])
    hold = parameters["hold_time_s"]

    def residual(values):
        slew, fast, slow, share = values
        modelled = targets - hold_error(targets - start, slew * 1e6, fast * 1e-9, slow * 1e-9, share, hold)
        return (modelled - deck["held"])[still] * 1e6

    best = None
    for slew in (40, 80, 150):
        for fast in (1.5, 3.0):
            for slow in (4.0, 8.0):
                for share in (-0.3, 0.05, 0.3):
                    result = least_squares(residual, [slew, fast, slow, share],
                                           bounds=([10, 0.3, 0.5, -3], [2000, 20, 40, 3]))
                    if best is None or result.cost < best.cost:
                        best = result
    slew, fast, slow, share = best.x
    values = {"slew_v_per_s": slew * 1e6, "tau_fast_s": fast * 1e-9, "tau_slow_s": slow * 1e-9, "slow_share": share,
              "start_x_gain": gains[0], "start_level_gain": gains[1], "track_slope_term_s2_per_v2": 0.0}
    fitted_rms = math.sqrt(np.mean(best.fun ** 2))
    if track_term:
        modelled = targets - hold_error(targets - start, values["slew_v_per_s"], values["tau_fast_s"],
                                        values["tau_slow_s"], share, hold)
        moving = ~still
        # the track's lag, odd in the slope at the sampling instant, is fitted beside the term
        features = np.column_stack([targets * deck["slope"] ** 2, deck["slope_now"]])
        coefficient, *_ = np.linalg.lstsq(features[moving], (deck["held"] - modelled)[moving], rcond=None)
        values["track_slope_term_s2_per_v2"] = coefficient[0]
    return values, fitted_rms


def fit_jointly(parameters, deck):
    """Every parameter of the hold and the track term at once, on all 24 holds, with the track's lag."""
    basis = np.column_stack([deck["x"], deck["input"]])
    gains, *_ = np.linalg.lstsq(basis, deck["start"], rcond=None)
    start = basis @ gains
    targets = static_targets(parameters, deck["input"])
    hold = parameters["hold_time_s"]

    def residual(values):
        slew, fast, slow, share, term, lag = values
        modelled = (targets - hold_error(targets - start, slew * 1e6, fast * 1e-9, slow * 1e-9, share, hold)
                    + term * 1e-18 * targets * deck["slope"] ** 2 + lag * 1e-12 * deck["slope_now"])
        return (modelled - deck["held"]) * 1e6

    best = None
    for slew in (40, 80, 150):
        for fast in (1.5, 3.0):
            for slow in (4.0, 8.0):
                for share in (-0.3, 0.05, 0.3):
                    result = least_squares(residual, [slew, fast, slow, share, 0.0, 0.0],
                                           bounds=([10, 0.3, 0.5, -3, -1e3, -1e3], [2000, 20, 40, 3, 1e3, 1e3]))
                    if best is None or result.cost < best.cost:
                        best = result
    slew, fast, slow, share, term, _ = best.x
    values = {"slew_v_per_s": slew * 1e6, "tau_fast_s": fast * 1e-9, "tau_slow_s": slow * 1e-9, "slow_share": share,
              "start_x_gain": gains[0], "start_level_gain": gains[1], "track_slope_term_s2_per_v2": term * 1e-18}
    return values, math.sqrt(np.mean(best.fun ** 2))


# RUN

def bench_parameters(path):
    """The model bench's parameter file, written before the hold had two time constants."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            numbers = [float(word) for word in words[1:]]
            values[words[0]] = numbers if words[0] in ("ron_level_v", "ron_ohm", "gain_level_v", "gain") else numbers[0]
    for name in ("record_length", "tone_bin", "track_steps", "noise", "seed"):
        values[name] = int(values[name])
    values.pop("tau_s")
    values["frozen"] = 0
    return values


def record_sfdr(folder):
    result, _, _ = benchpost.sfdr_record(folder)
    return result.sfdr_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("model_run", type=Path)
    parser.add_argument("holdstep_run", type=Path)
    parser.add_argument("sine_run", type=Path)
    parser.add_argument("frozen_run", type=Path)
    parser.add_argument("--track-term", action="store_true")
    parser.add_argument("--joint", action="store_true", help="fit the hold and the track term on all holds at once")
    parser.add_argument("--binary", type=Path, default=model.BINARY)
    arguments = parser.parse_args(argv)

    parameters = bench_parameters(arguments.model_run / "model_parameters.txt")
    deck = states(arguments.holdstep_run / "holdstep.raw", LEAD_IN, HOLDS)
    fitted, fitted_rms = fit(parameters, deck, arguments.track_term, arguments.joint)
    parameters.update(fitted)
    for name, value in fitted.items():
        print(f"parameter {name}: {value:.6g} (from the holdstep deck)")
    benchpost.emit("fit_rms_uv", fitted_rms)
    for name, run, frozen in (("sine", arguments.sine_run, 0), ("frozen", arguments.frozen_run, 1)):
        values = dict(parameters, frozen=frozen)
        samples, _, start = model.run(values, binary=arguments.binary, include_sampled=True, include_start=True)
        modelled = model.figures(samples, values).sfdr_db
        record = states(run / "sfdr.raw", LEAD_IN, spectrum.RECORD_LENGTH)
        benchpost.emit(f"start_transistor_mv_{name}", float(np.std(record["start"])) * 1e3)
        benchpost.emit(f"start_model_mv_{name}", float(np.std(start)) * 1e3)
        transistors = record_sfdr(run)
        benchpost.emit(f"sfdr_transistor_db_{name}", transistors)
        benchpost.emit(f"sfdr_model_db_{name}", modelled)
        benchpost.emit(f"sfdr_gap_db_{name}", abs(modelled - transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
