"""Datasheet plots from a signoff run's folders.

Run as ``python3 -m gelhold.plots RUN_FOLDER OUT_FOLDER``, where RUN_FOLDER is the spec folder of
a run (for example build/signoff/gelhold/spec). Writes small PNG files that doc/datasheet.rst shows.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gelhold import benchpost, rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STAMP = "made by gelhold.plots from {}"


def corner_records(run, bench, raw_name, folder="{corner}"):
    """(corner, plot) for each corner's raw file of a bench; a missing file raises."""
    for corner in CORNERS:
        path = run / bench / folder.format(corner=corner) / raw_name
        if not path.exists():
            raise FileNotFoundError(path)
        yield corner, rawfile.read_raw(path)


def finish(figure, axis, title, bench, path):
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.text(0.99, 0.01, STAMP.format(f"the {bench} bench"), ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spectrum_plot(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, plot in corner_records(run, "sfdr", "sfdr.raw"):
        outputs, _, _ = benchpost.record_samples(plot, benchpost.LEAD_IN, 64)
        power = np.abs(np.fft.rfft(outputs)) ** 2
        decibels = 10 * np.log10(power / power.max() + 1e-30)
        axis.plot(np.arange(power.size), np.maximum(decibels, -160), marker=".", linewidth=0.8, label=corner)
    axis.set_xlabel("bin (10 MS/s, 64 points)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-160, 5)
    finish(figure, axis, "Held output spectrum, 0.8 Vppd at 4.53125 MHz", "sfdr", out / "spectrum.png")


def settle_plot(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, plot in corner_records(run, "settle", "settle_vcm.raw"):
        time = plot.scale_values()
        level = 0.5 * plot["v(clk)"].max()
        start = benchpost.falling_crossings(time, plot["v(clk)"], level)[-2]
        window = (time >= start) & (time <= start + 4 * benchpost.HOLD)
        difference = plot["v(outp)"] - plot["v(outn)"]
        final = np.interp(start + 4 * benchpost.HOLD - benchpost.GUARD, time, difference)
        error = np.abs(difference[window] - final)
        axis.semilogy((time[window] - start) * 1e9, np.maximum(error, 1e-7) * 1e3, linewidth=0.8, label=corner)
    axis.axvline((benchpost.HOLD - benchpost.GUARD) * 1e9, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(0.39, color="red", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time into the hold (ns)")
    axis.set_ylabel("|error| against the long hold (mV)")
    finish(figure, axis, "Settling of a +0.4 V differential step", "settle", out / "settle.png")


def noise_plot(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, plot in corner_records(run, "noise", "noise.raw", folder="{corner}_temp_85"):
        axis.loglog(plot.scale_values(), np.abs(plot["onoise_spectrum"]) * 1e9, linewidth=0.8, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    finish(figure, axis, "Hold-configuration differential output noise, 85 C", "noise", out / "noise.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gelhold.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    spectrum_plot(run, out)
    settle_plot(run, out)
    noise_plot(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
