import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gelhold import noise, sizing

ROOT = Path(__file__).resolve().parents[1]
RANDOM_SEED = 20031
RANDOM_CASES = 2000
TEMPERATURE = 358.15

# Capacitances are compared in pF and noise powers in units of 1e-9 V^2, because pytest.approx
# also passes anything within its absolute tolerance of 1e-12.


# SETTLING

# Typical point, worked by hand:
#   a = V_step CL / t_s = 0.2 V * 1.9 pF / 44 ns = 8.6364 uA
#   n = ln(4000) = 8.29405
#   b = n V_eff CL / (2 beta t_s) = 8.29405 * 0.12 * 1.9e-12 / (2 * 0.93 * 44e-9)
#     = 1.89104e-12 / 8.184e-8 = 23.1066 uA
#   optimum a + b = 31.743 uA, slewing share a / (a + b) = 0.27207
#   fixed one-third split max(3a, 1.5b) = max(25.909, 34.660) = 34.660 uA
TYPICAL_ARGUMENTS = (0.2, 1.9e-12, 44e-9, 1.0 / 4000.0, 0.12, 0.93)


def test_hand_worked_typical_point():
    assert sizing.optimum_input_current(*TYPICAL_ARGUMENTS) == pytest.approx(31.743e-6, rel=1e-4)
    assert sizing.optimum_slewing_share(*TYPICAL_ARGUMENTS) == pytest.approx(0.27207, rel=1e-4)
    assert sizing.fixed_split_input_current(*TYPICAL_ARGUMENTS) == pytest.approx(34.660e-6, rel=1e-4)


def test_fixed_split_strictly_more_in_hand_worked_case():
    optimum = sizing.optimum_input_current(*TYPICAL_ARGUMENTS)
    fixed = sizing.fixed_split_input_current(*TYPICAL_ARGUMENTS)
    assert fixed - optimum > 2.9e-6


def test_both_phases_need_the_optimum_current():
    step, cl, time, error, veff, beta = TYPICAL_ARGUMENTS
    optimum = sizing.optimum_input_current(*TYPICAL_ARGUMENTS)
    slewing_time = sizing.optimum_slewing_share(*TYPICAL_ARGUMENTS) * time
    assert sizing.slewing_current(step, cl, slewing_time) == pytest.approx(optimum, rel=1e-12)
    assert sizing.linear_settling_current(error, veff, cl, beta, time - slewing_time) == pytest.approx(
        optimum, rel=1e-12)


def test_fixed_split_never_needs_less():
    generator = np.random.default_rng(RANDOM_SEED)
    for _ in range(RANDOM_CASES):
        arguments = (generator.uniform(0.05, 1.0),  # step, V
                     generator.uniform(0.1e-12, 10e-12),  # load, F
                     generator.uniform(1e-9, 1e-6),  # settling time, s
                     10 ** generator.uniform(-6, -1),  # relative error
                     generator.uniform(0.05, 0.3),  # overdrive, V
                     generator.uniform(0.1, 1.0))  # feedback factor
        optimum = sizing.optimum_input_current(*arguments)
        fixed = sizing.fixed_split_input_current(*arguments)
        assert fixed >= optimum * (1 - 1e-12)


def test_equal_only_at_one_third_share():
    # b = 2a puts the optimum slewing share at exactly one third
    step, cl, time, veff, beta = 0.2, 1e-12, 40e-9, 0.1, 0.5
    n = 2 * 2 * beta * step / veff
    arguments = (step, cl, time, math.exp(-n), veff, beta)
    assert sizing.optimum_slewing_share(*arguments) == pytest.approx(1 / 3, rel=1e-9)
    assert sizing.fixed_split_input_current(*arguments) == pytest.approx(
        sizing.optimum_input_current(*arguments), rel=1e-9)


def test_tail_current_rounds_up():
    assert sizing.tail_current(39.49e-6) == pytest.approx(80e-6)
    assert sizing.tail_current(40e-6) == pytest.approx(80e-6)
    assert sizing.tail_current(40.1e-6) == pytest.approx(90e-6)


def test_driven_load_adds_the_ota_output():
    # worst corner, worked by hand:
    #   C_L = 3.487 pF + 0.384 pF = 3.871 pF
    #   a = 0.2 V * 3.871 pF / 44 ns = 17.595 uA
    #   b = 8.29405 * 0.15 * 3.871e-12 / (2 * 0.899 * 44e-9) = 4.81594e-12 / 7.9112e-8 = 60.875 uA
    #   optimum a + b = 78.470 uA, so the tail rounds up from 156.9 uA to 160 uA
    load = sizing.driven_load(3.487e-12, 0.384e-12)
    assert load * 1e12 == pytest.approx(3.871, rel=1e-12)
    current = sizing.optimum_input_current(0.2, load, 44e-9, 1.0 / 4000.0, 0.15, 0.899)
    assert current == pytest.approx(78.470e-6, rel=1e-4)
    assert sizing.tail_current(current) == pytest.approx(160e-6)


@pytest.mark.parametrize("load,own", [(3.487e-12, -0.1e-12), (3.487e-12, None), (0.0, 0.384e-12),
                                      (float("nan"), 0.384e-12), (3.487e-12, "0.38p")])
def test_driven_load_refuses_bad_parts(load, own):
    with pytest.raises(ValueError):
        sizing.driven_load(load, own)


def test_load_composition():
    # 1 pF + 0.5 pF + 0.25 pF + (2.5 pF series 0.17 pF = 0.15918 pF)
    assert sizing.load_capacitance(1e-12, 0.5e-12, 0.25e-12, 2.5e-12, 0.17e-12) * 1e12 == pytest.approx(
        1.90918, rel=1e-4)
    assert sizing.feedback_factor(2.5e-12, 0.17e-12) == pytest.approx(0.93633, rel=1e-4)


@pytest.mark.parametrize("bad", [None, -1e-12, 0.0, float("nan"), "1p", True, float("inf")])
def test_bad_load_raises(bad):
    arguments = list(TYPICAL_ARGUMENTS)
    arguments[1] = bad
    with pytest.raises(ValueError, match="load capacitance"):
        sizing.optimum_input_current(*arguments)
    with pytest.raises(ValueError):
        sizing.fixed_split_input_current(*arguments)
    with pytest.raises(ValueError):
        sizing.optimum_slewing_share(*arguments)


@pytest.mark.parametrize("index,bad", [(0, -0.2), (2, 0), (3, 1.5), (3, 0), (4, "0.12"), (5, 1.2), (5, None)])
def test_other_bad_settling_inputs_raise(index, bad):
    arguments = list(TYPICAL_ARGUMENTS)
    arguments[index] = bad
    with pytest.raises(ValueError):
        sizing.optimum_input_current(*arguments)


def test_missing_argument_raises():
    with pytest.raises(TypeError):
        sizing.optimum_input_current(0.2, 1.9e-12)


# NOISE SCALE

# Hand-worked scale:
#   sampled 60 uVrms is 3.6e-9 V^2, hold 120 uVrms is 1.44e-8 V^2, together 1.8e-8 V^2
#   a 110 uVrms budget is 1.21e-8 V^2, and the 1e-9 V^2 allowance leaves 1.11e-8 V^2
#   s = 1.8e-8 / 1.11e-8 = 1.621622
#   at s = 2 the total is sqrt(1.8e-8 / 2 + 1e-9) = sqrt(1e-8) = 100 uVrms
SCALE_POWERS = (3.6e-9, 1.44e-8)


def test_hand_worked_scale():
    scale = sizing.noise_scale(110e-6, *SCALE_POWERS, 1e-9)
    assert scale == pytest.approx(1.621622, rel=1e-6)
    assert sizing.scaled_noise(scale, *SCALE_POWERS, 1e-9) == pytest.approx(110e-6, rel=1e-12)
    assert sizing.scaled_noise(2.0, *SCALE_POWERS, 1e-9) == pytest.approx(100e-6, rel=1e-12)
    assert sizing.noise_scale(110e-6, *SCALE_POWERS, 0.0) == pytest.approx(1.8e-8 / 1.21e-8, rel=1e-12)


def test_scale_below_one_for_a_loose_budget():
    # 1.8e-8 / (2.5e-8 - 1e-9) = 0.75
    assert sizing.noise_scale(math.sqrt(2.5e-8), *SCALE_POWERS, 1e-9) == pytest.approx(0.75, rel=1e-12)


def test_noise_power_falls_as_one_over_s_at_constant_f():
    # Cs and CL 1.5 times as large at beta 0.9 and F 6:
    #   2kT/(beta Cs) = 2 * 4.94479e-21 / (0.9 * 2e-12) = 5.49422e-9 V^2, at 3 pF 3.66281e-9 V^2
    #   (4/3) kT F/(beta CL) = 4/3 * 4.94479e-21 * 6 / (0.9 * 3e-12) = 1.46512e-8 V^2,
    #   at 4.5 pF 9.76750e-9 V^2
    sampled = noise.sampled_noise_power(2e-12, 0.9, TEMPERATURE)
    hold = noise.ota_noise_power(6.0, 3e-12, 0.9, TEMPERATURE)
    assert sampled * 1e9 == pytest.approx(5.49422, rel=1e-5)
    assert hold * 1e9 == pytest.approx(14.6512, rel=1e-5)
    assert noise.sampled_noise_power(3e-12, 0.9, TEMPERATURE) * 1e9 == pytest.approx(3.66281, rel=1e-5)
    assert noise.ota_noise_power(6.0, 4.5e-12, 0.9, TEMPERATURE) * 1e9 == pytest.approx(9.76750, rel=1e-5)
    assert sizing.scaled_noise(1.5, sampled, hold, 0.0) * 1e6 == pytest.approx(
        math.sqrt(3.66281e3 + 9.76750e3), rel=1e-5)


# First cut at ff_hot and 85 C, worked by hand:
#   sampled 71.44 uVrms is 5.10367e-9 V^2, hold 132.19 uVrms is 1.74742e-8 V^2,
#   together 2.25779e-8 V^2 (150.26 uVrms)
#   130 uVrms is 1.69e-8 V^2, and the 1e-9 V^2 allowance leaves 1.59e-8 V^2
#   s = 2.25779e-8 / 1.59e-8 = 1.419992
#   F0 = 1.74742e-8 * 3 * 0.8566 * 3.35e-12 / (4 * 4.94479e-21) = 7.6056
#   pair share 0.22 / 0.99 = 0.22222, so F_pair = 1.6901
#   Cs 2.262 pF * s = 3.2120 pF, CL at ff_hot (3.35 + 0.37) pF * s = 5.2824 pF
#   scaled terms sqrt(5.10367e-9 / s) = 59.951 uVrms and sqrt(1.74742e-8 / s) = 110.932 uVrms
#   ss_hot: C_L = (3.71 + 0.384) pF * s = 5.81345 pF
#     a = 0.2 * 5.81345e-12 / 44e-9 = 26.425 uA
#     b = 8.29405 * 0.15 * 5.81345e-12 / (2 * 0.899 * 44e-9) = 91.422 uA
#     a + b = 117.846 uA, so the tail rounds up from 235.7 uA to 240 uA
#   tt: C_L = (3.53 + 0.373) pF * s = 5.54223 pF, a + b = 25.192 + 70.828 = 96.020 uA
FIRST_CUT = {"name": "ff_hot", "feedback_factor": 0.8566, "load_capacitance": 3.35e-12,
             "output_capacitance": 0.37e-12, "sampling_capacitance": 2.262e-12,
             "sampled_noise": 71.44e-6, "hold_noise": 132.19e-6}
TYPICAL_CORNER = {"name": "tt", "overdrive": 0.12, "feedback_factor": 0.885,
                  "load_capacitance": 3.53e-12, "output_capacitance": 0.373e-12}
SLOW_HOT_CORNER = {"name": "ss_hot", "overdrive": 0.15, "feedback_factor": 0.899,
                   "load_capacitance": 3.71e-12, "output_capacitance": 0.384e-12}
SHARES = {"input_pair": 0.22, "top current sources": 0.16, "fixed folding sinks": 0.14,
          "steered folding sinks": 0.08, "cascodes": 0.11, "gain boosters": 0.17,
          "sampling network switches": 0.07, "CMFB": 0.03, "bias": 0.01}


def test_hand_worked_first_cut():
    design = sizing.scaled_design(130e-6, FIRST_CUT, (TYPICAL_CORNER, SLOW_HOT_CORNER), SHARES, 1e-9,
                                  TEMPERATURE)
    assert design["scale"] == pytest.approx(1.419992, rel=1e-5)
    assert design["first_cut_factor"] == pytest.approx(7.6056, rel=1e-4)
    assert design["pair_share"] == pytest.approx(0.22222, rel=1e-4)
    assert design["pair_factor"] == pytest.approx(1.6901, rel=1e-4)
    assert design["excess_noise_factor"] == pytest.approx(7.6056, rel=1e-4)
    assert design["sampling_capacitance"] * 1e12 == pytest.approx(3.2120, rel=1e-4)
    assert design["noise_corner_load"] * 1e12 == pytest.approx(5.2824, rel=1e-4)
    assert design["sampled_noise"] == pytest.approx(59.951e-6, rel=1e-4)
    assert design["hold_noise"] == pytest.approx(110.932e-6, rel=1e-4)
    assert design["noise_total"] == pytest.approx(130e-6, rel=1e-9)

    slow = design["corners"]["ss_hot"]
    assert slow["load"] * 1e12 == pytest.approx(5.81345, rel=1e-5)
    assert slow["optimum_current"] == pytest.approx(117.846e-6, rel=1e-4)
    assert design["corners"]["tt"]["optimum_current"] == pytest.approx(96.020e-6, rel=1e-4)
    assert design["worst"] == "ss_hot"
    assert design["tail_current"] == pytest.approx(240e-6)


def test_scaled_current_grows_as_s():
    corners = (TYPICAL_CORNER, SLOW_HOT_CORNER)
    first = sizing.corner_currents(corners)
    design = sizing.scaled_design(130e-6, FIRST_CUT, corners, SHARES, 1e-9, TEMPERATURE)
    for name in ("tt", "ss_hot"):
        assert design["corners"][name]["optimum_current"] == pytest.approx(
            design["scale"] * first["corners"][name]["optimum_current"], rel=1e-12)
        assert design["corners"][name]["slewing_share"] == pytest.approx(
            first["corners"][name]["slewing_share"], rel=1e-12)


# Corners worked by hand at s = 1.5:
#   "light", C_L = 1.5 + 0.4 = 1.9 pF, 31.743 uA at s = 1 (the typical point above), 47.614 uA
#   "heavy", C_L = 3.487 + 0.384 = 3.871 pF, 78.470 uA at s = 1, 117.706 uA, so the tail
#   rounds up from 235.4 uA to 240 uA
LIGHT = {"name": "light", "overdrive": 0.12, "feedback_factor": 0.93,
         "load_capacitance": 1.5e-12, "output_capacitance": 0.4e-12}
HEAVY = {"name": "heavy", "overdrive": 0.15, "feedback_factor": 0.899,
         "load_capacitance": 3.487e-12, "output_capacitance": 0.384e-12}


@pytest.mark.parametrize("corners", [(LIGHT, HEAVY), (HEAVY, LIGHT)])
def test_tail_follows_the_worst_corner_in_either_order(corners):
    result = sizing.corner_currents(corners, 1.5)
    assert result["worst"] == "heavy"
    assert result["corners"]["light"]["optimum_current"] == pytest.approx(47.614e-6, rel=1e-4)
    assert result["corners"]["heavy"]["optimum_current"] == pytest.approx(117.706e-6, rel=1e-4)
    assert result["tail_current"] == pytest.approx(240e-6)


@pytest.mark.parametrize("corners", [(TYPICAL_CORNER, SLOW_HOT_CORNER), (SLOW_HOT_CORNER, TYPICAL_CORNER)])
def test_scaled_design_picks_the_worst_in_either_order(corners):
    design = sizing.scaled_design(130e-6, FIRST_CUT, corners, SHARES, 1e-9, TEMPERATURE)
    assert design["worst"] == "ss_hot"
    assert design["tail_current"] == pytest.approx(240e-6)


# EXCESS NOISE FACTOR

def test_excess_factor_follows_the_pair_gm_over_id():
    # The pair has a quarter of the hold noise and F0 = 8, so F_pair = 2 and the others make 3
    # times the pair's noise:
    #   same gm/I: 2 * (1 + 3) = 8
    #   gm/I halved: 2 * (1 + 3 / 0.5) = 14
    #   gm/I doubled: 2 * (1 + 3 / 2) = 5
    shares = {"input_pair": 0.25, "others": 0.75}
    assert sizing.pair_noise_factor(8.0, shares) == pytest.approx(2.0, rel=1e-12)
    assert sizing.excess_noise_factor_at(8.0, shares) == pytest.approx(8.0, rel=1e-12)
    assert sizing.excess_noise_factor_at(8.0, shares, 0.5) == pytest.approx(14.0, rel=1e-12)
    assert sizing.excess_noise_factor_at(8.0, shares, 2.0) == pytest.approx(5.0, rel=1e-12)


def test_rounded_shares_are_normalised():
    # 0.2 of a sum of 0.98 is 0.20408
    shares = {"input_pair": 0.2, "sinks": 0.5, "others": 0.28}
    assert sizing.pair_share(shares) == pytest.approx(0.20408, rel=1e-4)
    assert sizing.excess_noise_factor_at(7.0, shares) == pytest.approx(7.0, rel=1e-12)


# GARBLED AND MISSING INPUTS

@pytest.mark.parametrize("arguments", [
    (None, 3.6e-9, 1.44e-8, 1e-9),
    ("110u", 3.6e-9, 1.44e-8, 1e-9),
    (-110e-6, 3.6e-9, 1.44e-8, 1e-9),
    (float("nan"), 3.6e-9, 1.44e-8, 1e-9),
    (110e-6, 0.0, 1.44e-8, 1e-9),
    (110e-6, 3.6e-9, None, 1e-9),
    (110e-6, 3.6e-9, 1.44e-8, -1e-9),
    (110e-6, 3.6e-9, 1.44e-8, True),
])
def test_bad_scale_inputs_raise(arguments):
    with pytest.raises(ValueError):
        sizing.noise_scale(*arguments)


def test_allowance_at_the_budget_raises():
    with pytest.raises(ValueError, match="no scale"):
        sizing.noise_scale(30e-6, *SCALE_POWERS, 0.9e-9)
    with pytest.raises(ValueError):
        sizing.scaled_noise(0.0, *SCALE_POWERS, 1e-9)


@pytest.mark.parametrize("key,value", [
    ("hold_noise", None),
    ("sampled_noise", float("nan")),
    ("feedback_factor", 1.2),
    ("load_capacitance", -3.35e-12),
    ("load_capacitance", "3.35p"),
    ("sampling_capacitance", 2.262),
    ("sampled_noise", 71.44),
    ("sampled_noise", 75e-6),
    ("output_capacitance", None),
])
def test_garbled_first_cut_raises(key, value):
    record = dict(FIRST_CUT)
    record[key] = value
    with pytest.raises(ValueError):
        sizing.scaled_design(130e-6, record, (TYPICAL_CORNER, SLOW_HOT_CORNER), SHARES, 1e-9, TEMPERATURE)


def test_missing_first_cut_field_raises():
    record = dict(FIRST_CUT)
    del record["hold_noise"]
    with pytest.raises(ValueError, match="hold noise is missing"):
        sizing.first_cut_noise(record, TEMPERATURE)
    with pytest.raises(ValueError):
        sizing.first_cut_noise(None, TEMPERATURE)
    with pytest.raises(ValueError):
        sizing.first_cut_noise(list(FIRST_CUT.values()), TEMPERATURE)


@pytest.mark.parametrize("shares", [
    None,
    {},
    [("input_pair", 0.22), ("others", 0.78)],
    {"pair": 0.22, "others": 0.78},
    {"input_pair": 0.0, "others": 1.0},
    {"input_pair": 0.22, "others": -0.1, "rest": 0.88},
    {"input_pair": 0.22, "others": 0.28},
    {"input_pair": 22, "others": 78},
    {"input_pair": "22 %", "others": 0.78},
])
def test_garbled_shares_raise(shares):
    with pytest.raises(ValueError):
        sizing.pair_share(shares)


@pytest.mark.parametrize("factor,ratio", [(7.6, 0.0), (7.6, -1.0), (7.6, None), (0.5, 1.0), (None, 1.0)])
def test_bad_factor_inputs_raise(factor, ratio):
    with pytest.raises(ValueError):
        sizing.excess_noise_factor_at(factor, SHARES, ratio)


def _without(corner, key):
    return {name: value for name, value in corner.items() if name != key}


@pytest.mark.parametrize("corners", [
    None,
    (),
    LIGHT,
    (LIGHT, LIGHT),
    (LIGHT, _without(HEAVY, "name")),
    (LIGHT, _without(HEAVY, "overdrive")),
    (LIGHT, _without(HEAVY, "load_capacitance")),
    (LIGHT, _without(HEAVY, "output_capacitance")),
    (LIGHT, dict(HEAVY, feedback_factor=1.5)),
    (LIGHT, "ss_hot"),
])
def test_garbled_corners_raise(corners):
    with pytest.raises(ValueError):
        sizing.corner_currents(corners, 1.5)


def test_missing_argument_raises_for_the_scale():
    with pytest.raises(TypeError):
        sizing.noise_scale(130e-6, 3.6e-9)


# DESIGN POINT

def test_command_prints_design_point():
    result = subprocess.run([sys.executable, "-m", "gelhold.sizing"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    first_cut, scaled = sizing.design_point()
    slow = sizing.SLOW_HOT["name"]
    expected = [
        "Settling results, first cut",
        f"{first_cut['corners'][slow]['optimum_current'] * 1e6:.1f} uA",
        f"{first_cut['corners'][slow]['fixed_current'] * 1e6:.1f} uA",
        f"{first_cut['tail_current'] * 1e6:.0f} uA",
        f"{scaled['scale']:.4f}",
        f"{scaled['drawn_sampling_capacitance'] * 1e12:.3f} pF",
        f"{scaled['corners'][slow]['load'] * 1e12:.2f} pF",
        f"{scaled['corners'][slow]['optimum_current'] * 1e6:.1f} uA",
        f"{scaled['tail_current'] * 1e6:.0f} uA",
        f"{scaled['needed_scale']:.4f}",
        f"{scaled['noise_total'] * 1e6:.2f} uVrms",
    ]
    for figure in expected:
        assert figure in text
    # the rounded scale meets the aim, and the needed one exactly
    assert scaled["noise_total"] <= sizing.NOISE_AIM
    assert scaled["needed_scale"] <= scaled["scale"] < scaled["needed_scale"] + sizing.SCALE_STEP
    needed = sizing.scaled_design(sizing.NOISE_AIM, sizing.FIRST_CUT_NOISE, sizing.SETTLING_CORNERS,
                                  sizing.HOLD_NOISE_SHARES, sizing.NOISE_ALLOWANCE, sizing.NOISE_TEMPERATURE)
    assert needed["noise_total"] == pytest.approx(sizing.NOISE_AIM, rel=1e-9)
    assert scaled["tail_current"] >= 2 * scaled["corners"][slow]["optimum_current"]


def test_scale_is_rounded_up_to_the_step():
    exact = sizing.scaled_design(130e-6, FIRST_CUT, (TYPICAL_CORNER, SLOW_HOT_CORNER), SHARES, 1e-9, TEMPERATURE)
    rounded = sizing.scaled_design(130e-6, FIRST_CUT, (TYPICAL_CORNER, SLOW_HOT_CORNER), SHARES, 1e-9, TEMPERATURE,
                                   scale_step=0.125)
    assert exact["scale"] == pytest.approx(1.419992, rel=1e-5)
    assert rounded["scale"] == pytest.approx(1.5, rel=1e-12)
    assert rounded["needed_scale"] == pytest.approx(exact["scale"], rel=1e-12)
    assert rounded["noise_total"] < exact["noise_total"]
    with pytest.raises(ValueError):
        sizing.scaled_design(130e-6, FIRST_CUT, (TYPICAL_CORNER, SLOW_HOT_CORNER), SHARES, 1e-9, TEMPERATURE,
                             scale_step=0.0)
