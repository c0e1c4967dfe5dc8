"""Reruns each dynamic bench at tt with tighter numerics and reports how far its figures move.

Run as ``python3 -m gelhold.accuracy`` from the project root (make reltol). It writes a
configuration beside the project's own in build/accuracy/, with reltol ten times tighter and
with copies of the benches whose transient has no internal step limit of its own, so that the
0.1 ns output step bounds the internal step. It runs ``signoff sim`` on both and prints a
table. A figure must move less than 1 dB or 10 %.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gelhold import crossings

CONFIG = Path("signoff/gelhold.toml")
BENCHES = ("function", "sfdr", "settle", "startup", "offset", "power")
TIGHTER = 10.0
WORKERS = 4  # simulations at once, one ngspice thread each


def tightened(text):
    """The configuration's text with every reltol in its [spice] options divided by ten."""
    def divide(match):
        return f"reltol={float(match.group(1)) / TIGHTER:g}"

    changed, count = re.subn(r"reltol=([0-9.eE+-]+)", divide, text)
    if count == 0:
        raise ValueError("no reltol found in the configuration's [spice] options")
    return changed


def unlimited_step(deck_text):
    """The deck's text with the internal step limit of each tran line dropped (tran STEP STOP 0 MAX)."""
    changed, count = re.subn(r"^(tran\s+\S+\s+\S+)\s+0\s+\S+", r"\1", deck_text, flags=re.MULTILINE | re.IGNORECASE)
    return changed, count


def tight_benches(config_text, folder):
    """The configuration with each bench of BENCHES that limits its internal step pointed at a copy without it."""
    for bench in BENCHES:
        match = re.search(rf'name = "{bench}"\ndeck = "([^"]+)"', config_text)
        if not match:
            raise ValueError(f"{bench}: no deck in the configuration")
        deck = Path(match.group(1))
        text, count = unlimited_step(deck.read_text())
        if count:
            copy = folder / "benches" / deck.name
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(text)
            config_text = config_text.replace(match.group(0), f'name = "{bench}"\ndeck = "{copy}"')
    return config_text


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


def simulate(config, bench, out):
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--samples", "0",
                             "--out", str(out)], capture_output=True, text=True, check=False)
    return figures(result.stdout, bench)


def main():
    folder = Path("build/accuracy")
    folder.mkdir(parents=True, exist_ok=True)
    tight_config = folder / "gelhold.toml"
    tight_config.write_text(tight_benches(tightened(CONFIG.read_text()), folder))

    jobs = [(config, bench, folder / f"{bench}.{tag}") for bench in BENCHES
            for config, tag in ((CONFIG, "normal"), (tight_config, "tight"))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    print("| bench | figure | reltol 1e-4, step at most 0.5 ns | reltol 1e-5, step at most 0.1 ns | moved |")
    print("|---|---|---|---|---|")
    failures = 0
    for index, bench in enumerate(BENCHES):
        normal, tight = results[2 * index], results[2 * index + 1]
        for name in normal:
            if name not in tight:
                raise ValueError(f"{bench}: {name} missing from the tighter run")
            flag = moved(name, normal[name], tight[name])
            failures += flag
            print(f"| {bench} | {name} | {normal[name]:.6g} | {tight[name]:.6g} | {'yes' if flag else 'no'} |")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
