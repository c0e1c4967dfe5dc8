"""Datasheet plots from a signoff run's folders.

Run as ``python3 -m gelhold.plots RUN_FOLDER OUT_FOLDER [RUN_NAME]``, where RUN_FOLDER is the spec
folder of a run (for example build/signoff/gelhold/spec) and RUN_NAME names that run in each plot.
Writes small PNG files that doc/datasheet.rst shows.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gelhold import benchpost, model, modelbench, rawfile, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STAMP = "made by gelhold.plots from {}{}"


def corner_records(run, bench, raw_name, folder="{corner}"):
    """(corner, plot) for each corner's raw file of a bench; a missing file raises."""
    for corner in CORNERS:
        path = run / bench / folder.format(corner=corner) / raw_name
        if not path.exists():
            raise FileNotFoundError(path)
        yield corner, rawfile.read_raw(path)


def finish(figure, axis, title, bench, path, label="", legend="best"):
    """Title, legend and stamp, then save. bench names one bench, or a tuple of several."""
    if isinstance(bench, str):
        source = f"the {bench} bench"
    else:
        source = f"the {', '.join(bench[:-1])} and {bench[-1]} benches"
    axis.set_title(title)
    axis.legend(fontsize=8, loc=legend)
    axis.grid(alpha=0.3, which="both")
    figure.text(0.99, 0.01, STAMP.format(source, f", {label}" if label else ""), ha="right",
                fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spectrum_plot(run, out, label=""):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, plot in corner_records(run, "sfdr", "sfdr.raw"):
        outputs, _, _ = benchpost.record_samples(plot, benchpost.SFDR_LEAD_IN, 64)
        power = np.abs(np.fft.rfft(outputs)) ** 2
        decibels = 10 * np.log10(power / power.max() + 1e-30)
        axis.plot(np.arange(power.size), np.maximum(decibels, -160), marker=".", linewidth=0.8, label=corner)
    axis.set_xlabel("bin (10 MS/s, 64 points)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-160, 5)
    finish(figure, axis, "Held output spectrum, 0.8 Vppd at 4.53125 MHz", "sfdr", out / "spectrum.png", label)


def settle_plot(run, out, label=""):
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
    finish(figure, axis, "Settling of a +0.4 V differential step", "settle", out / "settle.png", label)


def noise_plot(run, out, label=""):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, plot in corner_records(run, "noise", "noise.raw", folder="{corner}_temp_85"):
        axis.loglog(plot.scale_values(), np.abs(plot["onoise_spectrum"]) * 1e9, linewidth=0.8, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    finish(figure, axis, "Hold-configuration differential output noise, 85 C", "noise", out / "noise.png", label)


def transistor_sfdr(run, bench, corner):
    """SFDR in dB that a record bench printed at corner; a missing run or figure raises."""
    path = run / bench / corner / "post.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the run holds no {bench} record at {corner}")
    return modelbench.figure(modelbench.figures(path.read_text()), "sfdr_db", bench)


def model_sweep_plot(run, out, label=""):
    """SFDR of the model against input frequency up to 5/2 of fs, from each corner's measured parameters.

    The transistors' points come from the sfdr bench (29/64 of fs) and the sfdr_if bench (137/64).
    """
    points = {corner: [(spectrum.TONE_BIN, transistor_sfdr(run, "sfdr", corner)),
                       (spectrum.IF_TONE_BIN, transistor_sfdr(run, "sfdr_if", corner))] for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = [k for k in range(1, modelbench.HIGHEST_CHECK_BIN + 1) if k % 2]
    for corner in CORNERS:
        values = model.read_parameters(run / "model" / corner / "model_parameters.txt")
        megahertz = values["sample_rate_hz"] / values["record_length"] / 1e6
        sfdrs = []
        for tone_bin in bins:
            swept = dict(values, tone_bin=tone_bin)
            sfdrs.append(model.figures(model.run(swept), swept).sfdr_db)
        line, = axis.plot([k * megahertz for k in bins], sfdrs, linewidth=0.8, label=corner)
        axis.plot([k * megahertz for k, _ in points[corner]], [sfdr for _, sfdr in points[corner]], marker="x",
                  color=line.get_color(), linestyle="none")

    # Nyquist zones
    for zone in range(1, 5):
        axis.axvline(zone * values["sample_rate_hz"] / 2e6, color="grey", linewidth=0.5)
    axis.axhline(66, color="red", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input frequency (MHz), 10 MS/s, 64 points")
    axis.set_ylabel("SFDR (dB)")
    finish(figure, axis, "SFDR of the model (lines) and the transistors (x)", ("model", "sfdr", "sfdr_if"),
           out / "model_sfdr.png", label, legend="lower left")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m gelhold.plots RUN_FOLDER OUT_FOLDER [RUN_NAME]", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    label = argv[2] if len(argv) == 3 else ""
    out.mkdir(parents=True, exist_ok=True)
    spectrum_plot(run, out, label)
    settle_plot(run, out, label)
    noise_plot(run, out, label)
    model_sweep_plot(run, out, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
