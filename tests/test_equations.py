"""Design relations."""

import math

import pytest
import sympy

from dibtap.equations import (cascode_snr, charge_injection, conductance_error, constant_gm, headroom, input_range,
                              settling)


def test_input_current_is_linear_in_the_node_shift():
    print("input current of a pair with beta 200 uA/V2, V_gt 0.3 V, shifted by 0.1 V")
    value = input_range.input_current().subs({input_range.beta: 2e-4, input_range.overdrive: 0.3, input_range.shift: 0.1})
    assert float(value) == pytest.approx(1.2e-5, rel=1e-12)


def test_peak_input_is_four_times_the_quiescent_current():
    print("peak input where the P device cuts off")
    assert sympy.simplify(input_range.peak_input() - 4 * input_range.quiescent) == 0


@pytest.mark.parametrize("index, n_share, p_share", [(0.5, 2.25, 0.25), (-0.5, 0.25, 2.25), (1.0, 4.0, 0.0)])
def test_currents_at_a_modulation_index(index, n_share, p_share):
    print(f"N and P currents at m = {index}")
    n_current, p_current = input_range.currents_against_index()
    values = {input_range.quiescent: 1.0, input_range.modulation_index: index}
    assert float(n_current.subs(values)) == pytest.approx(n_share, abs=1e-12)
    assert float(p_current.subs(values)) == pytest.approx(p_share, abs=1e-12)


@pytest.mark.parametrize("full_scale, index, expected", [(40.0, 1.0, 10.0), (40.0, 0.5, 20.0), (20.0, 1.0, 5.0)])
def test_quiescent_current_for_a_full_scale_input(full_scale, index, expected):
    print(f"J for a full scale of {full_scale} uA at m = {index}")
    assert input_range.quiescent_function()(full_scale, index) == pytest.approx(expected, rel=1e-12)


def test_memory_supply_with_unequal_thresholds():
    print("vmem for V_tN 0.8 V, V_tP 0.95 V and V_gt 0.27 V")
    value = input_range.memory_supply().subs({input_range.n_threshold: 0.8, input_range.p_threshold: 0.95,
                                              input_range.overdrive: 0.27})
    assert float(value) == pytest.approx(2.29, abs=1e-12)


@pytest.mark.parametrize("shift", [0.0, 0.1, 0.25])
def test_total_transconductance_is_constant_for_equal_beta(shift):
    print(f"G_m at beta 100 uA/V2 each, V_gt 0.3 V, shifted by {shift} V")
    values = {constant_gm.n_beta: 1e-4, constant_gm.p_beta: 1e-4, constant_gm.overdrive: 0.3, constant_gm.shift: shift}
    assert float(constant_gm.total_transconductance().subs(values)) == pytest.approx(6e-5, rel=1e-12)


def test_total_transconductance_moves_for_unequal_beta():
    print("G_m at beta_N 200 and beta_P 100 uA/V2, V_gt 0.3 V, shifted by 0.1 V")
    values = {constant_gm.n_beta: 2e-4, constant_gm.p_beta: 1e-4, constant_gm.overdrive: 0.3, constant_gm.shift: 0.1}
    assert float(constant_gm.total_transconductance().subs(values)) == pytest.approx(1e-4, rel=1e-12)
    assert sympy.simplify(constant_gm.transconductance_slope() - (constant_gm.n_beta - constant_gm.p_beta)) == 0


@pytest.mark.parametrize("n_density, p_density, expected", [(0.77, 0.3, 0.77 / 0.3), (0.3, 0.77, 0.3 / 0.77)])
def test_width_ratio_equalises_the_current_per_unit(n_density, p_density, expected):
    print(f"W_P / W_N for {n_density} and {p_density} uA/um at the same overdrive")
    assert constant_gm.width_ratio_function()(n_density, p_density) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("cascode, expected", [(0.1, (0.7 / 0.8) ** 2), (0.4, 0.25), (0.0, 1.0)])
def test_cascode_snr_ratio(cascode, expected):
    from dibtap.equations.cascode_snr import snr_ratio_function

    print(f"SNR ratio of a cascoded memory with V_t 0.8 V and V_gtc {cascode} V")
    assert snr_ratio_function()(0.8, cascode) == pytest.approx(expected, rel=1e-12)


def test_cascode_snr_ratio_is_independent_of_the_capacitance_and_index():
    from dibtap.equations import cascode_snr

    print("checking that C_g, kT and m drop out of the SNR ratio")
    symbols = cascode_snr.snr_ratio().free_symbols
    assert {cascode_snr.gate_capacitance, cascode_snr.boltzmann_temperature, cascode_snr.modulation_index}.isdisjoint(symbols)


# Headroom of the cascode windows

WINDOW_POINT = {headroom.threshold: 0.8, headroom.overdrive: 0.27, headroom.cascode_overdrive: 0.1,
                headroom.cascode_threshold: 0.95, headroom.modulation_index: 0.5, headroom.memory_supply: 2.3}


def test_n_window_edges():
    print("N window at V_t 0.8, V_gt 0.27, V_gtc 0.1, V_tc 0.95 V and m 0.5")
    low, high = (float(edge.subs(WINDOW_POINT)) for edge in headroom.n_window())
    assert low == pytest.approx(0.27 * 1.5 + 0.1 + 0.95, abs=1e-12)
    assert high == pytest.approx(0.8 + 0.27 * 0.5 + 0.95, abs=1e-12)


def test_p_window_is_mirrored_from_the_memory_supply():
    print("P window mirrored from vmem 2.3 V at the same point")
    low, high = (float(edge.subs(WINDOW_POINT)) for edge in headroom.p_window())
    assert low == pytest.approx(2.3 - (0.8 + 0.27 * 0.5 + 0.95), abs=1e-12)
    assert high == pytest.approx(2.3 - (0.27 * 1.5 + 0.1 + 0.95), abs=1e-12)


def test_window_closes_at_the_overdrive_limit():
    print("window width at the overdrive limit for V_t 0.8 V, V_gtc 0.1 V, m 0.5, no spread")

    # Solve V_t + V_gt (1 - m) = V_gt (1 + m) + V_gtc for V_gt
    limit = (0.8 - 0.1) / (2 * 0.5)
    assert float(headroom.overdrive_limit().subs(WINDOW_POINT).subs(headroom.spread, 0)) == pytest.approx(limit, rel=1e-12)
    assert headroom.overdrive_function()(0.8, 0.0, 0.1, 0.5) == pytest.approx(limit, rel=1e-12)

    width = headroom.window_width().subs({name: value for name, value in WINDOW_POINT.items() if name != headroom.overdrive})
    print(f"  limit {limit:.3f} V, width there {float(width.subs(headroom.overdrive, limit)):.3e} V")
    assert float(width.subs(headroom.overdrive, limit)) == pytest.approx(0.0, abs=1e-12)
    assert float(width.subs(headroom.overdrive, limit - 0.1)) == pytest.approx(0.1, abs=1e-12)


def test_window_function_at_table_values():
    print("window edges for V_dsat 0.3, V_gsc 1.1 and 1.15, V_d 1.2, V_dsatc 0.12 V")
    low, high = headroom.window_function()(0.3, 1.1, 1.2, 0.12, 1.15)
    assert low == pytest.approx(0.3 + 1.1, abs=1e-12)
    assert high == pytest.approx(1.2 - 0.12 + 1.15, abs=1e-12)
    assert (low, high) == pytest.approx((1.4, 2.23), abs=1e-12)


def test_window_function_rejects_garbled_input():
    print("window edges for a string and for NaN in place of V_dsat")
    with pytest.raises(TypeError):
        headroom.window_function()("0.3", 1.1, 1.2, 0.12, 1.15)
    low, high = headroom.window_function()(float("nan"), 1.1, 1.2, 0.12, 1.15)
    assert math.isnan(low)
    assert high == pytest.approx(2.23, abs=1e-12)


# Conductance error

MEMORY_GM, MEMORY_GDS = 200e-6, 2e-6
CASCODE_GM, CASCODE_GMB, CASCODE_GDS = 200e-6, 40e-6, 4.8e-6
GATE_C, DRAIN_GATE_C = 1e-12, 10e-15


def conductance_point(drain_gate_c):
    return {conductance_error.memory_gm: MEMORY_GM, conductance_error.memory_gds: MEMORY_GDS,
            conductance_error.cascode_gm: CASCODE_GM, conductance_error.cascode_gmb: CASCODE_GMB,
            conductance_error.cascode_gds: CASCODE_GDS, conductance_error.gate_capacitance: GATE_C,
            conductance_error.drain_gate_capacitance: drain_gate_c}


def hand_output_conductance(drain_gate_c):
    # Couple the held gate to the memory drain, then balance the drain node
    coupling = drain_gate_c / (GATE_C + drain_gate_c)
    memory_conductance = MEMORY_GDS + MEMORY_GM * coupling
    drain_per_volt = CASCODE_GDS / (CASCODE_GDS + CASCODE_GM + CASCODE_GMB + memory_conductance)
    return memory_conductance * drain_per_volt


def test_output_conductance_without_drain_gate_coupling():
    print("output conductance with C_dg 0 against g_ds g_dsc / (g_mc + g_mbc + g_dsc + g_ds)")
    expected = MEMORY_GDS * CASCODE_GDS / (CASCODE_GM + CASCODE_GMB + CASCODE_GDS + MEMORY_GDS)
    value = float(conductance_error.output_conductance().subs(conductance_point(0)))
    print(f"  {value:.4e} S against {expected:.4e} S")
    assert value == pytest.approx(expected, rel=1e-12)


def test_output_conductance_rises_with_drain_gate_coupling():
    print("output conductance with C_dg 10 fF on C_g 1 pF at a cascode gain of 50")
    exact = float(conductance_error.output_conductance().subs(conductance_point(DRAIN_GATE_C)))
    assert exact == pytest.approx(hand_output_conductance(DRAIN_GATE_C), rel=1e-12)

    rise = exact - float(conductance_error.output_conductance().subs(conductance_point(0)))
    gain = (CASCODE_GM + CASCODE_GMB) / CASCODE_GDS
    expected_rise = MEMORY_GM * DRAIN_GATE_C / (GATE_C + DRAIN_GATE_C) / gain
    print(f"  rise {rise:.4e} S against g_m C_dg / (C_g + C_dg) / A_c = {expected_rise:.4e} S")
    assert rise > 0
    assert rise == pytest.approx(expected_rise, rel=0.05)


def test_approximate_output_conductance_at_a_cascode_gain_of_50():
    print("approximate against exact output conductance at A_c 50")
    gain = (CASCODE_GM + CASCODE_GMB) / CASCODE_GDS
    values = conductance_point(DRAIN_GATE_C) | {conductance_error.cascode_gain: gain}
    approximate = float(conductance_error.approximate_output_conductance().subs(values))
    exact = float(conductance_error.output_conductance().subs(values))
    print(f"  {approximate:.4e} S against {exact:.4e} S")
    assert approximate == pytest.approx((MEMORY_GDS + MEMORY_GM * DRAIN_GATE_C / (GATE_C + DRAIN_GATE_C)) / 50, rel=1e-12)
    assert approximate == pytest.approx(exact, rel=0.04)


def test_output_conductance_function_at_one_point():
    print("lambdified output conductance at the C_dg 10 fF point")
    value = conductance_error.output_conductance_function()(MEMORY_GM, MEMORY_GDS, CASCODE_GM, CASCODE_GMB, CASCODE_GDS,
                                                            GATE_C, DRAIN_GATE_C)
    assert value == pytest.approx(hand_output_conductance(DRAIN_GATE_C), rel=1e-12)


def test_output_conductance_function_rejects_garbled_input():
    print("lambdified output conductance for a string and for NaN in place of g_ds")
    function = conductance_error.output_conductance_function()
    with pytest.raises(TypeError):
        function(MEMORY_GM, "2e-6", CASCODE_GM, CASCODE_GMB, CASCODE_GDS, GATE_C, DRAIN_GATE_C)
    assert math.isnan(function(MEMORY_GM, float("nan"), CASCODE_GM, CASCODE_GMB, CASCODE_GDS, GATE_C, DRAIN_GATE_C))


TOTAL_GDS, TOTAL_GM, GAIN = 4e-6, 400e-6, 50.0
SQUARE_LAW_POINT = {conductance_error.quiescent_gds: TOTAL_GDS, conductance_error.transconductance: TOTAL_GM,
                    conductance_error.gate_capacitance: GATE_C, conductance_error.drain_gate_capacitance: DRAIN_GATE_C,
                    conductance_error.cascode_gain: GAIN}


def test_square_law_error_terms():
    print("fixed and m^2 terms of the square-law error at G_ds 4 uS, G_m 400 uS, C_dg 10 fF, A_c 50")
    coupling = DRAIN_GATE_C / (GATE_C + DRAIN_GATE_C)
    fixed, square = (float(term.subs(SQUARE_LAW_POINT)) for term in conductance_error.error_terms())
    expected_fixed = -2 * (TOTAL_GDS / TOTAL_GM + coupling) / GAIN
    expected_square = -2 * (3 * TOTAL_GDS / TOTAL_GM + coupling) / GAIN
    print(f"  fixed {fixed:.4e} against {expected_fixed:.4e}, m^2 {square:.4e} against {expected_square:.4e}")
    assert fixed == pytest.approx(expected_fixed, rel=1e-12)
    assert square == pytest.approx(expected_square, rel=1e-12)
    at_rest = float(conductance_error.square_law_error().subs(SQUARE_LAW_POINT).subs(conductance_error.modulation_index, 0))
    assert at_rest == pytest.approx(expected_fixed, rel=1e-12)


@pytest.mark.parametrize("index", [0.0, 0.5, 1.0])
def test_square_law_error_from_the_two_sides(index):
    print(f"square-law error at m = {index} summed over the N and P sides")
    coupling = DRAIN_GATE_C / (GATE_C + DRAIN_GATE_C)

    # Scale each side's g_ds with its current, g_m with its root and A_c with the inverse root
    conductance = 0.0
    for share in (1 + index, 1 - index):
        side_gds = TOTAL_GDS / 2 * share**2
        side_gm = TOTAL_GM / 2 * share
        conductance += (side_gds + side_gm * coupling) * share / GAIN
    expected = conductance * -2 / TOTAL_GM

    value = float(conductance_error.square_law_error().subs(SQUARE_LAW_POINT).subs(conductance_error.modulation_index, index))
    print(f"  {value:.4e} against {expected:.4e}")
    assert value == pytest.approx(expected, rel=1e-12)
    assert value < 0


# Charge injection

INJECTION = {"g_m": 100e-6, "G_m": 200e-6, "C_g": 1e-12, "C_ch": 5e-15, "C_ov": 0.5e-15, "gamma": 0.2,
             "V_H": 3.3, "V_L": 0.0, "V_X": 1.07, "V_t0": 0.8}


def injection_point(split, ratio):
    symbols = {"g_m": charge_injection.memory_gm, "G_m": charge_injection.transconductance,
               "C_g": charge_injection.gate_capacitance, "C_ch": charge_injection.channel_capacitance,
               "C_ov": charge_injection.overlap_capacitance, "gamma": charge_injection.body_slope,
               "V_H": charge_injection.high, "V_L": charge_injection.low, "V_X": charge_injection.quiescent_gate,
               "V_t0": charge_injection.threshold}
    values = {symbols[name]: value for name, value in INJECTION.items()}
    return values | {charge_injection.split: split, charge_injection.dummy_ratio: ratio}


def hand_current_error(current, split, ratio):
    # Find the channel charge at the sampled gate voltage, with the body effect on V_t
    gate = INJECTION["V_X"] + current / INJECTION["G_m"]
    threshold = INJECTION["V_t0"] + INJECTION["gamma"] * (gate - INJECTION["V_X"])
    channel = INJECTION["C_ch"] * (INJECTION["V_H"] - gate - threshold)

    # Add the switch's share and falling overlap, then the dummy's share and two rising overlaps
    clock = INJECTION["V_H"] - INJECTION["V_L"]
    charge = -split * channel - INJECTION["C_ov"] * clock + ratio * channel + 2 * ratio * INJECTION["C_ov"] * clock
    return INJECTION["g_m"] * charge / INJECTION["C_g"]


@pytest.mark.parametrize("split", [0.3, 0.5, 0.7])
def test_relative_error_vanishes_for_a_matched_dummy(split):
    print(f"relative error for f = r = {split}")
    assert float(charge_injection.relative_error().subs(injection_point(split, split))) == pytest.approx(0.0, abs=1e-15)


def test_relative_error_at_a_hand_point():
    print("relative error for f 0.6, r 0.5, C_ch 5 fF, gamma 0.2, g_m 100 uS, G_m 200 uS, C_g 1 pF")
    value = float(charge_injection.relative_error().subs(injection_point(0.6, 0.5)))
    closed_form = 100e-6 * (0.6 - 0.5) * 5e-15 * (1 + 0.2) / (200e-6 * 1e-12)
    slope = (hand_current_error(1e-6, 0.6, 0.5) - hand_current_error(-1e-6, 0.6, 0.5)) / 2e-6
    print(f"  {value:.4e} against {closed_form:.4e} and a slope of {slope:.4e} from the charge")
    assert value > 0
    assert value == pytest.approx(closed_form, rel=1e-12)
    assert value == pytest.approx(slope, rel=1e-6)


def test_relative_error_function_at_one_point():
    print("lambdified relative error at the f 0.6, r 0.5 point")
    value = charge_injection.relative_error_function()(100e-6, 200e-6, 1e-12, 5e-15, 0.2, 0.6, 0.5)
    assert value == pytest.approx(3e-4, rel=1e-12)


def test_relative_error_function_rejects_garbled_input():
    print("lambdified relative error for a string and for NaN in place of f")
    function = charge_injection.relative_error_function()
    with pytest.raises(TypeError):
        function(100e-6, 200e-6, 1e-12, 5e-15, 0.2, "0.6", 0.5)
    assert math.isnan(function(100e-6, 200e-6, 1e-12, 5e-15, 0.2, float("nan"), 0.5))


@pytest.mark.parametrize("split, ratio", [(0.6, 0.5), (0.4, 0.4), (0.6, 0.6), (0.5, 0.3)])
def test_constant_error_term(split, ratio):
    print(f"constant error term for f {split}, r {ratio}, V_H 3.3 V, V_L 0, V_X 1.07 V, V_t0 0.8 V")
    clock = 3.3 - 0.0
    channel_term = (ratio - split) * 5e-15 * (3.3 - 1.07 - 0.8)
    overlap_term = (2 * ratio - 1) * 0.5e-15 * clock
    expected = (channel_term + overlap_term) * 100e-6 / 1e-12

    value = float(charge_injection.error_terms()[0].subs(injection_point(split, ratio)))
    print(f"  {value:.4e} A against {expected:.4e} A")
    assert value == pytest.approx(expected, rel=1e-12)
    assert value == pytest.approx(hand_current_error(0.0, split, ratio), rel=1e-12)
    offset = charge_injection.offset_function()(100e-6, 1e-12, 5e-15, 0.5e-15, 3.3, 0.0, 1.07, 0.8, split, ratio)
    assert offset == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ratio, sign", [(0.4, -1), (0.5, 0), (0.6, 1)])
def test_overlap_term_sign(ratio, sign):
    print(f"overlap term alone (f = r = {ratio}) against (2r - 1) C_ov (V_H - V_L) g_m / C_g")
    expected = (2 * ratio - 1) * 0.5e-15 * (3.3 - 0.0) * 100e-6 / 1e-12
    value = float(charge_injection.error_terms()[0].subs(injection_point(ratio, ratio)))
    assert value == pytest.approx(expected, rel=1e-12, abs=1e-20)
    assert (value > 1e-20) - (value < -1e-20) == sign


# Settling of the sampling memory

SETTLING = {"g_m": 100e-6, "g_s": 40e-6, "C_g": 1e-12, "C_d": 0.5e-12}


def settling_point():
    return {settling.transconductance: SETTLING["g_m"], settling.switch_conductance: SETTLING["g_s"],
            settling.gate_capacitance: SETTLING["C_g"], settling.drain_capacitance: SETTLING["C_d"]}


def test_natural_frequency_and_quality_factor():
    print("omega_o and Q at g_m 100 uS, g_s 40 uS, C_g 1 pF, C_d 0.5 pF")
    g_m, g_s, c_g, c_d = SETTLING.values()

    # Take the denominator C_g C_d / g_s s^2 + (C_g + C_d) s + g_m from the two node equations
    leading, middle, constant = c_g * c_d / g_s, c_g + c_d, g_m
    omega = math.sqrt(constant / leading)
    quality = math.sqrt(constant * leading) / middle
    assert omega == pytest.approx(math.sqrt(g_m * g_s / (c_g * c_d)), rel=1e-12)
    assert quality == pytest.approx(math.sqrt(g_m * c_g * c_d / g_s) / (c_g + c_d), rel=1e-12)

    print(f"  omega_o {omega:.4e} rad/s, Q {quality:.4f}")
    assert float(settling.natural_frequency().subs(settling_point())) == pytest.approx(omega, rel=1e-12)
    assert float(settling.quality_factor().subs(settling_point())) == pytest.approx(quality, rel=1e-12)


def test_transfer_at_dc_and_at_the_natural_frequency():
    print("transfer is 1 at DC and Q in magnitude at omega_o")
    g_m, g_s, c_g, c_d = SETTLING.values()
    omega = math.sqrt(g_m * g_s / (c_g * c_d))
    quality = math.sqrt(g_m * c_g * c_d / g_s) / (c_g + c_d)
    transfer = settling.transfer().subs(settling_point())
    assert complex(transfer.subs(settling.frequency, 0)) == pytest.approx(1.0, abs=1e-12)
    assert abs(complex(transfer.subs(settling.frequency, 1j * omega))) == pytest.approx(quality, rel=1e-9)


def test_poles_match_the_denominator():
    print("sum and product of the poles against the denominator's coefficients")
    g_m, g_s, c_g, c_d = SETTLING.values()
    first, second = settling.poles(g_m, g_s, c_g, c_d)
    assert (first * second).real == pytest.approx(g_m * g_s / (c_g * c_d), rel=1e-9)
    assert (first + second).real == pytest.approx(-(c_g + c_d) * g_s / (c_g * c_d), rel=1e-9)


def test_settling_time_approaches_first_order():
    print("settling to 1e-3 with g_s 1 S and C_d 1 fF against ln(1000) C_g / g_m")
    expected = math.log(1000) * 1e-12 / 100e-6
    value = settling.settling_time(100e-6, 1.0, 1e-12, 1e-15)
    print(f"  {value * 1e9:.3f} ns against {expected * 1e9:.3f} ns")
    assert value == pytest.approx(expected, rel=0.01)


def test_settling_time_underdamped():
    print("settling to 1e-3 at Q 1 (g_m 100 uS, g_s 25 uS, C_g = C_d = 1 pF)")
    g_m, g_s, c_g, c_d = 100e-6, 25e-6, 1e-12, 1e-12
    assert math.sqrt(g_m * c_g * c_d / g_s) / (c_g + c_d) == pytest.approx(1.0, rel=1e-12)
    value = settling.settling_time(g_m, g_s, c_g, c_d)

    # Bracket it by the envelope (omega_o / omega_d) exp(-sigma t), which the ringing touches every half period
    sigma = (c_g + c_d) * g_s / (2 * c_g * c_d)
    omega = math.sqrt(g_m * g_s / (c_g * c_d))
    damped = math.sqrt(omega**2 - sigma**2)
    envelope = math.log(omega / damped / 1e-3) / sigma
    print(f"  {value * 1e9:.1f} ns, envelope reaches 1e-3 at {envelope * 1e9:.1f} ns")
    assert math.isfinite(value) and value > 0
    assert envelope - math.pi / damped <= value <= envelope


def test_settling_time_grows_with_accuracy():
    print("settling to 1e-3 takes longer than to 1e-2")
    coarse = settling.settling_time(100e-6, 40e-6, 1e-12, 0.5e-12, accuracy=1e-2)
    fine = settling.settling_time(100e-6, 40e-6, 1e-12, 0.5e-12, accuracy=1e-3)
    print(f"  {coarse * 1e9:.1f} ns and {fine * 1e9:.1f} ns")
    assert fine > coarse


def test_settling_time_rejects_garbled_input():
    print("settling time for a string and for NaN in place of g_m")
    with pytest.raises(TypeError):
        settling.settling_time("1e-4", 40e-6, 1e-12, 0.5e-12)

    with pytest.raises(ValueError, match="positive finite"):
        settling.settling_time(float("nan"), 40e-6, 1e-12, 0.5e-12)


# SNR of the cascoded memory

BOLTZMANN_TEMPERATURE = 1.380649e-23 * 300.15
SNR_POINT = {cascode_snr.modulation_index: 0.5, cascode_snr.gate_capacitance: 0.42e-12, cascode_snr.noise_factor: 1,
             cascode_snr.boltzmann_temperature: BOLTZMANN_TEMPERATURE}


def hand_signal_to_noise():
    return (0.5 * 0.266) ** 2 / ((2 / 3) * BOLTZMANN_TEMPERATURE / 0.42e-12)


def test_signal_to_noise_at_one_point():
    print("SNR at m 0.5, V_gt 0.266 V, C_g 0.42 pF, m_th 1, 300.15 K")
    overdrive = sympy.Symbol("V_gt", positive=True)
    value = float(cascode_snr.signal_to_noise(overdrive).subs(SNR_POINT).subs(overdrive, 0.266))
    print(f"  {10 * math.log10(value):.2f} dB against {10 * math.log10(hand_signal_to_noise()):.2f} dB")
    assert value == pytest.approx(hand_signal_to_noise(), rel=1e-12)


def test_cascoded_full_scale_snr():
    print("full-scale SNR of the cascoded memory at V_t 0.8 V, V_gtc 0.1 V, C_g 0.42 pF")
    expected = (0.8 - 0.1) ** 2 / ((8 / 3) * BOLTZMANN_TEMPERATURE / 0.42e-12)
    values = SNR_POINT | {cascode_snr.threshold: 0.8, cascode_snr.cascode_overdrive: 0.1}
    assert float(cascode_snr.cascoded_full_scale_snr().subs(values)) == pytest.approx(expected, rel=1e-12)


def test_tap_snr_of_a_sine_equals_the_peak_figure_of_one_half():
    print("differential tap SNR of a sine: (2 m V_gt)^2 / 2 over twice one half's noise")
    overdrive = sympy.Symbol("V_gt", positive=True)
    assert sympy.simplify(cascode_snr.tap_snr() - cascode_snr.signal_to_noise(overdrive)) == 0
    noise = (2 / 3) * BOLTZMANN_TEMPERATURE / 0.42e-12
    hand = (2 * 0.5 * 0.266) ** 2 / 2 / (2 * noise)
    value = float(cascode_snr.tap_snr().subs(SNR_POINT).subs(overdrive, 0.266))
    assert value == pytest.approx(hand, rel=1e-12)


def test_tap_snr_function_at_one_point():
    print("lambdified tap SNR at the same point")
    value = cascode_snr.tap_snr_function()(0.5, 0.266, 0.42e-12, 1, BOLTZMANN_TEMPERATURE)
    assert value == pytest.approx(hand_signal_to_noise(), rel=1e-12)


def test_tap_snr_function_rejects_garbled_input():
    print("lambdified tap SNR for a string and for NaN in place of m")
    function = cascode_snr.tap_snr_function()
    with pytest.raises(TypeError):
        function("0.5", 0.266, 0.42e-12, 1, BOLTZMANN_TEMPERATURE)
    assert math.isnan(function(float("nan"), 0.266, 0.42e-12, 1, BOLTZMANN_TEMPERATURE))
