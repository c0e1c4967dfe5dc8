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
