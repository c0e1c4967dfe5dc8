"""Each block's shortest bench at the crossing corners, and the table of what they gave.

``python3 -m gelhold.crossings run`` simulates every bench of BENCHES at every corner of
crossings/crossings.toml (two at a time unless told, one core each) into build/crossings/, and
``python3 -m gelhold.crossings collect`` writes doc/crossings.rst from those runs.
"""

import datetime
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
OWN_CORNERS = Path("signoff/gelhold.limits.toml")
RUNS = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")
BENCHES = ("bootswitch", "clkgen", "ota_gain", "ota_loop", "ota_settle", "cmfb_settle", "stress")
WORKERS = 2
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[\w.=, -]+?): (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<text>.*)$")


def crossing_corners(config=CONFIG, own=OWN_CORNERS):
    """Corner names of the crossings file, less those of the sign-off corners."""
    crossings = tomllib.loads(Path(config).read_text())
    signoff_corners = {corner["name"] for corner in tomllib.loads(Path(own).read_text()).get("corner", [])}
    names = [corner["name"] for corner in crossings.get("corner", [])]
    if not names:
        raise ValueError(f"{config} names no corner")
    clash = signoff_corners.intersection(names)
    if clash:
        raise ValueError(f"{config} repeats sign-off corners: {', '.join(sorted(clash))}")
    return names


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                            text=True, check=True)
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def simulate(bench, corner, revision):
    folder = RUNS / f"{bench}.{corner}"
    start = datetime.datetime.now(datetime.timezone.utc)
    result = subprocess.run(["signoff", "sim", "-j", "1", str(CONFIG), bench, "--corner", corner,
                             "--out", str(folder / "signoff")], capture_output=True, text=True, check=False)
    record = {"bench": bench, "corner": corner, "commit": revision,
              "date": start.strftime("%Y-%m-%d %H:%M UTC"), "returncode": result.returncode,
              "stdout": result.stdout, "stderr": result.stderr[-4000:]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").write_text(json.dumps(record, indent=1))
    return f"{bench} {corner}: exit {result.returncode}"


def run(workers=WORKERS):
    corners = crossing_corners()
    revision = commit()
    jobs = [(bench, corner) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for line in pool.map(lambda job: simulate(*job, revision), jobs):
            print(line, flush=True)


def parse_output(text):
    """Figures and row verdicts from the output of one signoff sim.

    Returns a list of (where, {figure: value}) and a list of (row, status, text).
    A summary line whose figures can't be read raises ValueError.
    """
    figures, rows = [], []
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rows.append((row["row"], row["status"].strip(), row["text"].strip()))
            continue
        summary = summary_line(line)
        if summary:
            _, where, values = summary
            figures.append((where, values))
    return figures, rows


def summary_line(line):
    """(bench, where, {figure: text}) of a summary line 'BENCH WHERE: name=value, ...' of signoff sim.

    Returns None for any other line, and raises ValueError for a summary item with no value.
    """
    match = FIGURES.match(line.strip())
    if not match or "=" not in match["figures"]:
        return None
    values = {}
    for item in match["figures"].split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"unparsed figure {item!r} in {line!r}")
        values[name.strip()] = value.strip()
    return match["bench"], match["where"], values


def verdict(rows):
    """Met, missed or failed over the rows judged in one run, with the lines behind it."""
    if not rows:
        return "failed", ["no row was judged"]
    lines = [f"{name} {status}: {text}" for name, status, text in rows]
    statuses = [status for _, status, _ in rows]
    if all(status.startswith("met") for status in statuses):
        return "met", lines
    if all(status.startswith(("met", "missed")) for status in statuses):
        return "missed", lines
    return "failed", lines


def collect():
    corners = crossing_corners()
    entries = []
    for corner in corners:
        for bench in BENCHES:
            path = RUNS / f"{bench}.{corner}" / "run.json"
            if not path.exists():
                entries.append((bench, corner, "", "", "failed", "no run"))
                continue
            record = json.loads(path.read_text())
            figures, rows = parse_output(record["stdout"])
            result, lines = verdict(rows)
            if record["returncode"] not in (0, 1) or not figures:
                result = "failed"
                tail = (record["stdout"] + record["stderr"]).strip().splitlines()[-3:]
                lines = lines + tail
            shown = "; ".join(f"{where}: " + ", ".join(f"{name} {value}" for name, value in values.items())
                              for where, values in figures) or "none"
            entries.append((bench, corner, shown, "; ".join(lines), result,
                            f"{record['date']}, {record['commit']}"))
    DOCUMENT.write_text(document(entries))
    failed = sum(entry[4] != "met" for entry in entries)
    print(f"{DOCUMENT}: {len(entries)} runs, {failed} missed or failed")
    return 0


def document(entries):
    text = ["Crossings", "=========", "",
            "Each block's shortest bench was run once at the corners that the four sign-off corners pass",
            "by: slow and cold with typical passives, fast and hot at 1.08 V, fast and cold at 1.32 V, and",
            "the transistor corners crossed with the opposite passives (ss with bcs, ff with wcs at 85 C).",
            "The corners are in crossings/crossings.toml, which includes the sign-off configuration, so every",
            "bench and row is the same. A row with its own conditions keeps them (the stress row runs at",
            "1.32 V). ``make crossings`` reruns them all and rewrites this table; the verdicts are those",
            "that ``signoff sim`` printed for the rows of each bench.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 10 12 38 26 6 8", "",
            "   * - Bench", "     - Crossing", "     - Figures", "     - Rows", "     - Result", "     - Run"]
    for bench, corner, figures, rows, result, run_text in entries:
        text += [f"   * - {bench}", f"     - {corner}", f"     - {figures}", f"     - {rows or 'none'}",
                 f"     - {result}", f"     - {run_text or 'none'}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["run"]:
        run()
        return 0
    if len(argv) == 2 and argv[0] == "run" and argv[1].isdigit() and int(argv[1]) > 0:
        run(int(argv[1]))
        return 0
    if argv == ["collect"]:
        return collect()
    print("usage: python3 -m gelhold.crossings {run [WORKERS],collect}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
