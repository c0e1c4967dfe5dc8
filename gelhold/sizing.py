"""OTA current and sampling capacitor of gelhold.

The hold window is split between slewing and linear settling at the point
where both ask for the same input-device current, after "A Low-Power Design
Methodology for High-Resolution Pipelined Analog-to-Digital Converters",
section 2.1 (equations 1 to 9). The noise budget follows section 3.1 of the
same paper (equations 16 to 22) for a flip-around stage of gain 1.

Units are SI throughout: V, F, s, A, K, V^2 and Vrms.
"""

import math
import sys

from gelhold import BOLTZMANN, checked_number, checked_positive
from gelhold.noise import ota_noise_power, sampled_noise_power

# SETTLING INPUTS
SETTLING_TIME = 44e-9  # hold window less non-overlap, bootstrap turn-on and next-stage margin
STEP_VOLTAGE = 0.2  # single-ended, outputs equalised at VCM
SETTLING_ERROR = 0.1e-3 / 0.4  # 0.1 mV of a 0.4 V differential step
TAIL_STEP = 10e-6  # tail current is rounded up to this step

# The load is the one the OTA drives: cl_pf of the noise bench (whole SHA, from the OTA's outputs
# outward; tt at 27 C and ss_hot at 85 C, runs of 2026-12-21 near 03:45 and 02:59 UTC) plus the
# OTA's own output capacitance, cout_pf of the ota_gain bench (runs of 2026-12-21 near 02:03 UTC).
# beta is the noise bench's from the same runs.
TYPICAL = {"name": "tt", "overdrive": 0.12, "feedback_factor": 0.885,
           "load_capacitance": 3.310e-12, "output_capacitance": 0.373e-12}
WORST = {"name": "ss_hot", "overdrive": 0.15, "feedback_factor": 0.899,
         "load_capacitance": 3.484e-12, "output_capacitance": 0.384e-12}

# NOISE INPUTS
NOISE_TEMPERATURE = 358.15  # 85 C
NOISE_LIMIT = 180e-6
NOISE_STRETCH = 140e-6
NOISE_ALLOWANCE = 1.0e-9  # switches, CMFB and bias, V^2
EXCESS_NOISE_FACTOR = 7.8  # implied by the noise bench at ff_hot, every hold-phase source included
NOISE_FEEDBACK_FACTOR = 0.88
CHOSEN_SAMPLING_CAPACITANCE = 2.5e-12  # drawn value, four 625 fF units
MIM_FAST_SCALE = 0.9  # cap_bcs at ff_hot
FAST_LOAD_CAPACITANCE = 3.11e-12  # CL at ff_hot


# SETTLING

def settling_time_constants(settling_error):
    """Number of time constants n = ln(1/e_ss) for a relative settling error."""
    error = checked_positive("settling error", settling_error)
    if error >= 1.0:
        raise ValueError(f"settling error must be below 1, got {error:g}")
    return math.log(1.0 / error)


def slewing_current(step_voltage, load_capacitance, slewing_time):
    """Input-device current in A that slews step_voltage in slewing_time (equation 6)."""
    step = checked_positive("step voltage", step_voltage)
    cl = checked_positive("load capacitance", load_capacitance)
    time = checked_positive("slewing time", slewing_time)
    return step * cl / time


def linear_settling_current(settling_error, overdrive, load_capacitance, feedback_factor, linear_time):
    """Input-device current in A that settles linearly in linear_time (equation 7).

    Uses g_m = 2 I / V_eff, so I = n V_eff C_load / (2 beta t_ss).
    """
    n = settling_time_constants(settling_error)
    veff = checked_positive("overdrive", overdrive)
    cl = checked_positive("load capacitance", load_capacitance)
    beta = _checked_feedback_factor(feedback_factor)
    time = checked_positive("linear settling time", linear_time)
    return n * veff * cl / (2.0 * beta * time)


def optimum_input_current(step_voltage, load_capacitance, settling_time, settling_error, overdrive, feedback_factor):
    """Input-device current in A at the joint optimum of equation 9.

    I_i = (V_step C_load / t_s)(1 + n V_eff / (2 beta V_step)), the current at
    which slewing and linear settling share t_s and both need the same current.
    Arguments in V, F, s, relative error, V and 1.
    """
    slewing_part, linear_part = _current_terms(
        step_voltage, load_capacitance, settling_time, settling_error, overdrive, feedback_factor)
    return slewing_part + linear_part


def fixed_split_input_current(step_voltage, load_capacitance, settling_time, settling_error, overdrive,
                              feedback_factor, slewing_share=1.0 / 3.0):
    """Input-device current in A with a fixed share of t_s reserved for slewing (equation 8).

    With the customary share of one third this is max(3a, 1.5b), where
    a = V_step C_load / t_s and b = n V_eff C_load / (2 beta t_s).
    """
    share = checked_positive("slewing share", slewing_share)
    if share >= 1.0:
        raise ValueError(f"slewing share must be below 1, got {share:g}")
    time = checked_positive("settling time", settling_time)
    return max(slewing_current(step_voltage, load_capacitance, share * time),
               linear_settling_current(settling_error, overdrive, load_capacitance, feedback_factor,
                                       (1.0 - share) * time))


def optimum_slewing_share(step_voltage, load_capacitance, settling_time, settling_error, overdrive, feedback_factor):
    """Share of t_s spent slewing at the optimum current, t_ls / t_s = a / (a + b)."""
    slewing_part, linear_part = _current_terms(
        step_voltage, load_capacitance, settling_time, settling_error, overdrive, feedback_factor)
    return slewing_part / (slewing_part + linear_part)


def tail_current(input_current, step=TAIL_STEP):
    """Tail current in A: twice the input-device current, rounded up to step."""
    current = checked_positive("input current", input_current)
    rounding = checked_positive("rounding step", step)
    # Relative guard so that an exact multiple is not pushed up by float error
    return math.ceil(2.0 * current / rounding * (1.0 - 1e-12)) * rounding


def _current_terms(step_voltage, load_capacitance, settling_time, settling_error, overdrive, feedback_factor):
    slewing_part = slewing_current(step_voltage, load_capacitance, settling_time)
    linear_part = linear_settling_current(settling_error, overdrive, load_capacitance, feedback_factor,
                                          settling_time)
    return slewing_part, linear_part


# CAPACITANCES

def feedback_factor(sampling_capacitance, x_node_capacitance):
    """Flip-around feedback factor Cs / (Cs + Cx)."""
    cs = checked_positive("sampling capacitance", sampling_capacitance)
    cx = checked_number("X node capacitance", x_node_capacitance, minimum=0.0, allow_minimum=True)
    return cs / (cs + cx)


def driven_load(load_side, output_capacitance):
    """Load per side in F that the OTA drives: the load side measured outward from its
    outputs plus its own output capacitance."""
    load = checked_positive("load capacitance", load_side)
    own = checked_number("OTA output capacitance", output_capacitance, minimum=0.0, allow_minimum=True)
    return load + own


def load_capacitance(next_stage, hold_load, output_parasitic, sampling_capacitance, x_node_capacitance):
    """Hold-phase load per side in F: next stage, hold load, OTA output, CMFB and
    switch parasitics, and Cs in series with the X node (equation 10 with C_F = Cs)."""
    parts = [checked_number(name, value, minimum=0.0, allow_minimum=True)
             for name, value in (("next stage capacitance", next_stage), ("hold load", hold_load),
                                 ("output parasitic capacitance", output_parasitic))]
    cs = checked_positive("sampling capacitance", sampling_capacitance)
    cx = checked_number("X node capacitance", x_node_capacitance, minimum=0.0, allow_minimum=True)
    return sum(parts) + cs * cx / (cs + cx)


# NOISE BUDGET

def budget_noise(sampling_capacitance, excess_noise_factor, load_capacitance, feedback_factor, temperature,
                 allowance):
    """Input-referred differential noise in Vrms of the budget for a given Cs.

    Sum of 2kT/(beta Cs), (4/3) kT F / (beta CL) and an allowance in V^2.
    """
    spare = checked_number("noise allowance", allowance, minimum=0.0, allow_minimum=True)
    power = (sampled_noise_power(sampling_capacitance, feedback_factor, temperature)
             + ota_noise_power(excess_noise_factor, load_capacitance, feedback_factor, temperature)
             + spare)
    return math.sqrt(power)


def sampling_capacitance(noise_limit, excess_noise_factor, load_capacitance, feedback_factor, temperature,
                         allowance):
    """Smallest Cs in F whose budget total equals noise_limit (Vrms).

    Raises ValueError when the OTA term and the allowance alone reach the limit.
    """
    limit = checked_positive("noise limit", noise_limit)
    spare = checked_number("noise allowance", allowance, minimum=0.0, allow_minimum=True)
    beta = _checked_feedback_factor(feedback_factor)
    kelvin = checked_positive("temperature", temperature)
    ota = ota_noise_power(excess_noise_factor, load_capacitance, beta, kelvin)
    left = limit**2 - ota - spare
    if left <= 0.0:
        raise ValueError(
            f"OTA term and allowance ({math.sqrt(ota + spare) * 1e6:.1f} uVrms) already reach the "
            f"{limit * 1e6:.1f} uVrms limit, so no Cs meets it")
    return 2.0 * BOLTZMANN * kelvin / (beta * left)


def _checked_feedback_factor(value):
    beta = checked_positive("feedback factor", value)
    if beta > 1.0:
        raise ValueError(f"feedback factor must not exceed 1, got {beta:g}")
    return beta


# DESIGN POINT

def design_point():
    """Figures of the design point as a dict, in SI units."""
    point = {}
    for corner in (TYPICAL, WORST):
        load = driven_load(corner["load_capacitance"], corner["output_capacitance"])
        arguments = (STEP_VOLTAGE, load, SETTLING_TIME, SETTLING_ERROR, corner["overdrive"],
                     corner["feedback_factor"])
        point[corner["name"]] = {
            "load": load,
            "optimum_current": optimum_input_current(*arguments),
            "fixed_current": fixed_split_input_current(*arguments),
            "slewing_share": optimum_slewing_share(*arguments),
        }
    point["tail_current"] = tail_current(point[WORST["name"]]["optimum_current"])

    fast_cs = CHOSEN_SAMPLING_CAPACITANCE * MIM_FAST_SCALE
    noise_arguments = (EXCESS_NOISE_FACTOR, FAST_LOAD_CAPACITANCE, NOISE_FEEDBACK_FACTOR, NOISE_TEMPERATURE,
                       NOISE_ALLOWANCE)
    point["noise_total"] = budget_noise(fast_cs, *noise_arguments)
    point["sampled_noise"] = math.sqrt(sampled_noise_power(fast_cs, NOISE_FEEDBACK_FACTOR, NOISE_TEMPERATURE))
    point["ota_noise"] = math.sqrt(ota_noise_power(EXCESS_NOISE_FACTOR, FAST_LOAD_CAPACITANCE,
                                                   NOISE_FEEDBACK_FACTOR, NOISE_TEMPERATURE))
    point["noise_total_typical"] = budget_noise(CHOSEN_SAMPLING_CAPACITANCE, EXCESS_NOISE_FACTOR,
                                                TYPICAL["load_capacitance"], NOISE_FEEDBACK_FACTOR,
                                                NOISE_TEMPERATURE, NOISE_ALLOWANCE)
    point["cs_limit"] = sampling_capacitance(NOISE_LIMIT, *noise_arguments) / MIM_FAST_SCALE
    # the stretch goal may lie below the OTA term alone, where no Cs reaches it
    try:
        point["cs_stretch"] = sampling_capacitance(NOISE_STRETCH, *noise_arguments) / MIM_FAST_SCALE
    except ValueError:
        point["cs_stretch"] = None
    return point


def print_design_point(stream=sys.stdout):
    point = design_point()
    typical, worst = point[TYPICAL["name"]], point[WORST["name"]]
    n = settling_time_constants(SETTLING_ERROR)

    rows = [
        ("Settling inputs", "", ""),
        ("settling time t_s", f"{SETTLING_TIME * 1e9:.1f} ns", f"{SETTLING_TIME * 1e9:.1f} ns"),
        ("single-ended step V_step", f"{STEP_VOLTAGE:.2f} V", f"{STEP_VOLTAGE:.2f} V"),
        ("time constants n = ln(1/e_ss)", f"{n:.2f}", f"{n:.2f}"),
        ("input-pair overdrive V_eff", f"{TYPICAL['overdrive']:.2f} V", f"{WORST['overdrive']:.2f} V"),
        ("feedback factor beta", f"{TYPICAL['feedback_factor']:.3f}", f"{WORST['feedback_factor']:.3f}"),
        ("load side, from the OTA outward", f"{TYPICAL['load_capacitance'] * 1e12:.2f} pF",
         f"{WORST['load_capacitance'] * 1e12:.2f} pF"),
        ("OTA output capacitance", f"{TYPICAL['output_capacitance'] * 1e12:.2f} pF",
         f"{WORST['output_capacitance'] * 1e12:.2f} pF"),
        ("load per side C_L", f"{typical['load'] * 1e12:.2f} pF", f"{worst['load'] * 1e12:.2f} pF"),
        ("Settling results", "", ""),
        ("optimum input-device current", f"{typical['optimum_current'] * 1e6:.1f} uA",
         f"{worst['optimum_current'] * 1e6:.1f} uA"),
        ("optimum slewing share", f"{typical['slewing_share'] * 100:.1f} %", f"{worst['slewing_share'] * 100:.1f} %"),
        ("fixed one-third split current", f"{typical['fixed_current'] * 1e6:.1f} uA",
         f"{worst['fixed_current'] * 1e6:.1f} uA"),
        ("tail current chosen", "", f"{point['tail_current'] * 1e6:.0f} uA"),
    ]
    noise_rows = [
        ("Noise inputs at ff_hot, 85 C", ""),
        ("temperature", f"{NOISE_TEMPERATURE:.2f} K"),
        ("excess noise factor F", f"{EXCESS_NOISE_FACTOR:.2f}"),
        ("feedback factor beta", f"{NOISE_FEEDBACK_FACTOR:.2f}"),
        ("load per side C_L", f"{FAST_LOAD_CAPACITANCE * 1e12:.2f} pF"),
        ("allowance", f"{NOISE_ALLOWANCE:.2e} V^2"),
        ("MIM scale at ff_hot", f"{MIM_FAST_SCALE:.2f}"),
        ("Noise results", ""),
        ("Cs for the 180 uVrms limit (drawn)", f"{point['cs_limit'] * 1e12:.3f} pF"),
        ("Cs for the 140 uVrms stretch (drawn)",
         "none" if point["cs_stretch"] is None else f"{point['cs_stretch'] * 1e12:.3f} pF"),
        ("Cs chosen (drawn, at ff_hot)",
         f"{CHOSEN_SAMPLING_CAPACITANCE * 1e12:.2f} pF, {CHOSEN_SAMPLING_CAPACITANCE * MIM_FAST_SCALE * 1e12:.2f} pF"),
        ("sampled term 2kT/(beta Cs)", f"{point['sampled_noise'] * 1e6:.1f} uVrms"),
        ("OTA term (4/3) kT F/(beta C_L)", f"{point['ota_noise'] * 1e6:.1f} uVrms"),
        ("budget total with Cs chosen", f"{point['noise_total'] * 1e6:.1f} uVrms"),
        ("same with tt capacitances, 85 C", f"{point['noise_total_typical'] * 1e6:.1f} uVrms"),
    ]

    width = max(len(row[0]) for row in rows + noise_rows) + 2
    print(f"{'':<{width}}{TYPICAL['name']:>12}{WORST['name']:>12}", file=stream)
    for label, first, second in rows:
        if not first and not second:
            print(label, file=stream)
            continue
        print(f"  {label:<{width - 2}}{first:>12}{second:>12}", file=stream)
    print(file=stream)
    for label, value in noise_rows:
        if not value:
            print(label, file=stream)
            continue
        print(f"  {label:<{width - 2}}{value:>24}", file=stream)


if __name__ == "__main__":
    print_design_point()
