"""Design relations."""

import pytest
import sympy

from dibtap.equations import constant_gm, input_range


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
