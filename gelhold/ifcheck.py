"""The IF record against its frozen-input copy, decomposed by harmonic, with the track's probes.

Run as ``python3 -m gelhold.ifcheck SINE_RUN OUT`` on a signoff run folder of the sfdr_if bench
(run.sp, cells.spice and sfdr_if.raw, with the run's spice/.spiceinit three levels up). OUT receives two ngspice runs of that deck with more nodes
saved: the sine record again and its frozen-input copy, in which each track sees the sine's value
at its own sampling instant as a level. Outside CI.
"""

import argparse
import cmath
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gelhold import benchpost, checked_array, held, modelbench, rawfile, spectrum

ORDERS = (1, 2, 3, 4, 5)
SAMPLE_RATE = 1e7
RAW = "sfdr_if.raw"
SAVE_LINE = re.compile(r"^save v\(outp\).*$", re.MULTILINE)
VDD = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)

# probes inside the drawn sampler, by schematic name
PROBES = ("xsamp.ap", "xsamp.an", "xsamp.xbip.gate", "xsamp.xbin.gate", "vx", "ph1")


# HARMONICS

def fundamental(samples, tone_bin, length=spectrum.RECORD_LENGTH):
    """Peak amplitude and phase (rad) of the tone, as samples = amplitude sin(2 pi tone_bin n / length + phase)."""
    samples = checked_array("record", samples, minimum_length=4)
    if samples.size != length:
        raise ValueError(f"record has {samples.size} samples, {length} expected")
    phasor = 1j * 2.0 / length * np.sum(samples * np.exp(-2j * np.pi * tone_bin * np.arange(length) / length))
    if abs(phasor) == 0.0:
        raise ValueError("record holds no tone")
    return abs(phasor), cmath.phase(phasor)


def harmonic_terms(samples, reference, tone_bin, orders=ORDERS, length=spectrum.RECORD_LENGTH):
    """In-phase and quadrature part of each harmonic of samples, as fractions of the reference's tone.

    Harmonic k is taken against k times the reference fundamental's angle. The in-phase part is
    positive where a term a v^k with a > 0 would put it, and the quadrature part is positive where
    that term leads by a quarter period of the harmonic. Order 1 is the tone itself.
    """
    samples = checked_array("record", samples, minimum_length=4)
    if samples.size != length:
        raise ValueError(f"record has {samples.size} samples, {length} expected")
    amplitude, phase = fundamental(reference, tone_bin, length)
    angle = 2 * np.pi * tone_bin * np.arange(length) / length + phase
    terms = {}
    for order in orders:
        position = (order * tone_bin) % length
        if position in (0, length // 2):
            raise ValueError(f"harmonic {order} of bin {tone_bin} falls on DC or Nyquist, where it has no phase")
        phasor = 2.0 / length * np.sum(samples * np.exp(-1j * order * angle)) / (-1j) ** order
        terms[order] = (phasor.real / amplitude, phasor.imag / amplitude)
    return terms


# DECKS

def probe_deck(text, nodes):
    """The run deck with the probes saved beside the record's own nodes."""
    names = " ".join(f"v({modelbench.map_inner_names(probe, nodes)})" for probe in PROBES)
    changed, count = SAVE_LINE.subn(lambda match: f"{match.group(0)} {names}", text)
    if count != 1:
        raise ValueError(f"found {count} save lines of the record, expected 1")
    return changed


def frozen_deck(text, instants, vdd):
    frequency = spectrum.IF_TONE_BIN / spectrum.RECORD_LENGTH * SAMPLE_RATE
    return modelbench.freeze(text, modelbench.frozen_sources(instants, vdd / 2, modelbench.AMPLITUDE, frequency))


def prepare(sine_run, out):
    sine_run, out = Path(sine_run), Path(out)
    text = (sine_run / "run.sp").read_text()
    found = VDD.findall(text)
    if not found:
        raise ValueError(f"{sine_run / 'run.sp'}: no vdd parameter")
    vdd = float(found[0])
    nodes = modelbench.extracted_nodes((sine_run / "cells.spice").read_text())
    # signoff's ngspice settings and the kit's compiled models, which ngspice reads from the run folder
    init = sine_run.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise FileNotFoundError(f"{init} not found: the run folder is not a signoff sim folder")
    probed = probe_deck(text, nodes)
    instants = benchpost.sampling_edges(rawfile.read_raw(sine_run / RAW))
    folders = {"sine": probed, "frozen": frozen_deck(probed, instants, vdd)}
    for name, deck in folders.items():
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(sine_run / "cells.spice", folder / "cells.spice")
        shutil.copy(init, folder / ".spiceinit")
        (folder / "run.sp").write_text(deck)
    return [out / name for name in folders], nodes


# TRACK
# Cs of one side at the slow corners' cap_wcs, 4 x 625 fF times 1.1, for the reset switch's current
SIDE_CS = 2.75e-12
TRACK_SETTLE = 10e-9  # from PH1 rising, past the flip's transient
GRID_STEP = 0.05e-9
LEVEL_BINS = (-0.03, -0.01, 0.01, 0.03, 0.05)  # X - VX, V
SMALLEST_CURRENT = 10e-6  # below it the ratio is noise
FEWEST_POINTS = 100  # a bin with fewer is left out


def track_windows(time, ph1, ph1e, level):
    """(start, end) in s of each track: TRACK_SETTLE after PH1 rises to the sampling instant."""
    rises = benchpost.rising_crossings(time, ph1, level)
    falls = benchpost.falling_crossings(time, ph1e, level)
    windows = []
    for rise in rises:
        later = falls[falls > rise + TRACK_SETTLE]
        if later.size:
            windows.append((rise + TRACK_SETTLE, later[0]))
    if not windows:
        raise ValueError("no track window in the record")
    return windows


def reset_resistance(time, a, x, vx, windows, cs=SIDE_CS, bins=LEVEL_BINS):
    """Median Ron in ohm of one side's reset switch in bins of X - VX, and the points in each.

    A bin with fewer than FEWEST_POINTS points reads NaN.

    The current is Cs d(A - X)/dt, which leaves X through the switch once the OTA's gate current
    is neglected. Only instants inside windows with at least SMALLEST_CURRENT count.
    """
    time = checked_array("time", time, minimum_length=4)
    grid = np.concatenate([np.arange(start, end, GRID_STEP) for start, end in windows])
    a_grid, x_grid, vx_grid = (np.interp(grid, time, checked_array(name, wave, minimum_length=4))
                               for name, wave in (("a", a), ("x", x), ("vx", vx)))
    current = cs * np.gradient(a_grid - x_grid, GRID_STEP)
    # np.gradient spans the joins between windows, so the points next to a join are left out
    inside = np.ones(grid.size, dtype=bool)
    joins = np.nonzero(np.diff(grid) > 1.5 * GRID_STEP)[0]
    inside[joins] = inside[np.minimum(joins + 1, grid.size - 1)] = False
    rise = x_grid - vx_grid
    used = inside & (np.abs(current) >= SMALLEST_CURRENT)
    results = []
    for low, high in zip(bins[:-1], bins[1:]):
        chosen = used & (rise > low) & (rise <= high)
        ohm = float(np.median(rise[chosen] / current[chosen])) if chosen.sum() >= FEWEST_POINTS else math.nan
        results.append((low, high, ohm, int(chosen.sum())))
    return results


def boost_droop(time, gate, source, windows):
    """Vgs of an input switch at each window's start and end (its sampling instant), in V."""
    vgs = checked_array("gate", gate, minimum_length=4) - checked_array("source", source, minimum_length=4)
    starts, ends = zip(*windows)
    return held.value_at(time, vgs, starts), held.value_at(time, vgs, ends)


# PROBES

def at_sampling(plot, names, nodes, first_cycle=benchpost.SFDR_LEAD_IN, count=spectrum.RECORD_LENGTH):
    """Differences of node pairs at each sampling instant, and the instants (s)."""
    time = plot.scale_values()
    instants = benchpost.sampling_edges(plot)
    instants = instants[instants > benchpost.FIRST_HOLD_START + (first_cycle - 0.5) * benchpost.PERIOD][:count]
    if instants.size != count:
        raise ValueError(f"found {instants.size} sampling instants, expected {count}")
    values = {}
    for label, (positive, negative) in names.items():
        wave = plot[f"v({modelbench.map_inner_names(positive, nodes)})"]
        if negative is not None:
            wave = wave - plot[f"v({modelbench.map_inner_names(negative, nodes)})"]
        values[label] = held.value_at(time, wave, instants)
    return values, instants


def print_terms(label, terms):
    for order, (in_phase, quadrature) in terms.items():
        print(f"{label} harmonic {order}: in phase {in_phase * 1e6:+.2f} ppm, quadrature {quadrature * 1e6:+.2f} ppm")


def track(name, plot, nodes, instants):
    """Reset switch Ron against X - VX, and the input switch's Vgs over the track, of one record."""
    time = plot.scale_values()
    wave = lambda node: plot[f"v({modelbench.map_inner_names(node, nodes)})"]
    level = 0.5 * plot["v(clk)"].max()
    windows = [window for window in track_windows(time, wave("ph1"), plot["v(ph1e)"], level)
               if window[1] >= instants[0] - benchpost.PERIOD / 2]
    for low, high, ohm, points in reset_resistance(time, wave("xsamp.ap"), plot["v(xp)"], wave("vx"), windows):
        if math.isnan(ohm):
            continue
        print(f"{name} reset ron with x-vx {low * 1e3:+.0f} to {high * 1e3:+.0f} mV: {ohm:.0f} ohm ({points} points)")
    early, late = boost_droop(time, wave("xsamp.xbip.gate"), plot["v(inp)"], windows)
    benchpost.emit(f"{name}_boost_droop_mv", float(np.mean(early - late)) * 1e3)
    slope = np.polyfit(held.value_at(time, plot["v(inp)"], [end for _, end in windows]) - level, late, 1)[0]
    benchpost.emit(f"{name}_boost_slope_mv_per_v", slope * 1e3)


def report(sine_folder, frozen_folder, nodes):
    records = {}
    for name, folder in (("sine", sine_folder), ("frozen", frozen_folder)):
        result, lowest, drift = benchpost.sfdr_record(folder, spectrum.IF_ALIAS_BIN, RAW)
        outputs, _, _ = benchpost.sfdr_samples(folder, RAW)
        records[name] = outputs
        benchpost.emit(f"sfdr_{name}_db", result.sfdr_db)
        benchpost.emit(f"spur_bin_{name}", result.worst_spur_bin)
    reference = records["sine"]
    tone = spectrum.IF_ALIAS_BIN
    print_terms("record", harmonic_terms(reference, reference, tone))
    print_terms("frozen", harmonic_terms(records["frozen"], reference, tone))
    print_terms("track", harmonic_terms(reference - records["frozen"], reference, tone))

    # SAMPLED NODES
    # The charge on Cs is fixed when the reset switch opens, so the sample is A - X at that instant.
    pairs = {"input": ("inp", "inn"), "a": ("xsamp.ap", "xsamp.an"), "x": ("xp", "xn"),
             "boost_p": ("xsamp.xbip.gate", "inp"), "boost_n": ("xsamp.xbin.gate", "inn"),
             "xp": ("xp", None), "xn": ("xn", None), "vx": ("vx", None)}
    for name, folder in (("sine", sine_folder), ("frozen", frozen_folder)):
        plot = rawfile.read_raw(folder / RAW)
        values, instants = at_sampling(plot, pairs, nodes)
        for label in ("input", "a", "x"):
            print_terms(f"{name} {label}", harmonic_terms(values[label], reference, tone))
        print_terms(f"{name} a-x", harmonic_terms(values["a"] - values["x"], reference, tone))
        x_common = 0.5 * (values["xp"] + values["xn"])
        benchpost.emit(f"{name}_x_diff_rms_mv", float(np.std(values["x"])) * 1e3)
        benchpost.emit(f"{name}_x_cm_minus_vx_mv", float(np.mean(x_common - values["vx"])) * 1e3)
        for side in ("boost_p", "boost_n"):
            benchpost.emit(f"{name}_{side}_mean_v", float(np.mean(values[side])))
            benchpost.emit(f"{name}_{side}_spread_mv", float(np.ptp(values[side])) * 1e3)
        track(name, plot, nodes, instants)
        nominal = instants - np.round((instants - instants[0]) / benchpost.PERIOD) * benchpost.PERIOD
        shift = nominal - np.mean(nominal)
        benchpost.emit(f"{name}_instant_spread_ps", float(np.ptp(shift)) * 1e12)
        amplitude, _ = fundamental(reference, tone)
        for order, (in_phase, quadrature) in harmonic_terms(shift, reference, tone, orders=(1, 2, 3)).items():
            print(f"{name} instant harmonic {order}: in phase {in_phase * amplitude * 1e12:+.3f} ps, "
                  f"quadrature {quadrature * amplitude * 1e12:+.3f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelhold.ifcheck", description=__doc__.splitlines()[0])
    parser.add_argument("sine_run", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    folders, nodes = prepare(arguments.sine_run, arguments.out)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        list(pool.map(modelbench.simulate, folders))
    report(*folders, nodes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
