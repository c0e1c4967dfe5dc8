"""The model bench: block-bench parameters, the transistor sfdr record and the model at one corner.

Run by signoff as a command bench, in the project root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set. Every block deck and the sfdr deck run here
again, through the header and netlist of this corner, because benches share no results. Any
failed simulation, missing line or model error raises, so the command exits non-zero.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gelhold import accuracy, benchpost, model, rawfile, spectrum

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ("bootswitch", "xreset", "clkgen", "ota_gain", "ota_settle", "noise")
RECORD_DECK = "sfdr"
DRAWN_INSTANCE = "xsamp"
DRAWN_CELL = "gelhold_sampler"

# RECORD AND TIMING
SAMPLE_RATE = 1e7
AMPLITUDE = 0.4  # differential peak
# The input switch conducts from PH1 rising to PH1E falling, about 48 ns of the 50 ns half period.
# The hold runs from the clkgen bench's hold start to the reading 0.5 ns before the clock rises.
TRACK_TIME = 48e-9
TRACK_STEPS = 256
SOURCE_RESISTANCE = 50.0  # each input's source in the sfdr bench
RESET_SAMPLES = 16
LONG_RECORD_SEED = 4096  # seed of the 4096-point run's noise draws
GAIN_POINTS = 21
RON_POINTS = 7

# Outside CI, make modelcheck names more tone bins here; each gets its own transistor record.
# A bin above half the record is undersampled. Bins stop below 5/2 of the record, the highest
# frequency at which the model's track step was checked.
CHECK_BINS_VARIABLE = "GELHOLD_CHECK_BINS"
HIGHEST_CHECK_BIN = 5 * spectrum.RECORD_LENGTH // 2 - 1

# Outside CI, make frozencheck also runs the frozen-input record. Each of its tracks sees the sine's
# value at its own sampling instant as a level, stepped in the middle of the hold before, which
# separates what the hold does from what the moving input adds.
FROZEN_CHECK_VARIABLE = "GELHOLD_FROZEN_CHECK"
FROZEN_DECK = "sfdr_frozen"
INPUT_SOURCES = re.compile(r"^VIN[PN]\s.*$\n?", re.MULTILINE | re.IGNORECASE)
HOLD_MIDDLE = 25e-9  # from a sampling instant to the middle of the hold after it
FROZEN_EDGE = 0.2e-9
TONE = re.compile(r"ffreq=\{(\d+)/\(64\*tclk\)\}")

# CONVERGED NUMERICS
# The transistor records run at rung 2 of the accuracy ladder, the first rung at which the sfdr
# record converged at every corner (doc/accuracy.rst), because the model is compared with spurs of
# a few microvolts.
RECORD_RUNG = accuracy.RUNGS[2]

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
INNER_NAME = re.compile(rf"\b{DRAWN_INSTANCE}\.([A-Za-z0-9_.]+)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


# DECKS

def inline(path, root=ROOT, depth=0):
    """Deck lines with every project include written in place, so names inside them can be mapped."""
    if depth > 8:
        raise ValueError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            target = root / match.group(1)
            if not target.is_file():
                raise FileNotFoundError(f"{path}: included file {match.group(1)} not found")
            lines.extend(inline(target, root, depth + 1))
        else:
            lines.append(line)
    return lines


def subcircuit_body(netlist, name):
    """Lines of subcircuit name in netlist text, from its .subckt line to the line before .ends."""
    body = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = [line]
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise ValueError(f"subcircuit {name} not found in the netlist")


def extracted_nodes(netlist):
    """Node names of the drawn cell when the netlist holds its extraction, else None.

    The schematic of the drawn cell places its sub-blocks as instances; the extraction is flat.
    """
    body = subcircuit_body(netlist, DRAWN_CELL)
    if any(line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "gelhold_bootswitch"
           for line in body[1:] if line.split()):
        return None
    nodes = set()
    for line in body:
        nodes.update(word.lower() for word in line.split() if "=" not in word)
    return nodes


def map_inner_names(text, nodes):
    """Names below the drawn instance as the extraction writes them (xsamp.xbip.gate to xsamp.xbip_gate)."""
    if nodes is None:
        return text

    def mapped(match):
        local = match.group(1).replace(".", "_")
        if local.lower() not in nodes:
            raise ValueError(f"{match.group(0)} has no node {local} in the extracted {DRAWN_CELL}")
        return f"{DRAWN_INSTANCE}.{local}"

    return INNER_NAME.sub(mapped, text)


def converged(body, name):
    """Deck body with the converged rung's step bound on its one tran line, and its reltol."""
    count = len(accuracy.deck_bounds(body))
    if count != 1:
        raise ValueError(f"{name}: found {count} tran lines with a step bound, expected 1")
    reltol = accuracy.short_number(RECORD_RUNG.reltol)
    return f".option reltol={reltol}\n{accuracy.step_bound(body, RECORD_RUNG.step_bound)}"


def prepare(name, folder, header, netlist_path, nodes, tone_bin=None, record=False):
    """Write the bench deck name into folder, behind this corner's header and netlist.

    A tone_bin moves the deck's tone to that bin of the 64-point record, and a record runs at the
    converged numerics.
    """
    lines = inline(ROOT / "benches" / f"{name}.sp")
    body = map_inner_names("\n".join(lines[1:]), nodes)
    if tone_bin is not None:
        body, count = TONE.subn(f"ffreq={{{tone_bin}/(64*tclk)}}", body)
        if count != 1:
            raise ValueError(f"{name}: found {count} tone frequencies to move, expected 1")
    if record:
        body = converged(body, name)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist_path}\"\n{body}\n")
    return deck


def simulate(folder):
    """Run ngspice on folder/run.sp; the log is returned and a failed run raises."""
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise RuntimeError(f"{folder.name}: ngspice failed ({detail}); see {log}")
    return text


# PARAMETERS

def table_rows(text, pattern, count, what):
    """Numbers of a deck's table lines, one tuple a line, which must number count."""
    rows = [tuple(float(value) for value in match) for match in re.findall(pattern, text, re.MULTILINE)]
    if len(rows) != count:
        raise ValueError(f"{what}: found {len(rows)} table lines, expected {count}")
    return rows



def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def figure(values, name, bench):
    if name not in values:
        raise ValueError(f"{bench}: figure {name} not printed")
    return values[name]


def reset_terms(text):
    """Small-signal resistance (ohm) and cubic term (V/A^3) of the X reset switch.

    A least-squares fit of the xreset deck's X rise to R0 i + r3 i^3, with a quadrature term for
    the X node's lag, and a constant, a slope and a curvature over the record for the bias
    block's last drift.
    """
    rows = table_rows(text, r"^x at \S+ s: current (\S+) A, quadrature (\S+) A, rise (\S+) V$", RESET_SAMPLES,
                      "xreset")
    current, quadrature, rise = (np.array(column) for column in zip(*rows))
    peak = float(np.max(np.hypot(current, quadrature)))
    if peak <= 0:
        raise ValueError("xreset: the deck drove no current")
    record = np.linspace(-1.0, 1.0, current.size)
    basis = np.column_stack([current / peak, quadrature / peak, (current / peak) ** 3, np.ones_like(current),
                             record, record**2])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, rise, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("xreset: the samples do not separate the linear and cubic terms")
    return coefficients[0] / peak, coefficients[2] / peak**3


def parameters(logs, noise_folder, vdd, kelvin):
    """Model parameters from the block runs' logs and noise folder, each with the bench it came from."""
    ron = table_rows(logs["bootswitch"], r"^ron at (\S+) V: (\S+)$", RON_POINTS, "bootswitch")
    gain = table_rows(logs["ota_gain"], r"^gain at (\S+) V: (\S+)$", GAIN_POINTS, "ota_gain")
    settle = figures(logs["ota_settle"])
    hold_start = figure(figures(logs["clkgen"]), "hold_start_ns", "clkgen") * 1e-9
    measured = benchpost.noise_terms(noise_folder, kelvin, report=False)
    reset_ohm, reset_cubic = reset_terms(logs["xreset"])
    values = {
        "sample_rate_hz": SAMPLE_RATE,
        "record_length": spectrum.RECORD_LENGTH,
        "tone_bin": spectrum.TONE_BIN,
        "amplitude_v": AMPLITUDE,
        "common_mode_v": vdd / 2,
        "track_time_s": TRACK_TIME,
        "track_steps": TRACK_STEPS,
        "cs_f": measured["cs"],
        "source_ohm": SOURCE_RESISTANCE,
        "reset_ohm": reset_ohm,
        "reset_cubic_v_per_a3": reset_cubic,
        "ron_level_v": [level for level, _ in ron],
        "ron_ohm": [value for _, value in ron],
        "beta": measured["beta"],
        "gain_level_v": [level for level, _ in gain],
        "gain": [value for _, value in gain],
        "slew_v_per_s": figure(settle, "slew_v_per_us", "ota_settle") * 1e6,
        "tau_s": figure(settle, "tau_ns", "ota_settle") * 1e-9,
        "hold_time_s": benchpost.HOLD - benchpost.GUARD - hold_start,
        "sampled_noise_vrms": measured["sampled"],
        "hold_noise_vrms": measured["hold"],
        "noise": 0,
        "frozen": 0,
        "seed": 1,
    }
    sources = {
        "cs_f": "noise", "beta": "noise", "sampled_noise_vrms": "noise", "hold_noise_vrms": "noise",
        "ron_level_v": "bootswitch", "ron_ohm": "bootswitch",
        "reset_ohm": "xreset", "reset_cubic_v_per_a3": "xreset",
        "gain_level_v": "ota_gain", "gain": "ota_gain",
        "slew_v_per_s": "ota_settle", "tau_s": "ota_settle", "hold_time_s": "clkgen",
    }
    return values, sources


# RUN

def run_blocks(folder, header, netlist_path, nodes):
    logs = {}
    for name in BLOCK_DECKS:
        run_folder = folder / name
        prepare(name, run_folder, header, netlist_path, nodes)
        logs[name] = simulate(run_folder)
    return logs


def run_record(folder, header, netlist_path, nodes, tone_bin=None):
    run_folder = folder / (RECORD_DECK if tone_bin is None else f"{RECORD_DECK}_bin{tone_bin}")
    prepare(RECORD_DECK, run_folder, header, netlist_path, nodes, tone_bin, record=True)
    simulate(run_folder)
    result, _, _ = benchpost.sfdr_record(run_folder, spectrum.TONE_BIN if tone_bin is None else tone_bin)
    return result


def frozen_sources(instants, common_mode, amplitude, frequency):
    """VINP and VINN lines that hold the sine's value at each sampling instant (s) as a level.

    amplitude is the differential peak. Each level starts in the middle of the hold before its
    sampling instant, with a FROZEN_EDGE step, and the first one from time zero.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 2 * HOLD_MIDDLE):
        raise ValueError("the sampling instants must number at least two and lie a clock period apart")
    levels = 0.5 * amplitude * np.sin(2 * np.pi * frequency * instants)
    points = [(0.0, levels[0])]
    for index in range(1, levels.size):
        edge = instants[index - 1] + HOLD_MIDDLE
        points += [(edge - FROZEN_EDGE / 2, levels[index - 1]), (edge + FROZEN_EDGE / 2, levels[index])]
    lines = []
    for name, node, sign in (("VINP", "vinp", 1.0), ("VINN", "vinn", -1.0)):
        text = " ".join(f"{time:.9e} {common_mode + sign * level:.12f}" for time, level in points)
        lines.append(f"{name} {node} 0 PWL({text})")
    return "\n".join(lines)


def freeze(deck_text, sources):
    """The deck's text with its two input sources replaced by sources."""
    found = INPUT_SOURCES.findall(deck_text)
    if len(found) != 2:
        raise ValueError(f"found {len(found)} input sources to freeze, expected VINP and VINN")
    first = INPUT_SOURCES.search(deck_text)
    return deck_text[:first.start()] + sources + "\n" + INPUT_SOURCES.sub("", deck_text[first.start():], count=2)


def run_frozen(folder, header, netlist_path, nodes, sine_folder, vdd):
    """The frozen-input copy of the sfdr record, at the sine record's own sampling instants."""
    run_folder = folder / FROZEN_DECK
    deck = prepare(RECORD_DECK, run_folder, header, netlist_path, nodes, record=True)
    frequency = spectrum.TONE_BIN / (spectrum.RECORD_LENGTH / SAMPLE_RATE)
    instants = benchpost.sampling_edges(rawfile.read_raw(Path(sine_folder) / "sfdr.raw"))
    deck.write_text(freeze(deck.read_text(), frozen_sources(instants, vdd / 2, AMPLITUDE, frequency)))
    simulate(run_folder)
    result, _, _ = benchpost.sfdr_record(run_folder)
    return result


def switch(text, name):
    """True for "1", False for "0"; anything else is refused."""
    if text.strip() not in ("0", "1"):
        raise ValueError(f"{name} must be 0 or 1, got {text!r}")
    return text.strip() == "1"


def check_bins(text):
    """Tone bins named for the model check, each odd and from 1 to HIGHEST_CHECK_BIN."""
    bins = []
    for word in text.split():
        tone_bin = int(word)
        if tone_bin % 2 == 0 or not 0 < tone_bin <= HIGHEST_CHECK_BIN:
            raise ValueError(f"check bin {tone_bin} must be odd and lie between 1 and {HIGHEST_CHECK_BIN}")
        bins.append(tone_bin)
    return bins


def main():
    folder = benchpost.run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    nodes = extracted_nodes(netlist_path.read_text())
    binary = model.BINARY
    if not binary.is_file():
        raise FileNotFoundError(f"model binary {binary} is missing, run make model first")

    bins = check_bins(os.environ.get(CHECK_BINS_VARIABLE, ""))
    frozen_check = switch(os.environ.get(FROZEN_CHECK_VARIABLE, "0"), FROZEN_CHECK_VARIABLE)

    # TRANSISTORS
    # the records and the block runs go side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2 + len(bins)) as pool:
        record = pool.submit(run_record, folder, header, netlist_path, nodes)
        blocks = pool.submit(run_blocks, folder, header, netlist_path, nodes)
        checks = {tone_bin: pool.submit(run_record, folder, header, netlist_path, nodes, tone_bin)
                  for tone_bin in bins}
        transistors = record.result()
        logs = blocks.result()
        checked = {tone_bin: future.result() for tone_bin, future in checks.items()}
    if frozen_check:
        frozen_transistors = run_frozen(folder, header, netlist_path, nodes, folder / RECORD_DECK, vdd)

    # MODEL
    values, sources = parameters(logs, folder / "noise", vdd, kelvin)
    model.write_parameters(values, folder / "model_parameters.txt")
    short = model.figures(model.run(values, binary=binary), values)
    long_values = dict(values, record_length=spectrum.LONG_RECORD_LENGTH, noise=1, seed=LONG_RECORD_SEED,
                       tone_bin=model.coherent_bin(values["tone_bin"], values["record_length"],
                                                   spectrum.LONG_RECORD_LENGTH))
    model.write_parameters(long_values, folder / "model_parameters_long.txt")
    long = model.figures(model.run(long_values, binary=binary), long_values)
    undersampled_values = dict(values, tone_bin=spectrum.IF_TONE_BIN)
    undersampled = model.figures(model.run(undersampled_values, binary=binary), undersampled_values)

    for name, source in sources.items():
        value = values[name]
        shown = " ".join(f"{item:.6g}" for item in value) if isinstance(value, list) else f"{value:.6g}"
        print(f"parameter {name}: {shown} (from the {source} bench)")
    benchpost.emit("sfdr_transistor_db", transistors.sfdr_db)
    benchpost.emit("sfdr_model_db", short.sfdr_db)
    benchpost.emit("sfdr_gap_db", abs(short.sfdr_db - transistors.sfdr_db))
    benchpost.emit("snr_db", long.snr_db)
    benchpost.emit("sfdr_if_db_model", undersampled.sfdr_db)
    benchpost.emit("slew_v_per_us", values["slew_v_per_s"] * 1e-6)
    benchpost.emit("tau_ns", values["tau_s"] * 1e9)
    benchpost.emit("cs_pf", values["cs_f"] * 1e12)
    benchpost.emit("reset_ohm", values["reset_ohm"])
    benchpost.emit("sampled_uvrms", values["sampled_noise_vrms"] * 1e6)
    benchpost.emit("hold_uvrms", values["hold_noise_vrms"] * 1e6)

    # MODEL CHECK
    for tone_bin, result in checked.items():
        moved = dict(values, tone_bin=tone_bin)
        modelled = model.figures(model.run(moved, binary=binary), moved)
        benchpost.emit(f"sfdr_transistor_db_bin{tone_bin}", result.sfdr_db)
        benchpost.emit(f"sfdr_model_db_bin{tone_bin}", modelled.sfdr_db)
        benchpost.emit(f"sfdr_gap_db_bin{tone_bin}", abs(modelled.sfdr_db - result.sfdr_db))
    if frozen_check:
        held_levels = dict(values, frozen=1)
        modelled = model.figures(model.run(held_levels, binary=binary), held_levels)
        benchpost.emit("sfdr_transistor_db_frozen", frozen_transistors.sfdr_db)
        benchpost.emit("sfdr_model_db_frozen", modelled.sfdr_db)
        benchpost.emit("sfdr_gap_db_frozen", abs(modelled.sfdr_db - frozen_transistors.sfdr_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
