import math

import numpy as np
import pytest

from gelhold import noise

KT_85C = 1.380649e-23 * 358.15


def test_white_noise_over_a_band():
    # 1e-16 V^2/Hz over 1 kHz to 100 MHz: 1e-16 * (1e8 - 1e3) V^2
    frequency = np.logspace(3, 8, 301)
    expected = math.sqrt(1e-16 * (1e8 - 1e3))
    assert noise.integrate_density(frequency, np.full(frequency.size, 1e-16)) == pytest.approx(expected, rel=1e-12)
    assert noise.integrate_density(frequency, np.full(frequency.size, 1e-8), unit="V/rtHz") == pytest.approx(
        expected, rel=1e-12)


def test_one_pole_equivalent_bandwidth():
    # S0 / (1 + (f/fp)^2) integrates to S0 fp pi/2
    density, pole = 4e-16, 30e6
    frequency = np.concatenate([[0.0], np.logspace(0, 13, 20001)])
    result = noise.integrate_density(frequency, density / (1 + (frequency / pole) ** 2))
    assert result == pytest.approx(math.sqrt(density * pole * math.pi / 2), rel=1e-4)


def test_density_unit_is_not_confused():
    # a V/rtHz density read as V^2/Hz would be wrong by far more than a factor of 2
    frequency = np.linspace(0, 1e6, 11)
    amplitude = np.full(frequency.size, 2e-8)
    assert noise.integrate_density(frequency, amplitude, unit="V/rtHz") == pytest.approx(2e-5, rel=1e-12)
    assert noise.integrate_density(frequency, amplitude) != pytest.approx(2e-5, rel=0.5)


def test_sampled_term():
    # 2 kT / (beta Cs) = 2 * 4.9448e-21 / (0.93 * 2.25e-12) = 4.7262e-9 V^2, 68.75 uVrms
    power = noise.sampled_noise_power(2.25e-12, 0.93, 358.15)
    assert power == pytest.approx(4.7262e-9, rel=1e-4)
    assert power != pytest.approx(KT_85C / (0.93 * 2.25e-12), rel=0.1)


def test_total_and_excess_factor():
    ota = noise.ota_noise_power(3.4, 1.81e-12, 0.93, 358.15)
    assert ota == pytest.approx(1.3317e-8, rel=1e-4)
    assert noise.excess_noise_factor(ota, 0.93, 1.81e-12, 358.15) == pytest.approx(3.4, rel=1e-12)
    assert noise.excess_noise_factor(2 * ota, 0.93, 1.81e-12, 358.15) == pytest.approx(6.8, rel=1e-12)
    total = noise.input_referred_noise(2.25e-12, 0.93, 358.15, math.sqrt(ota))
    assert total == pytest.approx(math.sqrt(4.7262e-9 + 1.3317e-8), rel=1e-4)
    # output noise is referred to the input through the gain
    halved = noise.input_referred_noise(2.25e-12, 0.93, 358.15, 2 * math.sqrt(ota), gain=2.0)
    assert halved == pytest.approx(total, rel=1e-12)


@pytest.mark.parametrize("frequency,density,unit", [
    ([1.0], [1e-16], "V2/Hz"),
    ([1.0, 2.0, 3.0], [1e-16, 1e-16], "V2/Hz"),
    ([1.0, 3.0, 2.0], [1e-16] * 3, "V2/Hz"),
    ([-1.0, 2.0, 3.0], [1e-16] * 3, "V2/Hz"),
    ([1.0, 2.0, 3.0], [1e-16, np.nan, 1e-16], "V2/Hz"),
    ([1.0, 2.0, 3.0], [1e-16, -1e-16, 1e-16], "V2/Hz"),
    ([1.0, 2.0, 3.0], [1e-16] * 3, "dB"),
    (None, [1e-16] * 3, "V2/Hz"),
    ("1 2 3", [1e-16] * 3, "V2/Hz"),
])
def test_bad_density_raises(frequency, density, unit):
    with pytest.raises(ValueError):
        noise.integrate_density(frequency, density, unit)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.93, 358.15), (2.5e-12, 1.5, 358.15), (2.5e-12, 0.93, -1.0), (None, 0.93, 358.15),
    ("2.5p", 0.93, 358.15), (2.5e-12, float("nan"), 358.15),
])
def test_bad_sampled_inputs_raise(arguments):
    with pytest.raises(ValueError):
        noise.sampled_noise_power(*arguments)


def test_bad_excess_and_total_inputs_raise():
    with pytest.raises(ValueError):
        noise.excess_noise_factor(-1e-9, 0.93, 1.81e-12, 358.15)
    with pytest.raises(ValueError):
        noise.excess_noise_factor(1e-9, 0.93, 0, 358.15)
    with pytest.raises(ValueError):
        noise.input_referred_noise(2.5e-12, 0.93, 358.15, float("nan"))
    with pytest.raises(ValueError):
        noise.input_referred_noise(2.5e-12, 0.93, 358.15, 1e-4, gain=0)


def circuit_excitation(cs, cx, v_a, v_x, i_in, frequency=1e6):
    # the current leaving X toward the OTA, from KCL at X
    omega = 2 * math.pi * frequency
    i_out = i_in + 1j * omega * (cs * (v_a - v_x) - cx * v_x)
    return (v_a, v_x, i_out, i_in)


def test_sampling_capacitance_known_circuit():
    # Cs 2.5 pF and 40 fF on X: a loop excitation (X follows A at 0.88) and a path excitation
    loop = circuit_excitation(2.5e-12, 40e-15, 1.0 + 0.01j, 0.88 + 0.008j, 0.0)
    path = circuit_excitation(2.5e-12, 40e-15, 0.3 - 0.02j, -0.69 + 0.01j, 2e-5 + 1.6e-5j)
    cs, cx = noise.sampling_capacitance(1e6, loop, path)
    assert cs == pytest.approx(2.5e-12, rel=1e-9)
    assert cx == pytest.approx(40e-15, rel=1e-6)
    # the excitations in the other order give the same answer
    assert noise.sampling_capacitance(1e6, path, loop) == pytest.approx((cs, cx), rel=1e-9)


def test_sampling_capacitance_sign_of_the_path_current():
    # the DC path's current entering X, taken as leaving, would move Cs by far more than 2x
    loop = circuit_excitation(2.5e-12, 40e-15, 1.0, 0.88, 0.0)
    path = circuit_excitation(2.5e-12, 40e-15, 0.3, -0.69, 2e-5j)
    swapped = (path[0], path[1], path[2], -path[3])
    cs, _ = noise.sampling_capacitance(1e6, loop, swapped)
    assert not 1.25e-12 < cs < 5e-12


def test_sampling_capacitance_needs_two_ratios():
    loop = circuit_excitation(2.5e-12, 40e-15, 1.0, 0.88, 0.0)
    double = circuit_excitation(2.5e-12, 40e-15, 2.0, 1.76, 0.0)
    with pytest.raises(ValueError, match="same ratio"):
        noise.sampling_capacitance(1e6, loop, double)


@pytest.mark.parametrize("broken", [None, (1.0, 0.88, 0.0), (1.0, float("nan"), 0.0, 0.0), (1.0, "x", 0.0, 0.0)])
def test_sampling_capacitance_refuses_garbled_input(broken):
    loop = circuit_excitation(2.5e-12, 40e-15, 1.0, 0.88, 0.0)
    with pytest.raises(ValueError):
        noise.sampling_capacitance(1e6, loop, broken)


# HOLD NOISE BY DEVICE GROUP
SUMMARY = """inoise_total = 2.1e+02
onoise_total = 5.0000000000e-06
onoise_total_n.xperi.xota.xmip.nsg13_lv_pmos = 9.9e+01
onoise_total_n.xperi.xota.xmip.nsg13_lv_pmos_idid = 3.0e-06
onoise_total_n.xperi.xota.xmip.nsg13_lv_pmos_flicker = 0.0
onoise_total_n.xperi.xota.xmtp.nsg13_lv_pmos = 7.0e+01
onoise_total_n.xperi.xota.xmtp.nsg13_lv_pmos_idid = 4.0e-06
inoise_total_n.xperi.xota.xmtp.nsg13_lv_pmos_idid = 1.0e+00
"""


def test_group_noise_known_answer():
    total, entries = noise.read_noise_summary(SUMMARY)
    assert total == pytest.approx(5e-6)
    powers = noise.group_noise(total, entries)
    assert powers == pytest.approx({"input_pair": 9e-12, "sources": 16e-12})


def test_group_noise_order_does_not_matter():
    total, entries = noise.read_noise_summary(SUMMARY)
    assert noise.group_noise(total, list(reversed(entries))) == pytest.approx(noise.group_noise(total, entries))


def test_group_noise_counts_resistor_generators_and_bench_elements():
    text = ("onoise_total = 5e-06\n"
            "onoise_total_n.xperi.xbias.xrbn.nr1 = 1.0\n"
            "onoise_total_n.xperi.xbias.xrbn.nr1_body thermal noise = 3e-06\n"
            "onoise_total_rib = 2.0\n"
            "onoise_total_rib_thermal = 4e-06\n")
    powers = noise.group_noise(*noise.read_noise_summary(text))
    assert powers == pytest.approx({"bias": 9e-12, "bench": 16e-12})


def test_device_groups():
    assert noise.device_group("xperi.xota.xmim") == "input_pair"
    assert noise.device_group("xperi.xota.xmt") == "sources"
    assert noise.device_group("xperi.xota.xmfn") == "sinks"
    assert noise.device_group("xperi.xota.xmbtp") == "cascodes_boosters"
    assert noise.device_group("xperi.xota.xmrs") == "bias"
    assert noise.device_group("xsamp.x62") == "switches"
    assert noise.device_group("rvcm") == "bench"
    with pytest.raises(ValueError):
        noise.device_group("xperi.xnew.xm1")


def test_group_noise_refuses_a_total_that_does_not_add_up():
    total, entries = noise.read_noise_summary(SUMMARY)
    with pytest.raises(ValueError):
        noise.group_noise(2 * total, entries)


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 5e-06\n",
    "onoise_total_n.xsamp.x1.nsg13_lv_nmos_idid = 5e-06\n",
    "onoise_total = 5e-06\nonoise_total_n.xsamp.x1.nsg13_lv_nmos_idid 5e-06\n",
    "onoise_total = 5e-06\nonoise_total_n.xsamp.x1.nsg13_lv_nmos_idid = nan\n",
    "onoise_total = 5e-06\nonoise_spectrum = 5e-06\n",
])
def test_read_noise_summary_refuses_garbled_input(text):
    with pytest.raises(ValueError):
        noise.read_noise_summary(text)
