"""Parameter files, build and runs of the real-number model in model/gelhold.sv."""

import argparse
import math
import numbers
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from gelhold import spectrum

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "gelhold_model"
TABLE_POINTS = 256  # as TABLE_POINTS in model/gelhold_tb.sv
MAXIMUM_TRACK_STEPS = 1_000_000
LARGEST_SEED = 2**53 - 1  # seeds pass through a real in the testbench

SCALARS = ("sample_rate_hz", "record_length", "tone_bin", "amplitude_v", "common_mode_v", "track_time_s",
           "track_steps", "cs_f", "source_ohm", "reset_ohm", "reset_cubic_v_per_a3", "beta", "slew_v_per_s", "tau_s", "hold_time_s", "sampled_noise_vrms",
           "hold_noise_vrms", "noise", "frozen", "seed")
TABLES = (("ron_level_v", "ron_ohm"), ("gain_level_v", "gain"))
NAMES = ("sample_rate_hz", "record_length", "tone_bin", "amplitude_v", "common_mode_v", "track_time_s",
         "track_steps", "cs_f", "source_ohm", "reset_ohm", "reset_cubic_v_per_a3", "ron_level_v", "ron_ohm", "beta",
         "gain_level_v", "gain", "slew_v_per_s", "tau_s", "hold_time_s", "sampled_noise_vrms", "hold_noise_vrms", "noise",
         "frozen", "seed")
WHOLE_NUMBERS = ("record_length", "tone_bin", "track_steps", "noise", "frozen", "seed")

# the grammar that the testbench accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")


class ModelError(RuntimeError):
    """The model did not build, or a run did not give its record."""


# PARAMETERS
def check_parameters(parameters):
    """Return a checked copy of a parameter dict, or raise ValueError.

    Scalars come back as float (int for the whole-number names) and tables
    as tuples of floats. The rules are those of model/gelhold_tb.sv.
    """
    if not isinstance(parameters, dict):
        raise ValueError(f"parameters must be a dict, got {type(parameters).__name__}")
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown parameter {', '.join(map(str, unknown))}")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"parameter {', '.join(missing)} missing")

    checked = {}
    for name in SCALARS:
        checked[name] = _scalar(name, parameters[name])
    for level_name, value_name in TABLES:
        levels = _table(level_name, parameters[level_name])
        values = _table(value_name, parameters[value_name])
        if len(levels) != len(values):
            raise ValueError(f"{level_name} has {len(levels)} points and {value_name} {len(values)}")
        for index in range(1, len(levels)):
            if levels[index] <= levels[index - 1]:
                raise ValueError(f"{level_name} must rise strictly, point {index} ({levels[index]:g}) is not above "
                                 f"point {index - 1} ({levels[index - 1]:g})")
        for index, value in enumerate(values):
            if value <= 0.0:
                raise ValueError(f"{value_name} must be positive, point {index} is {value:g}")
        checked[level_name], checked[value_name] = levels, values

    # ranges
    for name, lowest, highest in (("record_length", 4, 2**31 - 1), ("tone_bin", 1, 2**31 - 1),
                                  ("track_steps", 1, MAXIMUM_TRACK_STEPS), ("noise", 0, 1), ("frozen", 0, 1),
                                  ("seed", 0, LARGEST_SEED)):
        if not lowest <= checked[name] <= highest:
            raise ValueError(f"{name} must be a whole number from {lowest} to {highest}, got {checked[name]}")
    folded = checked["tone_bin"] % checked["record_length"]
    if folded == 0 or 2 * folded == checked["record_length"]:
        raise ValueError(f"tone_bin {checked['tone_bin']} folds onto DC or half the record length "
                         f"{checked['record_length']}")
    for name in ("sample_rate_hz", "track_time_s", "hold_time_s", "cs_f", "slew_v_per_s", "tau_s"):
        if checked[name] <= 0.0:
            raise ValueError(f"{name} must be positive, got {checked[name]:g}")
    for name in ("amplitude_v", "common_mode_v", "source_ohm", "reset_ohm", "sampled_noise_vrms",
                 "hold_noise_vrms"):
        if checked[name] < 0.0:
            raise ValueError(f"{name} must not be negative, got {checked[name]:g}")
    if not 0.0 < checked["beta"] <= 1.0:
        raise ValueError(f"beta must lie above 0 and at most 1, got {checked['beta']:g}")
    if (checked["track_time_s"] + checked["hold_time_s"]) * checked["sample_rate_hz"] > 1.0:
        raise ValueError("track_time_s and hold_time_s must fit in one sample period")
    return {name: checked[name] for name in NAMES}


def parameter_text(parameters, check=True):
    """Text of a parameter file, one name and its numbers a line, in full precision."""
    values = check_parameters(parameters) if check else parameters
    lines = []
    for name in NAMES:
        if name not in values:
            continue
        numbers_of_name = values[name] if isinstance(values[name], (list, tuple, np.ndarray)) else [values[name]]
        lines.append(" ".join([name] + [_number_text(value) for value in numbers_of_name]))
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path):
    """Check a parameter dict and write it as a parameter file. Returns the path."""
    path = Path(path)
    path.write_text(parameter_text(parameters))
    return path


def read_parameters(path):
    """Read and check a parameter file, raising ValueError with the line at fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read parameter file {path}: {error.strerror}") from None
    parameters = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, numbers_text = words[0], words[1:]
        where = f"{path}:{line_number}"
        if name not in NAMES:
            raise ValueError(f"{where}: unknown parameter '{name}'")
        if name in parameters:
            raise ValueError(f"{where}: {name} is given twice")
        if not numbers_text:
            raise ValueError(f"{where}: {name} has no value")
        values = []
        for word in numbers_text:
            if not NUMBER.match(word):
                raise ValueError(f"{where}: {name}: '{word}' is not a number")
            values.append(float(word))
        if name in SCALARS:
            if len(values) != 1:
                raise ValueError(f"{where}: {name} takes one number, got {len(values)}")
            parameters[name] = values[0]
        else:
            parameters[name] = values
    try:
        return check_parameters(parameters)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# BUILD AND RUN
def build():
    """Build the model with make model and return the binary's path."""
    result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0 or not BINARY.is_file():
        raise ModelError(f"make model failed (exit {result.returncode}):\n{_tail(result.stdout + result.stderr)}")
    return BINARY


def run(parameters, binary=None, include_sampled=False):
    """Run one record and return the held samples in V as a numpy array.

    With include_sampled, the sampled differential values are returned too,
    as a second array. binary defaults to build/model/gelhold_model, which
    must exist. Raises ValueError for bad parameters and ModelError when the
    run fails or leaves a record of the wrong length.
    """
    checked = check_parameters(parameters)
    binary = Path(binary).resolve() if binary is not None else BINARY
    if not binary.is_file():
        raise ModelError(f"model binary {binary} does not exist, run make model")
    with tempfile.TemporaryDirectory(prefix="gelhold_model_") as folder:
        folder = Path(folder)
        parameter_file = write_parameters(checked, folder / "parameters.txt")
        held_file, sampled_file = folder / "held.txt", folder / "sampled.txt"
        command = [str(binary), f"+params={parameter_file}", f"+out={held_file}"]
        if include_sampled:
            command.append(f"+sampled={sampled_file}")
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise ModelError(f"model run failed (exit {result.returncode}):\n{_tail(result.stdout + result.stderr)}")
        held = _record(held_file, checked["record_length"])
        if include_sampled:
            return held, _record(sampled_file, checked["record_length"])
        return held


def figures(samples, parameters):
    """Spectrum of a model record, with sfdr_db and snr_db, from gelhold.spectrum.analyse."""
    checked = check_parameters(parameters)
    return spectrum.analyse(samples, tone_bin=checked["tone_bin"], length=checked["record_length"])


def sfdr_snr(parameters, binary=None):
    """Run one record and return (SFDR, SNR) in dB."""
    result = figures(run(parameters, binary), parameters)
    return result.sfdr_db, result.snr_db


def coherent_bin(tone_bin, record_length, length):
    """Bin of a length-point record nearest the tone's frequency that shares no factor with length.

    The bin stays in the tone's own Nyquist zone when the record allows it, so an undersampled tone
    stays undersampled.
    """
    target = tone_bin * length / record_length
    zone = int(2 * tone_bin // record_length)
    lowest, highest = zone * length / 2, (zone + 1) * length / 2
    candidates = [k for k in range(max(1, math.floor(lowest)), math.ceil(highest) + 1)
                  if lowest < k < highest and math.gcd(k, length) == 1]
    if not candidates:
        raise ValueError(f"a {length}-point record has no coherent tone bin in Nyquist zone {zone + 1}")
    return min(candidates, key=lambda k: (abs(k - target), -k))


# CLI
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelhold.model",
                                     description="Run the real-number model on a parameter file and print "
                                                 "SFDR and SNR.")
    parser.add_argument("parameters", help="parameter file")
    parser.add_argument("--length", type=int, help="record length; the tone moves to the coherent bin nearest "
                                                   "its frequency unless --tone-bin is given")
    parser.add_argument("--tone-bin", type=int)
    parser.add_argument("--noise", action=argparse.BooleanOptionalAction, help="switch the noise draws on or off")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--binary", help="model binary (default: build it with make model)")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters(arguments.parameters)
        if arguments.length is not None:
            parameters["tone_bin"] = coherent_bin(parameters["tone_bin"], parameters["record_length"],
                                                  arguments.length)
            parameters["record_length"] = arguments.length
        if arguments.tone_bin is not None:
            parameters["tone_bin"] = arguments.tone_bin
        if arguments.noise is not None:
            parameters["noise"] = int(arguments.noise)
        if arguments.seed is not None:
            parameters["seed"] = arguments.seed
        binary = arguments.binary if arguments.binary is not None else build()
        sfdr, snr = sfdr_snr(parameters, binary)
    except (ValueError, ModelError) as error:
        print(f"gelhold.model: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"snr_db = {snr:.2f}")
    return 0


# HELPERS
def _scalar(name, value):
    if isinstance(value, (list, tuple, np.ndarray)):
        if len(value) != 1:
            raise ValueError(f"{name} takes one number, got {len(value)}")
        value = value[0]
    number = _number(name, value)
    if name in WHOLE_NUMBERS:
        if number != math.floor(number):
            raise ValueError(f"{name} must be a whole number, got {number:g}")
        return int(number)
    return number


def _table(name, values):
    if isinstance(values, (str, bytes)) or not isinstance(values, (list, tuple, np.ndarray)):
        values = [values]
    if len(values) == 0:
        raise ValueError(f"{name} has no value")
    if len(values) > TABLE_POINTS:
        raise ValueError(f"{name} has {len(values)} points, at most {TABLE_POINTS} are allowed")
    return tuple(_number(f"{name} point {index}", value) for index, value in enumerate(values))


def _number(name, value):
    if isinstance(value, str):
        if not NUMBER.match(value.strip()):
            raise ValueError(f"{name}: '{value}' is not a number")
        value = float(value)
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _number_text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_)):
        return str(int(value))
    return repr(float(value))


def _record(path, length):
    if not path.is_file():
        raise ModelError(f"model run left no record {path.name}")
    words = path.read_text().split()
    if len(words) != length:
        raise ModelError(f"model record {path.name} has {len(words)} samples, {length} expected")
    samples = np.array([float(word) for word in words])
    if not np.all(np.isfinite(samples)):
        raise ModelError(f"model record {path.name} holds NaN or infinite samples")
    return samples


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


if __name__ == "__main__":
    sys.exit(main())
