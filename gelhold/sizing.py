"""OTA current, sampling capacitor and noise scale of gelhold.

The hold window is split between slewing and linear settling at the point
where both ask for the same input-device current, after "A Low-Power Design
Methodology for High-Resolution Pipelined Analog-to-Digital Converters",
section 2.1 (equations 1 to 9). The noise follows section 3.1 of the same
paper (equations 16 to 22) for a flip-around stage of gain 1.

To meet a noise aim, Cs, the input-pair width, CL, every switch and every
branch current are scaled by one factor s from the measured first cut. At
constant gm/I this keeps beta, F and the settling time constant, so both
noise powers fall as 1/s and the joint-optimum current grows as s.

Units are SI throughout: V, F, s, A, K, V^2 and Vrms.
"""

import math
import sys

from gelhold import checked_number, checked_positive
from gelhold.noise import excess_noise_factor, ota_noise_power, sampled_noise_power

# SETTLING INPUTS
SETTLING_TIME = 44e-9  # hold window less non-overlap, bootstrap turn-on and next-stage margin
STEP_VOLTAGE = 0.2  # single-ended, outputs equalised at VCM
SETTLING_ERROR = 0.1e-3 / 0.4  # 0.1 mV of a 0.4 V differential step
TAIL_STEP = 10e-6  # tail current is rounded up to this step

# SETTLING CORNERS, FIRST CUT
# load_capacitance is cl_pf of the noise bench at 85 C with the sampling network extracted, the
# load from the OTA's outputs outward (clean-clone CI run of 2026-12-21 at 15:12 UTC, commit aa0e799). output_capacitance is the OTA's own, cout_pf of the ota_gain
# bench (runs of 2026-12-21 near 02:03 UTC). beta is still the noise bench's with the network as a
# schematic (runs of 2026-12-21 near 03:45 UTC at tt and 02:59 UTC at ss_hot).
TYPICAL = {"name": "tt", "overdrive": 0.12, "feedback_factor": 0.885,
           "load_capacitance": 3.53e-12, "output_capacitance": 0.373e-12}
SLOW_HOT = {"name": "ss_hot", "overdrive": 0.15, "feedback_factor": 0.899,
            "load_capacitance": 3.71e-12, "output_capacitance": 0.384e-12}
SETTLING_CORNERS = (TYPICAL, SLOW_HOT)

# NOISE CORNER, FIRST CUT
# Noise bench on the extracted network, signoff sim signoff/gelhold.toml noise --corner ff_hot at
# 85 C, 2026-12-21 at 12:50 UTC: beta, cl_pf, Cs per side (cs_p_pf, cs_n_pf), sampled_uvrms and
# hold_uvrms. output_capacitance is the OTA's own, cout_pf of the ota_gain bench.
FIRST_CUT_NOISE = {"name": "ff_hot", "feedback_factor": 0.8566, "load_capacitance": 3.35e-12,
                   "output_capacitance": 0.37e-12, "sampling_capacitance": 2.262e-12,
                   "sampled_noise": 71.44e-6, "hold_noise": 132.19e-6}
FIRST_CUT_DRAWN_CS = 2.5e-12  # four 625 fF units

# Share of the hold-phase noise power by device group, from the noise bench's device summary at
# ff_hot and 85 C on the same first cut (hold_*_uv figures squared, against hold_uvrms squared)
INPUT_PAIR = "input_pair"
HOLD_NOISE_SHARES = {
    INPUT_PAIR: 0.306,
    "sinks": 0.279,
    "sources": 0.250,  # top sources and tail
    "cascodes_boosters": 0.141,
    "switches": 0.019,
    "cmfb": 0.005,
}

# NOISE AIM
NOISE_TEMPERATURE = 358.15  # 85 C
NOISE_AIM = 130e-6
# The measured terms hold every device of the first cut, switches, CMFB and bias included, so
# nothing is allowed on top of them.
NOISE_ALLOWANCE = 0.0  # V^2
SCALE_STEP = 0.125  # the scale is rounded up to eighths, which keeps most finger counts whole
SHARE_ROUNDING = 0.05  # the shares are whole percents, so their sum may miss 1 by this much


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


# NOISE SCALE

def first_cut_noise(record, temperature):
    """Sampled and hold-phase noise powers in V^2 of a measured first cut.

    record holds feedback_factor, load_capacitance, sampling_capacitance,
    sampled_noise and hold_noise (Vrms), as FIRST_CUT_NOISE does. The sampled
    term must agree with 2kT/(beta Cs) within 1 %, so that a figure copied
    from another run or with the wrong prefix is refused.
    """
    beta = _checked_feedback_factor(_measured(record, "feedback_factor"))
    cs = _measured(record, "sampling_capacitance")
    sampled = _measured(record, "sampled_noise") ** 2
    hold = _measured(record, "hold_noise") ** 2
    expected = sampled_noise_power(cs, beta, temperature)
    if abs(sampled / expected - 1.0) > 0.01:
        raise ValueError(f"sampled term {math.sqrt(sampled) * 1e6:.2f} uVrms does not match 2kT/(beta Cs) = "
                         f"{math.sqrt(expected) * 1e6:.2f} uVrms")
    return sampled, hold


def noise_scale(budget, sampled_power, hold_power, allowance):
    """Scale s at which both noise powers divided by s, plus the allowance, meet budget.

    budget in Vrms, the rest in V^2. s = (sampled + hold) / (budget^2 - allowance),
    below 1 when the first cut has noise to spare.
    """
    limit = checked_positive("noise budget", budget)
    total = checked_positive("sampled noise power", sampled_power) + checked_positive("hold noise power", hold_power)
    spare = checked_number("noise allowance", allowance, minimum=0.0, allow_minimum=True)
    left = limit**2 - spare
    if left <= 0.0:
        raise ValueError(f"the allowance alone ({math.sqrt(spare) * 1e6:.1f} uVrms) reaches the "
                         f"{limit * 1e6:.1f} uVrms budget, so no scale meets it")
    return total / left


def scaled_noise(scale, sampled_power, hold_power, allowance):
    """Total noise in Vrms of the first cut scaled by s, sqrt((sampled + hold) / s + allowance)."""
    factor = checked_positive("scale", scale)
    total = checked_positive("sampled noise power", sampled_power) + checked_positive("hold noise power", hold_power)
    spare = checked_number("noise allowance", allowance, minimum=0.0, allow_minimum=True)
    return math.sqrt(total / factor + spare)


def pair_share(shares, pair=INPUT_PAIR):
    """The input pair's share of the hold-phase noise power, the shares normalised to their sum."""
    if not isinstance(shares, dict) or not shares:
        raise ValueError(f"noise shares must be a dict of device group to share, got {shares!r}")
    values = {group: checked_number(f"noise share of {group}", share, minimum=0.0, allow_minimum=True)
              for group, share in shares.items()}
    if pair not in values:
        raise ValueError(f"noise shares have no {pair!r} entry")
    if values[pair] <= 0.0:
        raise ValueError(f"noise share of {pair} must be above 0, got {values[pair]:g}")
    total = sum(values.values())
    if abs(total - 1.0) > SHARE_ROUNDING:
        raise ValueError(f"noise shares add up to {total:.3f}, not 1")
    return values[pair] / total


def pair_noise_factor(first_cut_factor, shares):
    """The input pair's own factor F_pair = p F0, its part of the first cut's F."""
    factor = checked_number("first-cut excess noise factor", first_cut_factor, minimum=1.0, allow_minimum=True)
    return factor * pair_share(shares)


def excess_noise_factor_at(first_cut_factor, shares, gm_over_id_ratio=1.0):
    """Excess noise factor F at an input-pair gm/I of gm_over_id_ratio times the first cut's.

    F = F_pair (1 + R / r), where r is the gm/I ratio, F_pair = p F0 is the
    pair's own factor and R = (1 - p) / p the other devices' noise against the
    pair's, from the pair's measured share p and the first cut's F0.

    Section 3.1 writes the hold term as (4/3) kT F / (beta CL), in which
    (4/3) kT / (beta CL) is the input pair, with R_noise = 2 / (3 gm1) over the
    bandwidth of equation 20, and F = 1 + gm2/gm1 + gm5/gm1 (equation 19).
    Another device adds an input-referred density that goes as gm_k / gm1^2
    over a bandwidth that goes as gm1, so against the pair it goes as
    gm_k / gm1. gm1 is the pair's gm/I times its current, so at fixed currents
    R goes as 1/r and F rises as the pair's gm/I falls.

    Equation 19 counts the pair as exactly 1, and the measured pair gives more
    than that, so the count of 1 would miss the measured hold term. The pair's
    own factor is therefore taken from the measurement, and F returns F0 at
    r = 1.

    Assumed: every other device keeps its gm/I and its current in proportion
    to the pair's; the pair's channel-noise coefficient does not move with its
    inversion level, as section 3.1 takes it; the noise bandwidth follows
    beta gm1 / CL; and each group's .noise share, flicker included, scales as
    its thermal noise would.
    """
    ratio = checked_positive("gm/I ratio", gm_over_id_ratio)
    share = pair_share(shares)
    return pair_noise_factor(first_cut_factor, shares) * (1.0 + (1.0 - share) / share / ratio)


def corner_currents(corners, scale=1.0):
    """Load and currents of each settling corner with its load scaled by scale.

    Each corner is a dict like TYPICAL. Returns the figures by corner name,
    the name of the corner that needs the most current, and the tail current
    from that corner.
    """
    factor = checked_positive("scale", scale)
    if isinstance(corners, dict) or not corners:
        raise ValueError(f"corners must be a sequence of corner dicts, got {corners!r}")
    figures = {}
    for corner in corners:
        name = _corner_name(corner)
        if name in figures:
            raise ValueError(f"corner {name} is given twice")
        load = factor * driven_load(_measured(corner, "load_capacitance"),
                                    checked_number(f"{name} output capacitance", corner.get("output_capacitance"),
                                                   minimum=0.0, allow_minimum=True))
        arguments = (STEP_VOLTAGE, load, SETTLING_TIME, SETTLING_ERROR, _measured(corner, "overdrive"),
                     _measured(corner, "feedback_factor"))
        figures[name] = {
            "load": load,
            "optimum_current": optimum_input_current(*arguments),
            "fixed_current": fixed_split_input_current(*arguments),
            "slewing_share": optimum_slewing_share(*arguments),
        }
    worst = max(figures, key=lambda name: figures[name]["optimum_current"])
    return {"corners": figures, "worst": worst, "tail_current": tail_current(figures[worst]["optimum_current"])}


def scaled_design(budget, first_cut, corners, shares, allowance, temperature, scale_step=None):
    """Design scaled from the first cut so that its noise meets budget (Vrms at the noise corner).

    Returns the scale, Cs and the driven load at the noise corner, the excess
    noise factors, the scaled noise terms, and the scaled settling corners
    with their tail current (see corner_currents).
    """
    sampled_power, hold_power = first_cut_noise(first_cut, temperature)
    needed = noise_scale(budget, sampled_power, hold_power, allowance)
    scale = needed
    if scale_step is not None:
        step = checked_positive("scale step", scale_step)
        scale = math.ceil(needed / step * (1.0 - 1e-12)) * step
    beta = first_cut["feedback_factor"]
    load_side = _measured(first_cut, "load_capacitance")
    own = checked_number(f"{_corner_name(first_cut)} output capacitance", first_cut.get("output_capacitance"),
                         minimum=0.0, allow_minimum=True)

    # F is referred to the load side alone, as the noise bench refers it, and taken at the first
    # cut's gm/I, which the scaling keeps.
    first_factor = excess_noise_factor(hold_power, beta, load_side, temperature)
    factor = excess_noise_factor_at(first_factor, shares, 1.0)
    hold_scaled = ota_noise_power(factor, scale * load_side, beta, temperature)
    sampled_scaled = sampled_power / scale

    design = {
        "needed_scale": needed,
        "scale": scale,
        "sampling_capacitance": scale * first_cut["sampling_capacitance"],
        "noise_corner_load": scale * driven_load(load_side, own),
        "first_cut_factor": first_factor,
        "pair_share": pair_share(shares),
        "pair_factor": pair_noise_factor(first_factor, shares),
        "excess_noise_factor": factor,
        "sampled_noise": math.sqrt(sampled_scaled),
        "hold_noise": math.sqrt(hold_scaled),
        "noise_total": scaled_noise(scale, sampled_power, hold_power, allowance),
    }
    design.update(corner_currents(corners, scale))
    return design


def _measured(record, key):
    if not isinstance(record, dict):
        raise ValueError(f"measured inputs must be a dict, got {record!r}")
    return checked_positive(f"{record.get('name', 'corner')} {key.replace('_', ' ')}", record.get(key))


def _corner_name(corner):
    if not isinstance(corner, dict):
        raise ValueError(f"a corner must be a dict, got {corner!r}")
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise ValueError(f"corner has no name: {corner!r}")
    return name


def _checked_feedback_factor(value):
    beta = checked_positive("feedback factor", value)
    if beta > 1.0:
        raise ValueError(f"feedback factor must not exceed 1, got {beta:g}")
    return beta


# DESIGN POINT

def design_point(budget=NOISE_AIM):
    """Settling at the first cut and the design scaled to meet budget, as dicts in SI units."""
    first_cut = corner_currents(SETTLING_CORNERS)
    scaled = scaled_design(budget, FIRST_CUT_NOISE, SETTLING_CORNERS, HOLD_NOISE_SHARES, NOISE_ALLOWANCE,
                           NOISE_TEMPERATURE, SCALE_STEP)
    scaled["drawn_sampling_capacitance"] = scaled["scale"] * FIRST_CUT_DRAWN_CS
    scaled["budget"] = budget
    return first_cut, scaled


def print_design_point(stream=sys.stdout, budget=NOISE_AIM):
    first_cut, scaled = design_point(budget)
    typical, slow = (first_cut["corners"][corner["name"]] for corner in SETTLING_CORNERS)
    scaled_typical, scaled_slow = (scaled["corners"][corner["name"]] for corner in SETTLING_CORNERS)
    measured = FIRST_CUT_NOISE
    n = settling_time_constants(SETTLING_ERROR)

    def columns(first, second, scale, unit, digits=1):
        return tuple(f"{value * scale:.{digits}f} {unit}".rstrip() for value in (first, second))

    def inputs(key, scale, unit, digits=1):
        return columns(TYPICAL[key], SLOW_HOT[key], scale, unit, digits)

    rows = [
        ("Settling inputs, first cut",),
        ("settling time t_s",) + columns(SETTLING_TIME, SETTLING_TIME, 1e9, "ns"),
        ("single-ended step V_step",) + columns(STEP_VOLTAGE, STEP_VOLTAGE, 1, "V", 2),
        ("time constants n = ln(1/e_ss)",) + columns(n, n, 1, "", 2),
        ("input-pair overdrive V_eff",) + inputs("overdrive", 1, "V", 2),
        ("feedback factor beta",) + inputs("feedback_factor", 1, "", 3),
        ("load side, from the OTA outward",) + inputs("load_capacitance", 1e12, "pF", 2),
        ("OTA output capacitance",) + inputs("output_capacitance", 1e12, "pF", 2),
        ("load per side C_L",) + columns(typical["load"], slow["load"], 1e12, "pF", 2),
        ("Settling results, first cut",),
        ("optimum input-device current",) + columns(typical["optimum_current"], slow["optimum_current"], 1e6, "uA"),
        ("optimum slewing share",) + columns(typical["slewing_share"], slow["slewing_share"], 100, "%"),
        ("fixed one-third split current",) + columns(typical["fixed_current"], slow["fixed_current"], 1e6, "uA"),
        (f"tail current, from {first_cut['worst']}", f"{first_cut['tail_current'] * 1e6:.0f} uA"),
        (),
        (f"Noise inputs, first cut at {measured['name']} and 85 C",),
        ("feedback factor beta", f"{measured['feedback_factor']:.4f}"),
        ("load side, from the OTA outward", f"{measured['load_capacitance'] * 1e12:.2f} pF"),
        ("OTA output capacitance", f"{measured['output_capacitance'] * 1e12:.2f} pF"),
        ("Cs per side", f"{measured['sampling_capacitance'] * 1e12:.3f} pF"),
        ("sampled term 2kT/(beta Cs)", f"{measured['sampled_noise'] * 1e6:.2f} uVrms"),
        ("hold-phase term (4/3) kT F/(beta C_L)", f"{measured['hold_noise'] * 1e6:.2f} uVrms"),
        ("total", f"{math.hypot(measured['sampled_noise'], measured['hold_noise']) * 1e6:.2f} uVrms"),
        ("excess noise factor F", f"{scaled['first_cut_factor']:.2f}"),
        ("input-pair share of the hold term", f"{scaled['pair_share'] * 100:.1f} %"),
        ("input pair's own factor F_pair", f"{scaled['pair_factor']:.2f}"),
        ("allowance", f"{NOISE_ALLOWANCE:.2e} V^2"),
        (f"Noise results, scaled for {scaled['budget'] * 1e6:.1f} uVrms",),
        ("scale s needed", f"{scaled['needed_scale']:.4f}"),
        (f"scale s, rounded up to {SCALE_STEP:g}", f"{scaled['scale']:.4f}"),
        ("Cs drawn", f"{scaled['drawn_sampling_capacitance'] * 1e12:.3f} pF"),
        (f"Cs per side at {measured['name']}", f"{scaled['sampling_capacitance'] * 1e12:.3f} pF"),
        (f"load per side C_L at {measured['name']}", f"{scaled['noise_corner_load'] * 1e12:.2f} pF"),
        ("excess noise factor F, gm/I kept", f"{scaled['excess_noise_factor']:.2f}"),
        ("sampled term", f"{scaled['sampled_noise'] * 1e6:.2f} uVrms"),
        ("hold-phase term", f"{scaled['hold_noise'] * 1e6:.2f} uVrms"),
        ("predicted total with the allowance", f"{scaled['noise_total'] * 1e6:.2f} uVrms"),
        ("load per side C_L",) + columns(scaled_typical["load"], scaled_slow["load"], 1e12, "pF", 2),
        ("optimum input-device current",) + columns(scaled_typical["optimum_current"],
                                                    scaled_slow["optimum_current"], 1e6, "uA"),
        (f"tail current, from {scaled['worst']}", f"{scaled['tail_current'] * 1e6:.0f} uA"),
    ]

    width = max(len(row[0]) for row in rows if row) + 2
    print(f"{'':<{width}}{TYPICAL['name']:>12}{SLOW_HOT['name']:>12}", file=stream)
    for row in rows:
        if len(row) == 3:
            print(f"  {row[0]:<{width - 2}}{row[1]:>12}{row[2]:>12}", file=stream)
        elif len(row) == 2:
            print(f"  {row[0]:<{width - 2}}{row[1]:>24}", file=stream)
        elif row:
            print(row[0], file=stream)
        else:
            print(file=stream)


if __name__ == "__main__":
    print_design_point()
