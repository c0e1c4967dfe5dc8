"""The accuracy ladder of the sfdr record, and the other dynamic benches under tighter numerics.

Run as ``python3 -m gelhold.accuracy`` from the project root (make reltol, outside CI). A
64-point record's spurs above 100 dB are microvolts, and ngspice solves each node only to about
vntol (1 uV by default) whatever reltol is. So the sfdr record runs at each corner of CORNERS on
every rung of RUNGS, which tighten reltol and the tran step bound and add vntol on the upper rungs
(method gear throughout, from the configuration). A rung is converged when it and the next tighter
rung give the same SFDR within 1 dB and that SFDR lies at least 10 dB above the spectrum of their
difference (the two records subtracted sample by sample) outside DC and the tone's bin. The top
rung has nothing to compare with and is never converged.

The other dynamic benches of BENCHES run at tt on rungs 0 and 1 only, and a figure must move less
than 1 dB (figures in dB) or 10 % between them.

Each rung gets a configuration in build/accuracy/rungN/ with its [spice] options and with copies
of the benches' decks whose tran lines carry the rung's step bound. Each run keeps its folder,
build/accuracy/CORNER_rungN for the ladder and BENCH_tt_rungN for the others, with the output of
signoff sim in accuracy.log. WORKERS simulations run at once, the longest first. The tables go to
standard output in Markdown.
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gelhold import benchpost, checked_number, crossings, spectrum

CONFIG = Path("signoff/gelhold.toml")
FOLDER = Path("build/accuracy")
LADDER_BENCH = "sfdr"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BENCHES = ("function", "settle", "startup", "offset", "power")  # at tt, rungs 0 and 1
BENCH_CORNER = "tt"
WORKERS = 3  # simulations at once, one ngspice thread each
MINUTES = 600.0  # each bench's time limit in the rungs' configurations, for signoff's default of 30
SFDR_AGREEMENT_DB = 1.0  # a rung and the next give the same SFDR within this
FLOOR_MARGIN_DB = 10.0  # the SFDR lies at least this far above the difference's spectrum
PRINTED_ROUNDING_DB = 0.01  # signoff prints sfdr_db to two decimals


@dataclass(frozen=True)
class Rung:
    """Numerics of one rung. None keeps the configuration's reltol or the deck's step bound."""
    reltol: float | None = None
    step_bound: str | None = None  # a SPICE number, such as 0.05n
    vntol: float | None = None


RUNGS = (
    Rung(),
    Rung(reltol=1e-5, step_bound="0.1n"),
    Rung(reltol=1e-6, step_bound="0.05n"),
    Rung(reltol=1e-6, step_bound="0.05n", vntol=1e-8),
    Rung(reltol=1e-7, step_bound="0.02n", vntol=1e-9),
)


# CONFIGURATION AND DECK COPIES

def _spice_options(config_text):
    """The match of the options line of the configuration's [spice] table."""
    match = re.search(r'^\[spice\]\s*\n(?:(?!\[).*\n)*?(options\s*=\s*")([^"]*)(")', config_text, re.MULTILINE)
    if not match:
        raise ValueError("no options in the configuration's [spice] table")
    return match


def spice_options(config_text, reltol=None, vntol=None):
    """The configuration's text with reltol of its [spice] options replaced and vntol set, where given."""
    match = _spice_options(config_text)
    options = match.group(2)
    if reltol is not None:
        checked_number("reltol", reltol, minimum=0.0)
        options, count = re.subn(r"\breltol=\S+", f"reltol={reltol:g}", options)
        if count != 1:
            raise ValueError(f"the [spice] options set reltol {count} times, once expected: {match.group(2)!r}")
    if vntol is not None:
        checked_number("vntol", vntol, minimum=0.0)
        options, count = re.subn(r"\bvntol=\S+", f"vntol={vntol:g}", options)
        if count == 0:
            options = f"{options} vntol={vntol:g}"
    return config_text[:match.start(2)] + options + config_text[match.end(2):]


def option_value(config_text, name):
    """A setting of the configuration's [spice] options as text, or None when it is not set."""
    found = re.search(rf"\b{name}=(\S+)", _spice_options(config_text).group(2))
    return found.group(1) if found else None


TRAN_BOUND = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+0\s+)(\S+)", re.MULTILINE | re.IGNORECASE)


def step_bound(deck_text, bound):
    """The deck's text with the internal step bound of each tran line (tran STEP STOP 0 MAX) set to bound."""
    if not re.fullmatch(r"[0-9.]+(e[+-]?[0-9]+)?[munpf]?", str(bound), re.IGNORECASE):
        raise ValueError(f"step bound {bound!r} is not a SPICE number")
    changed, count = TRAN_BOUND.subn(lambda match: match.group(1) + bound, deck_text)
    if count == 0:
        raise ValueError("no tran line with a step bound (tran STEP STOP 0 MAX) in the deck")
    return changed


def deck_bounds(deck_text):
    """The step bounds of the deck's tran lines, as written."""
    return [match.group(2) for match in TRAN_BOUND.finditer(deck_text)]


def rung_config(config_text, rung, folder, benches):
    """The configuration of a rung, for the benches named; deck copies go to folder/benches.

    Each bench named gets the time limit MINUTES, and where the rung sets a step bound, a copy of
    its deck with that bound.
    """
    config_text = spice_options(config_text, rung.reltol, rung.vntol)
    for bench in benches:
        match = re.search(rf'^name = "{bench}"\ndeck = "([^"]+)"$', config_text, re.MULTILINE)
        if not match:
            raise ValueError(f"{bench}: no deck in the configuration")
        deck = match.group(1)
        if rung.step_bound is not None:
            copy = Path(folder) / "benches" / Path(deck).name
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(step_bound(Path(deck).read_text(), rung.step_bound))
            deck = str(copy)
        entry = f'name = "{bench}"\ndeck = "{deck}"\nminutes = {MINUTES:.1f}'
        config_text = config_text[:match.start()] + entry + config_text[match.end():]
    return config_text


def short_number(number):
    """A tolerance as written by hand, 1e-5 rather than 1e-05."""
    return re.sub(r"e([+-])0*(\d)", lambda match: "e" + match.group(1).replace("+", "") + match.group(2), f"{number:g}")


def settings(config_text, deck_text, rung):
    """The rung's numerics in words, such as 'reltol 1e-6, step 0.05 ns, vntol 1e-8'."""
    reltol = short_number(rung.reltol) if rung.reltol is not None else option_value(config_text, "reltol")
    bounds = sorted(set(deck_bounds(deck_text))) if rung.step_bound is None else [rung.step_bound]
    steps = ", ".join(re.sub(r"n$", " ns", bound) for bound in bounds)
    words = [f"reltol {reltol}", f"step {steps}"]
    vntol = short_number(rung.vntol) if rung.vntol is not None else option_value(config_text, "vntol")
    if vntol is not None:
        words.append(f"vntol {vntol}")
    return ", ".join(words)


# THE RULE

def converged(sfdr_db, tighter_sfdr_db, floor_dbc):
    """True when two rungs give the same SFDR within SFDR_AGREEMENT_DB and both SFDRs lie at least
    FLOOR_MARGIN_DB above the difference's largest bin, floor_dbc (-inf for equal records)."""
    first = checked_number("SFDR", sfdr_db)
    second = checked_number("tighter SFDR", tighter_sfdr_db)
    if floor_dbc is None or isinstance(floor_dbc, bool) or not isinstance(floor_dbc, (int, float, np.floating)) \
            or math.isnan(floor_dbc) or floor_dbc == math.inf:
        raise ValueError(f"difference floor must be a number of dBc or -inf, got {floor_dbc!r}")
    worst_spur_dbc = -max(first, second)
    return abs(first - second) <= SFDR_AGREEMENT_DB and worst_spur_dbc - floor_dbc >= FLOOR_MARGIN_DB


@dataclass
class Step:
    """One rung of one corner: its record's spectrum and samples, or the reason it has none."""
    analysis: spectrum.Spectrum | None = None
    samples: np.ndarray | None = None
    minutes: float | None = None
    error: str | None = None


def judge(steps):
    """(difference floor in dBc or None, converged) of each rung against the next tighter one."""
    verdicts = []
    for index, step in enumerate(steps):
        tighter = steps[index + 1] if index + 1 < len(steps) else None
        if tighter is None or step.analysis is None or tighter.analysis is None:
            verdicts.append((None, False))
            continue
        floor = spectrum.difference_floor_dbc(step.samples, tighter.samples, step.analysis.tone_bin,
                                              step.analysis.length)
        verdicts.append((floor, converged(step.analysis.sfdr_db, tighter.analysis.sfdr_db, floor)))
    return verdicts


def first_converged(verdicts):
    """Index of the first converged rung, or None."""
    return next((index for index, (_, flag) in enumerate(verdicts) if flag), None)


# FIGURES OF THE OTHER BENCHES

def figures(output, bench):
    """Figures of the first summary line 'BENCH CORNER: name=value, ...' of signoff sim."""
    for line in output.splitlines():
        summary = crossings.summary_line(line)
        if summary and summary[0] == bench:
            values = {}
            for name, value in summary[2].items():
                try:
                    values[name] = float(value)
                except ValueError:
                    raise ValueError(f"{bench}: unparsed figure {name}={value!r}") from None
            return values
    raise ValueError(f"{bench}: no figures in the output of signoff sim")


def moved(name, normal, tight):
    """True when a figure moved by 1 dB or more (dB figures) or by 10 % or more (others)."""
    if name.endswith("_db"):
        return abs(normal - tight) >= 1.0
    scale = max(abs(normal), abs(tight))
    return scale > 0 and abs(normal - tight) >= 0.1 * scale


# RUNS

def simulate(config, bench, corner, out):
    """Figures of one signoff sim run into out, and its wall time in minutes. Raises when it printed none."""
    start = time.monotonic()
    result = subprocess.run(["signoff", "sim", "-j", "1", str(config), bench, "--corner", corner, "--samples", "0",
                             "--out", str(out)], capture_output=True, text=True, check=False)
    minutes = (time.monotonic() - start) / 60
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "accuracy.log").write_text(f"exit {result.returncode}, {minutes:.2f} min\n"
                                            f"{result.stdout}\n--- stderr\n{result.stderr}")
    print(f"{out}: exit {result.returncode}, {minutes:.1f} min", file=sys.stderr, flush=True)
    return figures(result.stdout, bench), minutes


def ladder_step(config, corner, out):
    """The sfdr record of one rung at one corner, read back from its sfdr.raw."""
    try:
        printed, minutes = simulate(config, LADDER_BENCH, corner, out)
        samples, _, _ = benchpost.sfdr_samples(Path(out) / "spec" / LADDER_BENCH / corner)
        result = spectrum.analyse(samples)
        if abs(result.sfdr_db - printed["sfdr_db"]) > PRINTED_ROUNDING_DB:
            raise ValueError(f"sfdr.raw gives {result.sfdr_db:.3f} dB, signoff printed {printed['sfdr_db']}")
        return Step(result, samples, minutes)
    except (OSError, ValueError, KeyError) as error:
        return Step(error=str(error))


def bench_step(config, bench, out):
    try:
        return simulate(config, bench, BENCH_CORNER, out)
    except (OSError, ValueError) as error:
        return str(error), None


def machine():
    try:
        text = subprocess.run(["lscpu"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown machine"
    fields = dict(line.split(":", 1) for line in text.splitlines() if ":" in line)
    model = fields.get("Model name", "unknown processor").strip()
    return f"{model}, {fields.get('CPU(s)', '?').strip()} CPUs"


# TABLES

def _number(value, digits=2):
    if value is None:
        return "-"
    return f"{value:.{digits}f}" if math.isfinite(value) else "-inf"


def ladder_table(corner, steps, verdicts, descriptions):
    lines = [f"### {corner}", "", "| rung | settings | SFDR dB | worst bin | difference floor dBc | converged | minutes |",
             "|---|---|---|---|---|---|---|"]
    for index, (step, (floor, flag), words) in enumerate(zip(steps, verdicts, descriptions)):
        if step.error is not None:
            lines.append(f"| {index} | {words} | run failed: {step.error} | - | - | no | - |")
            continue
        mark = "yes" if flag else ("top rung" if index == len(steps) - 1 else "no")
        lines.append(f"| {index} | {words} | {step.analysis.sfdr_db:.2f} | {step.analysis.worst_spur_bin} | "
                     f"{_number(floor)} | {mark} | {_number(step.minutes, 1)} |")
    first = first_converged(verdicts)
    lines += ["", f"first converged rung at {corner}: {'none' if first is None else first}", ""]
    return lines


def bench_table(results, descriptions):
    """Lines of the other benches' table and the number of moved figures (a failed run counts one)."""
    lines = [f"| bench | figure | rung 0: {descriptions[0]} | rung 1: {descriptions[1]} | moved |", "|---|---|---|---|---|"]
    failures = 0
    for bench, (normal, tight) in results.items():
        if isinstance(normal[0], str) or isinstance(tight[0], str):
            failures += 1
            reason = normal[0] if isinstance(normal[0], str) else tight[0]
            lines.append(f"| {bench} | run failed: {reason} | - | - | - |")
            continue
        for name in normal[0]:
            if name not in tight[0]:
                failures += 1
                lines.append(f"| {bench} | {name} | {normal[0][name]:.6g} | missing | yes |")
                continue
            flag = moved(name, normal[0][name], tight[0][name])
            failures += flag
            lines.append(f"| {bench} | {name} | {normal[0][name]:.6g} | {tight[0][name]:.6g} | {'yes' if flag else 'no'} |")
    minutes = [minutes for pair in results.values() for _, minutes in pair if minutes is not None]
    lines += ["", f"bench runs: {len(minutes)} of {2 * len(results)}, {sum(minutes):.1f} min in all", ""]
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelhold.accuracy", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS), help="ladder corners, with commas between them")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once")
    parser.add_argument("--ladder-only", action="store_true", help="leave out the other benches at tt")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    benches = () if args.ladder_only else BENCHES

    config_text = CONFIG.read_text()
    configs, descriptions = [], []
    for index, rung in enumerate(RUNGS):
        folder = FOLDER / f"rung{index}"
        folder.mkdir(parents=True, exist_ok=True)
        config = folder / CONFIG.name
        config.write_text(rung_config(config_text, rung, folder, (LADDER_BENCH, *benches) if index < 2 else (LADDER_BENCH,)))
        configs.append(config)
        deck = re.search(rf'^name = "{LADDER_BENCH}"\ndeck = "([^"]+)"$', config_text, re.MULTILINE).group(1)
        descriptions.append(settings(config_text, Path(deck).read_text(), rung))

    started = datetime.datetime.now(datetime.timezone.utc)
    revision = crossings.commit()
    # the longest first: the top rungs, then down the ladder, then the other benches
    ladder_jobs = [(index, corner) for index in reversed(range(len(RUNGS))) for corner in corners]
    bench_jobs = [(index, bench) for index in (1, 0) for bench in benches]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        ladder_futures = {job: pool.submit(ladder_step, configs[job[0]], job[1], FOLDER / f"{job[1]}_rung{job[0]}")
                          for job in ladder_jobs}
        bench_futures = {job: pool.submit(bench_step, configs[job[0]], job[1],
                                          FOLDER / f"{job[1]}_{BENCH_CORNER}_rung{job[0]}") for job in bench_jobs}
        steps = {corner: [ladder_futures[(index, corner)].result() for index in range(len(RUNGS))] for corner in corners}
        bench_results = {bench: (bench_futures[(0, bench)].result(), bench_futures[(1, bench)].result())
                         for bench in benches}
    finished = datetime.datetime.now(datetime.timezone.utc)

    print(f"Accuracy ladder of the {LADDER_BENCH} record, {started:%Y-%m-%d} from {started:%H:%M} to "
          f"{finished:%H:%M} UTC, commit {revision}, {args.workers} simulations at once, {machine()}.")
    print(f"A rung is converged when it and the next give the same SFDR within {SFDR_AGREEMENT_DB:g} dB and both "
          f"lie at least {FLOOR_MARGIN_DB:g} dB above the largest bin of their difference outside DC and the tone.")
    print()
    failed = 0
    summary = []
    for corner in corners:
        verdicts = judge(steps[corner])
        failed += any(step.error is not None for step in steps[corner])
        first = first_converged(verdicts)
        failed += first is None
        summary.append(f"{corner} {'none' if first is None else first}")
        print("\n".join(ladder_table(corner, steps[corner], verdicts, descriptions)))
    print(f"first converged rung: {', '.join(summary)}")
    print()
    if benches:
        lines, moved_count = bench_table(bench_results, descriptions)
        print(f"### other dynamic benches at {BENCH_CORNER}, rungs 0 and 1")
        print()
        print("\n".join(lines))
        failed += moved_count
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
