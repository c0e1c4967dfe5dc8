"""Figures of the whole-SHA testbenches, printed as ``name = value`` for signoff.

Run as ``python3 -m gelhold.benchpost BENCH`` after ngspice, in the project root,
with SIGNOFF_DIR naming the run folder. Every missing file, vector or crossing
raises, so a bench that did not run never prints a figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from gelhold import held, loopgain, noise, rawfile, spectrum, stress

PERIOD = 100e-9
HOLD = 50e-9
FIRST_HOLD_START = 50e-9
GUARD = 0.5e-9
LEAD_IN = 16  # cycles before the first counted hold of the function and power records
SETTLE_LEAD_IN = 16  # even, so that the first long hold starts with a step
SFDR_LEAD_IN = 16
FUNCTION_HOLDS = 16  # one period of the function deck's sine
SETTLE_DRIFT_HOLDS = 8  # normal holds after the lead-in, ahead of the settle deck's long holds
OFFSET_LEAD_IN = 14
OFFSET_HOLDS = 3  # the fewest that the common-mode drift takes
FUNCTION_ERROR = 8e-3  # the function row's limit, V
STARTUP_COMMON_MODE = 10e-3
STARTUP_CONFIRM = 4


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.6g}")


def falling_crossings(time, wave, level):
    """Instants in s where wave falls through level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, wave, level):
    return falling_crossings(time, -wave, -level)


def sampling_edges(plot):
    """Every falling edge of the early phase in a record, in s: the sampling instants."""
    return falling_crossings(plot.scale_values(), plot["v(ph1e)"], 0.5 * plot["v(clk)"].max())


def record_samples(plot, first_cycle, count):
    """Held differential outputs and the inputs at their sampling instants."""
    time = plot.scale_values()
    sampling = sampling_edges(plot)
    sampling = sampling[sampling > FIRST_HOLD_START + (first_cycle - 0.5) * PERIOD][:count]
    if sampling.size != count:
        raise ValueError(f"found {sampling.size} sampling edges of the early phase, expected {count}")
    outputs = held.held_values(time, plot["v(outp)"], PERIOD, FIRST_HOLD_START + first_cycle * PERIOD, GUARD,
                               output_negative=plot["v(outn)"], count=count)
    inputs = held.value_at(time, plot["v(inp)"] - plot["v(inn)"], sampling)
    drift = held.common_mode_drift(time, plot["v(outp)"], plot["v(outn)"], PERIOD,
                                   FIRST_HOLD_START + first_cycle * PERIOD, GUARD, count=count)
    return outputs, inputs, drift


def function():
    plot = rawfile.read_raw(run_folder() / "function.raw")
    outputs, inputs, drift = record_samples(plot, LEAD_IN, FUNCTION_HOLDS)
    emit("held_error_uv", np.max(np.abs(outputs - inputs)) * 1e6)
    emit("cm_drift_mv", drift * 1e3)


def common_mode_offset(time, output_positive, output_negative, reference, first_hold_start, count):
    """Magnitude in V of the mean held output common mode against the reference, over count holds."""
    common = held.held_common_mode(time, output_positive, output_negative, PERIOD, first_hold_start, GUARD,
                                   count=count)
    instants = held.hold_end_instants(time, PERIOD, first_hold_start, GUARD, count=count)
    levels = held.value_at(time, reference, instants)
    return float(abs(np.mean(common - levels)))


def offset():
    plot = rawfile.read_raw(run_folder() / "offset.raw")
    outputs, _, drift = record_samples(plot, OFFSET_LEAD_IN, OFFSET_HOLDS)
    common = common_mode_offset(plot.scale_values(), plot["v(outp)"], plot["v(outn)"], plot["v(vcm)"],
                                FIRST_HOLD_START + OFFSET_LEAD_IN * PERIOD, OFFSET_HOLDS)
    emit("offset_mv", float(np.mean(outputs)) * 1e3)
    emit("cm_offset_mv", common * 1e3)
    emit("cm_drift_mv", drift * 1e3)


def sfdr_samples(folder, raw="sfdr.raw"):
    """Held differential outputs in V of the sfdr record in folder, its lowest X level in V and its common-mode drift in V."""
    plot = rawfile.read_raw(Path(folder) / raw)
    outputs, _, drift = record_samples(plot, SFDR_LEAD_IN, spectrum.RECORD_LENGTH)
    time = plot.scale_values()
    window = time >= SFDR_LEAD_IN * PERIOD
    lowest = min(plot["v(xp)"][window].min(), plot["v(xn)"][window].min())
    return outputs, lowest, drift


def sfdr_record(folder, tone_bin=spectrum.TONE_BIN, raw="sfdr.raw"):
    """Spectrum of the sfdr record in folder, its lowest X level in V and its common-mode drift in V."""
    outputs, lowest, drift = sfdr_samples(folder, raw)
    return spectrum.analyse(outputs, tone_bin=tone_bin), lowest, drift


def print_record(result, lowest, drift):
    emit("sfdr_db", result.sfdr_db)
    emit("sndr_db", result.sndr_db)
    emit("spur_bin", result.worst_spur_bin)
    emit("x_min_mv", lowest * 1e3)
    emit("cm_drift_mv", drift * 1e3)


def sfdr():
    print_record(*sfdr_record(run_folder()))


def sfdr_if():
    print_record(*sfdr_record(run_folder(), spectrum.IF_ALIAS_BIN, "sfdr_if.raw"))


def long_hold_errors(time, clock, difference):
    """Normal-hold reading against the end of each hold longer than three normal ones, in V."""
    level = 0.5 * np.max(clock)
    starts = falling_crossings(time, clock, level)
    ends = rising_crossings(time, clock, level)
    errors = []
    for start in starts:
        later = ends[ends > start]
        end = later[0] if later.size else time[-1]
        if end - start > 3 * HOLD:
            normal, long = held.value_at(time, difference, [start + HOLD - GUARD, end - GUARD])
            errors.append(abs(normal - long))
    return np.array(errors)


def settle():
    worst = 0.0
    drifts = []
    for name in ("settle_vcm", "settle_vcm50", "settle_vcm_m50"):
        plot = rawfile.read_raw(run_folder() / f"{name}.raw")
        time = plot.scale_values()
        errors = long_hold_errors(time, plot["v(clk)"], plot["v(outp)"] - plot["v(outn)"])
        if errors.size != 2:
            raise ValueError(f"{name}: found {errors.size} long holds, expected 2")
        emit(f"{name}_uv", errors.max() * 1e6)
        worst = max(worst, errors.max())
        drifts.append(held.common_mode_drift(time, plot["v(outp)"], plot["v(outn)"], PERIOD,
                                             FIRST_HOLD_START + SETTLE_LEAD_IN * PERIOD, GUARD,
                                             count=SETTLE_DRIFT_HOLDS))
    emit("settle_error_uv", worst * 1e6)
    emit("cm_drift_mv", max(drifts) * 1e3)


def first_right_cycle(outputs, inputs, common, reference):
    """Cycles counted from the start until the held output stays right, or one past the record.

    Right means within the function row's error of the input, with the common mode
    near its reference, in this cycle and every later one; the last few cycles must
    confirm it, so a record that ends just as the output arrives counts as not started.
    """
    outputs, inputs, common, reference = (np.asarray(values, dtype=float)
                                          for values in (outputs, inputs, common, reference))
    if not outputs.size or not (outputs.size == inputs.size == common.size == reference.size):
        raise ValueError("startup needs equal, non-empty records of outputs, inputs and common mode")
    right = (np.abs(outputs - inputs) <= FUNCTION_ERROR) & (np.abs(common - reference) <= STARTUP_COMMON_MODE)
    wrong = np.nonzero(~right)[0]
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    if outputs.size - first < STARTUP_CONFIRM:
        return outputs.size + 1
    return first + 1


def held_against_input(plot, first_hold_start, count):
    """Held differential outputs, inputs, output common modes and VCM at the end of count holds."""
    time = plot.scale_values()
    outputs = held.held_values(time, plot["v(outp)"], PERIOD, first_hold_start, GUARD,
                               output_negative=plot["v(outn)"], count=count)
    common = held.held_common_mode(time, plot["v(outp)"], plot["v(outn)"], PERIOD, first_hold_start, GUARD,
                                   count=count)
    instants = held.hold_end_instants(time, PERIOD, first_hold_start, GUARD, count=count)
    inputs = held.value_at(time, plot["v(inp)"] - plot["v(inn)"], instants)
    reference = held.value_at(time, plot["v(vcm)"], instants)
    return outputs, inputs, common, reference


def startup():
    plot = rawfile.read_raw(run_folder() / "startup.raw")
    cycles = int(round(plot.scale_values()[-1] / PERIOD)) - 1
    outputs, inputs, common, reference = held_against_input(plot, FIRST_HOLD_START, cycles)
    emit("startup_cycles", first_right_cycle(outputs, inputs, common, reference))
    emit("final_error_mv", abs(outputs[-1] - inputs[-1]) * 1e3)
    emit("final_cm_error_mv", abs(common[-1] - reference[-1]) * 1e3)


POWERDOWN_CASES = 3  # running before PD, floating nodes at VSS, at VDD
POWERDOWN_SETTLE = 2e-6  # current read this long after PD rises, over the clock cycle before
POWERDOWN_BLOCKS = (("sampler", "i(vprsamp)"), ("clkgen", "i(v.xperi.vprclk)"), ("bias", "i(v.xperi.vprbias)"),
                    ("ota", "i(v.xperi.vprota)"), ("cmfb", "i(v.xperi.vprcmfb)"))


def average(time, wave, start, stop):
    """Time average of a waveform with nonuniform steps over [start, stop]."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"averaging window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def power_down_edges(time, power_down, supply):
    """Instants in s of the one rising and the one falling PD edge of a record."""
    rising = rising_crossings(time, power_down, supply / 2)
    falling = falling_crossings(time, power_down, supply / 2)
    if rising.size != 1 or falling.size != 1 or not rising[0] < falling[0]:
        raise ValueError(f"expected one PD pulse, found {rising.size} rising and {falling.size} falling edges")
    return rising[0], falling[0]


def wakeup_cycles(plot):
    """Cycles from PD falling until the held output stays right, by the startup bench's rule."""
    time = plot.scale_values()
    _, release = power_down_edges(time, plot["v(pd)"], plot["v(clk)"].max())
    first_hold = FIRST_HOLD_START + math.ceil((release - FIRST_HOLD_START) / PERIOD) * PERIOD
    count = int((time[-1] - first_hold - HOLD) // PERIOD) + 1
    return first_right_cycle(*held_against_input(plot, first_hold, count))


def power_down_currents(plot):
    """Supply current in A and each block's share, averaged over the clock cycle that ends
    POWERDOWN_SETTLE after PD rises."""
    time = plot.scale_values()
    entry, release = power_down_edges(time, plot["v(pd)"], plot["v(clk)"].max())
    stop = entry + POWERDOWN_SETTLE
    if stop > release:
        raise ValueError(f"PD falls {(release - entry) * 1e6:.3g} us after it rises, before the current is read")
    start = stop - PERIOD
    total = -average(time, plot["i(vdd)"], start, stop)
    shares = {name: average(time, plot[vector], start, stop) for name, vector in POWERDOWN_BLOCKS}
    return total, shares


def powerdown():
    folder = run_folder()
    plots = [rawfile.read_raw(folder / f"powerdown_{number}.raw") for number in range(1, POWERDOWN_CASES + 1)]
    if (folder / f"powerdown_{POWERDOWN_CASES + 1}.raw").exists():
        raise ValueError(f"the deck wrote more than {POWERDOWN_CASES} powerdown cases")
    total, shares = power_down_currents(plots[0])
    cycles = [wakeup_cycles(plot) for plot in plots]
    emit("current_ua", total * 1e6)
    for name, value in shares.items():
        emit(f"current_{name}_ua", value * 1e6)
    emit("wakeup_cycles", max(cycles))
    for case, value in zip(("running", "low", "high"), cycles):
        emit(f"wakeup_{case}", value)


STRESS_CASES = 7  # common-mode edges and tone phases of the stress deck, then three power-down cases


def worst_case(results):
    """The StressResult with the largest terminal-pair voltage, and its 1-based case number."""
    if not results:
        raise ValueError("no stress case to compare")
    number = max(range(len(results)), key=lambda index: results[index].worst.value)
    return number + 1, results[number]


def schematic_devices(deck, cells):
    """sg13_lv devices of the deck with every cell on its schematic."""
    return stress.expand(stress.read_netlist(deck, extra_files=cells, search_paths=[Path.cwd()]))


def run_devices(folder):
    """sg13_lv devices of the run's own netlist, extracted cells included."""
    devices = stress.expand(stress.read_netlist(folder / "run.sp", search_paths=[folder, Path.cwd()]))
    if not devices:
        raise ValueError("no sg13_lv device found in the netlist")
    return devices


def raw_stress(devices, raw):
    plot = rawfile.read_raw(raw)
    return stress.terminal_stress(devices, plot.node_voltages(), plot.scale_values())


def stress_figure():
    folder = run_folder()
    devices = run_devices(folder)
    raws = [folder / f"stress_{number}.raw" for number in range(1, STRESS_CASES + 1)]
    if (folder / f"stress_{STRESS_CASES + 1}.raw").exists():
        raise ValueError(f"the deck wrote more than {STRESS_CASES} stress cases")
    results = [raw_stress(devices, raw) for raw in raws]
    number, result = worst_case(results)
    print(f"worst case {number} of {len(results)}", file=sys.stderr)
    print(stress.format_table(result, 8), file=sys.stderr)
    schematic = schematic_devices(Path("benches/stress.sp"), sorted(Path("circuits").glob("*.spice")))
    emit("vmax_lv_v", result.worst.value)
    emit("worst_case", number)
    emit("devices_checked", len(devices))
    emit("fingers_checked", sum(device.fingers for device in devices))
    emit("fingers_schematic", sum(device.fingers for device in schematic))
    emit("devices_schematic", len(schematic))


def bootswitch():
    folder = run_folder()
    devices = run_devices(folder)
    result = raw_stress(devices, folder / "bootswitch.raw")
    print(stress.format_table(result, 8), file=sys.stderr)
    schematic = schematic_devices(Path("benches/bootswitch.sp"), sorted(Path("circuits").glob("*.spice")))
    emit("vmax_lv_v", result.worst.value)
    emit("devices_checked", len(devices))
    emit("devices_schematic", len(schematic))


def terms(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if not value.strip():
            raise ValueError(f"{path}: unparsed line {line!r}")
        values[name.strip()] = float(value)
    return values


def sampling_capacitance(folder, report=True):
    """Cs of each side in the hold loop, from the bench's two AC excitations, and their mean."""
    loop = rawfile.read_raw(folder / "noise_cs_loop.raw")
    path = rawfile.read_raw(folder / "noise_cs_path.raw")
    frequency = float(loop.scale_values()[0])
    sides = []
    for a_node, x_node, out_source, path_source in (("v(xsamp.ap)", "v(xp)", "i(vxsp)", "i(vdxp)"),
                                                    ("v(xsamp.an)", "v(xn)", "i(vxsn)", "i(vdxn)")):
        first, second = ([plot[name][0] for name in (a_node, x_node, out_source, path_source)]
                         for plot in (loop, path))
        sides.append(noise.sampling_capacitance(frequency, first, second))
    if report:
        for side, (cs, cx) in zip("pn", sides):
            emit(f"cs_{side}_pf", cs * 1e12)
            emit(f"cx_{side}_ff", cx * 1e15)
    return sum(cs for cs, _ in sides) / len(sides)


def noise_terms(folder, kelvin, report=True):
    """beta, cl, cs (F), and the sampled and hold-phase noise (Vrms) of the noise bench's run in folder."""
    folder = Path(folder)
    measured = terms(folder / "noise_terms.txt")
    measured["cs"] = sampling_capacitance(folder, report)
    plot = rawfile.read_raw(folder / "noise.raw")
    measured["hold"] = noise.integrate_density(plot.scale_values(), np.abs(plot["onoise_spectrum"]),
                                               unit="V/rtHz")
    measured["sampled"] = math.sqrt(noise.sampled_noise_power(measured["cs"], measured["beta"], kelvin))
    return measured


def noise_figure():
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    measured = noise_terms(run_folder(), kelvin)
    output = measured["hold"]
    total = noise.input_referred_noise(measured["cs"], measured["beta"], kelvin, output)
    factor = noise.excess_noise_factor(output**2, measured["beta"], measured["cl"], kelvin)
    emit("sampled_uvrms", measured["sampled"] * 1e6)
    emit("hold_uvrms", output * 1e6)
    emit("f_implied", factor)
    emit("noise_uvrms", total * 1e6)

    summary = (run_folder() / "noise_devices.txt").read_text()
    powers = noise.group_noise(*noise.read_noise_summary(summary))
    for group in [name for name, _ in noise.DEVICE_GROUPS] + [noise.BENCH_GROUP]:
        emit(f"hold_{group}_uv", math.sqrt(powers.get(group, 0.0)) * 1e6)


# each gain booster's local loop: its output (driving side) and cascode gate (loop side) in the OTA,
# probed between them by VPRGBP and VPRGBN
BOOSTER_LOOPS = {"gbp": "ngp", "gbn": "ngn"}
LOW_FREQUENCY = 10e3  # where the booster loops' gain is reported, Hz


def booster_loop(folder, loop):
    """Unity-gain frequency in Hz, phase margin in deg and |T| at 10 kHz of one booster loop.

    The probe v.xperi.xota.vpr<loop> runs from the cascode gate (loop side) to the booster
    output <loop> (driving side), and the current run injects into the latter.
    """
    voltage = rawfile.read_raw(Path(folder) / f"stab_{loop}_v.raw")
    current = rawfile.read_raw(Path(folder) / f"stab_{loop}_i.raw")
    frequency = voltage.scale_values()
    if not np.array_equal(frequency, current.scale_values()):
        raise ValueError(f"the two runs of the {loop} loop have different frequencies")
    driving = f"v(xperi.xota.{loop})"
    loop_side = f"v(xperi.xota.{BOOSTER_LOOPS[loop]})"
    probe = f"i(v.xperi.xota.vpr{loop})"
    gain = loopgain.tian_loop_gain(voltage[driving], voltage[loop_side], -current[probe])
    crossing, margin = loopgain.unity_gain_crossing(frequency, gain)
    if not frequency[0] <= LOW_FREQUENCY <= frequency[-1]:
        raise ValueError(f"the {loop} loop's runs do not reach {LOW_FREQUENCY:g} Hz")
    low_gain = math.exp(np.interp(math.log(LOW_FREQUENCY), np.log(frequency), np.log(np.abs(gain))))
    return crossing, margin, low_gain


def worst_loop(results):
    """Name of the loop with the lowest phase margin, from {name: (crossing, margin, ...)}."""
    if not results:
        raise ValueError("no loop to compare")
    return min(results, key=lambda name: results[name][1])


def booster_figures(folder):
    results = {loop: booster_loop(folder, loop) for loop in BOOSTER_LOOPS}
    for loop, (crossing, margin, low_gain) in results.items():
        emit(f"pm_{loop}_deg", margin)
        emit(f"ugf_{loop}_mhz", crossing / 1e6)
        emit(f"t10k_{loop}", low_gain)
    worst = worst_loop(results)
    print(f"worst booster loop: {worst}", file=sys.stderr)
    emit("pm_booster_deg", results[worst][1])


def stab():
    folder = run_folder()
    for mode, sign in (("diff", -1.0), ("cm", 1.0)):
        tag = "dm" if mode == "diff" else "cm"
        voltage = rawfile.read_raw(folder / f"stab_{tag}_v.raw")
        current = rawfile.read_raw(folder / f"stab_{tag}_i.raw")
        frequency = voltage.scale_values()
        # half-circuit quantities of the mode: antiphase sides for diff, in phase for cm
        x = 0.5 * (voltage["v(otap)"] + sign * voltage["v(otan)"])
        y = 0.5 * (voltage["v(outp)"] + sign * voltage["v(outn)"])
        probe = -0.5 * (current["i(vijp)"] + sign * current["i(vijn)"])
        gain = loopgain.tian_loop_gain(x, y, probe)
        crossing, margin = loopgain.unity_gain_crossing(frequency, gain)
        emit(f"pm_{mode}_deg", margin)
        emit(f"ugf_{mode}_mhz", crossing / 1e6)
    booster_figures(folder)


BENCHES = {
    "function": function,
    "offset": offset,
    "sfdr": sfdr,
    "sfdr_if": sfdr_if,
    "settle": settle,
    "startup": startup,
    "stress": stress_figure,
    "bootswitch": bootswitch,
    "noise": noise_figure,
    "stab": stab,
    "powerdown": powerdown,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gelhold.benchpost {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
