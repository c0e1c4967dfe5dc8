import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gelhold import sizing

ROOT = Path(__file__).resolve().parents[1]
RANDOM_SEED = 20031
RANDOM_CASES = 2000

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


def test_noise_budget_at_fast_hot_corner():
    # 2kT/(beta Cs) = 2 * 1.380649e-23 * 358.15 / (0.93 * 2.25e-12) = 4.726e-9 V^2
    # (4/3) kT F / (beta CL) = 4/3 * 4.9448e-21 * 3.4 / (0.93 * 1.81e-12) = 1.3317e-8 V^2
    # total 4.726e-9 + 1.3317e-8 + 1.0e-9 = 1.9043e-8 V^2, 138.0 uVrms
    total = sizing.budget_noise(2.25e-12, 3.4, 1.81e-12, 0.93, 358.15, 1.0e-9)
    assert total == pytest.approx(138.0e-6, rel=1e-3)


def test_sampling_capacitance_inverts_the_budget():
    arguments = (3.4, 1.81e-12, 0.93, 358.15, 1.0e-9)
    cs = sizing.sampling_capacitance(140e-6, *arguments)
    assert sizing.budget_noise(cs, *arguments) == pytest.approx(140e-6, rel=1e-9)
    assert cs == pytest.approx(2.012e-12, rel=1e-3)
    with pytest.raises(ValueError, match="no Cs"):
        sizing.sampling_capacitance(100e-6, *arguments)


def test_driven_load_adds_the_ota_output():
    # worst corner, worked by hand:
    #   C_L = 3.487 pF + 0.384 pF = 3.871 pF
    #   a = 0.2 V * 3.871 pF / 44 ns = 17.595 uA
    #   b = 8.29405 * 0.15 * 3.871e-12 / (2 * 0.899 * 44e-9) = 4.81594e-12 / 7.9112e-8 = 60.875 uA
    #   optimum a + b = 78.470 uA, so the tail rounds up from 156.9 uA to 160 uA
    load = sizing.driven_load(3.487e-12, 0.384e-12)
    assert load == pytest.approx(3.871e-12, rel=1e-12)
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
    assert sizing.load_capacitance(1e-12, 0.5e-12, 0.25e-12, 2.5e-12, 0.17e-12) == pytest.approx(
        1.90918e-12, rel=1e-4)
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


@pytest.mark.parametrize("arguments", [
    (None, 3.4, 1.81e-12, 0.93, 358.15, 1e-9),
    (180e-6, 0.5, 1.81e-12, 0.93, 358.15, 1e-9),
    (180e-6, 3.4, -1.81e-12, 0.93, 358.15, 1e-9),
    (180e-6, 3.4, 1.81e-12, 0.93, float("nan"), 1e-9),
    (180e-6, 3.4, 1.81e-12, 0.93, 358.15, -1e-9),
    (180e-6, 3.4, 1.81e-12, "beta", 358.15, 1e-9),
])
def test_bad_noise_inputs_raise(arguments):
    with pytest.raises(ValueError):
        sizing.sampling_capacitance(*arguments)


def test_missing_argument_raises():
    with pytest.raises(TypeError):
        sizing.optimum_input_current(0.2, 1.9e-12)


def test_command_prints_design_point():
    result = subprocess.run([sys.executable, "-m", "gelhold.sizing"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    for expected in ("63.8 uA", "78.4 uA", "160 uA", "91.2 uA", "3.87 pF", "0.38 pF", "157.4 uVrms", "2.50 pF"):
        assert expected in text
