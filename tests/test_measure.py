"""Waveform measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dibtap.measure import (
    code_figures,
    coefficient,
    inl_lsb,
    BOLTZMANN_J_PER_K,
    MeasureError,
    coherent_cycles,
    fft_figures,
    first_settled,
    gate_switch_noise,
    held_samples,
    held_spread,
    integrate_spectrum,
    ktc_hand_v2,
    main,
    noise_figures,
    read_noise_totals,
    read_transfer,
    read_waveform,
    settle_figures,
    settling_time_ns,
    sndr_db,
    switch_noise_v2,
    thd_db,
    random_amplitude,
)
from dibtap.sim import parse_figures


def settling_record(errors):
    times = np.arange(len(errors)) * 0.26
    return times, 20.0 * (1.0 + np.asarray(errors))


@pytest.mark.parametrize("error, expected", [(0.00099, 0.26), (0.00101, 0.52)])
def test_first_sample_within_the_band(error, expected):
    times, samples = settling_record([0.5, error, 0.0, 0.0, 0.0, 0.0])
    print(f"settling a record whose second sample is off by {error:.3%}")
    time, settled = first_settled(times, samples)
    assert time == pytest.approx(expected) and settled == pytest.approx(20.0)


def test_late_excursion_moves_the_time():
    times, samples = settling_record([0.5, 0.0, 0.0, 0.002, 0.0, 0.0, 0.0])
    print("settling a record that leaves the band once after settling early")
    assert first_settled(times, samples)[0] == pytest.approx(4 * 0.26)


def test_record_settled_from_the_start():
    times, samples = settling_record([0.0] * 5)
    print("settling a record that starts settled")
    assert first_settled(times, samples)[0] == 0.0


def test_record_still_moving_fails():
    times, samples = settling_record([0.5, 0.2, 0.1, 0.05, 0.02, 0.01])
    print("settling a record whose last samples still move by 1 to 5 %")
    with pytest.raises(MeasureError, match="not within"):
        first_settled(times, samples)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1.0], [1.0], "same non-zero length"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 1.0, 1.0, 1.0], "NaN"),
    ([0.0, 2.0, 1.0, 3.0, 4.0], [1.0] * 5, "do not rise"),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], "more than 3"),
    ([], [], "same non-zero length"),
])
def test_garbled_record_fails(times, values, message):
    print("settling a garbled record:", times, values)
    with pytest.raises(MeasureError, match=message):
        first_settled(times, values)


def test_held_samples_average_each_window():
    times = np.linspace(0.0, 10.0, 1001)
    values = np.where(times < 5.0, 1.0, 3.0)
    print("averaging a step over a window before and one after it")
    assert held_samples(times, values, [(1.0, 4.0), (6.0, 9.0)]) == pytest.approx([1.0, 3.0])


def test_window_without_points_fails():
    print("averaging over a window beyond the record")
    with pytest.raises(MeasureError, match="fewer than two points"):
        held_samples([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [(5.0, 6.0)])


def sine_record(tones, count=32, cycles=3):
    """Unit sine of cycles cycles plus (bin, amplitude) tones, each at its own phase."""
    index = np.arange(count)
    record = np.sin(2 * np.pi * cycles * index / count) + 0.2
    for number, (frequency_bin, amplitude) in enumerate(tones):
        record += amplitude * np.cos(2 * np.pi * frequency_bin * index / count + 0.7 * (number + 1))
    return record


@pytest.mark.parametrize("harmonic, folded_bin", [(3, 9), (7, 11)])
def test_thd_of_one_harmonic(harmonic, folded_bin):
    amplitude = 10 ** (-40 / 20)
    print(f"THD of harmonic {harmonic} at bin {harmonic * 3}, folded to bin {folded_bin}, at -40 dBc")
    assert thd_db(sine_record([(harmonic * 3, amplitude)]), 3) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("level", [-47.9, -48.1])
def test_thd_either_side_of_the_limit(level):
    print(f"THD of a third harmonic at {level} dBc against the -48 dB limit")
    thd = thd_db(sine_record([(9, 10 ** (level / 20))]), 3)
    assert thd == pytest.approx(level, abs=0.01) and (thd > -48.0) == (level > -48.0)


@pytest.mark.parametrize("tones, expected", [
    ([(7, 0.01)], 10 * math.log10(0.5 / 0.5e-4)),
    ([(7, 0.01), (9, 0.01)], 10 * math.log10(0.5 / 1e-4)),
    # The Nyquist bin keeps only the cosine part of a tone, here at a phase of 0.7
    ([(16, 0.01)], 10 * math.log10(0.5 / (1e-4 * math.cos(0.7) ** 2))),
])
def test_sndr_against_added_tones(tones, expected):
    print(f"SNDR of a sine with tones {tones}, expecting {expected:.2f} dB")
    assert sndr_db(sine_record(tones), 3) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("amplitude", [0.99, 1.01])
def test_tone_beside_the_fundamental(amplitude):
    print(f"SNDR of a sine with a tone at bin 7 of {amplitude} times its amplitude")
    if amplitude < 1:
        assert sndr_db(sine_record([(7, amplitude)]), 3) == pytest.approx(-20 * math.log10(amplitude), abs=0.01)
    else:
        with pytest.raises(MeasureError, match="not the largest"):
            sndr_db(sine_record([(7, amplitude)]), 3)


@pytest.mark.parametrize("samples, message", [
    (sine_record([(7, 1.5)]), "not the largest"),
    (np.full(32, 0.5), "fundamental is zero"),
    (np.where(np.arange(32) == 5, math.nan, sine_record([])), "NaN"),
    (sine_record([], count=7, cycles=3), "at least 8"),
])
def test_garbled_spectrum_fails(samples, message):
    print(f"THD and SNDR of a record that must fail with '{message}'")
    for measure in (thd_db, sndr_db):
        with pytest.raises(MeasureError, match=message):
            measure(samples, 3)


@pytest.mark.parametrize("count, cycles, message", [
    (32, 3.0, None),
    (32, 3 + 0.9e-6, None),
    (32, 3 + 1.1e-6, "not a whole number"),
    (32, 3.3, "not a whole number"),
    (32, 4, "even"),
    (30, 9, "share a factor"),
    (32, 17, "between 0 and 16"),
])
def test_coherent_cycles(count, cycles, message):
    sample_hz = 3.84e6
    print(f"coherence of {cycles} cycles in {count} samples")
    if message is None:
        assert coherent_cycles(count, cycles * sample_hz / count, sample_hz) == 3
    else:
        with pytest.raises(MeasureError, match=message):
            coherent_cycles(count, cycles * sample_hz / count, sample_hz)


def fft_log_figures(count=32, cycles=3):
    record = sine_record([(9, 10 ** (-50 / 20)), (7, 10 ** (-60 / 20))], count=count, cycles=cycles)
    figures = {f"held{index}": [0.0, value] for index, value in enumerate(record)}
    figures.update(input_hz=[cycles * 3.84e6 / count], sample_hz=[3.84e6])
    return figures


def test_fft_figures_from_the_bench():
    print("THD and SNDR from a bench's held samples, each printed twice")
    figures = fft_figures(fft_log_figures())
    assert figures["thd_db"] == pytest.approx(-50.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(1e-5 + 1e-6), abs=0.01)


@pytest.mark.parametrize("garble, message", [
    (lambda figures: figures.pop("held31"), "not a whole number"),
    (lambda figures: figures.pop("held5"), "without gaps"),
    (lambda figures: figures.update(held32=figures.pop("held12")), "without gaps"),
    (lambda figures: [figures.pop(f"held{index}") for index in range(32)], "no held samples"),
    (lambda figures: figures["held3"].append(math.nan), "NaN"),
    (lambda figures: figures.pop("input_hz"), "no input_hz"),
    (lambda figures: figures.pop("sample_hz"), "no sample_hz"),
])
def test_garbled_fft_figures_fail(garble, message):
    figures = fft_log_figures()
    garble(figures)
    print(f"fft figures that must fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        fft_figures(figures)


def first_order(start=10e-9, tau=1e-9, before=0.2, after=1.4, stop=40e-9):
    times = np.arange(0.0, stop, 1e-12)
    values = np.where(times < start, before, after + (before - after) * np.exp(-(times - start) / tau))
    return times, values


@pytest.mark.parametrize("before, after", [(0.2, 1.4), (1.4, 0.2)])
def test_first_order_step_settles_in_tau_ln_1000(before, after):
    print(f"settling of a first-order step from {before} to {after} with tau = 1 ns")
    times, values = first_order(before=before, after=after)
    assert settling_time_ns(times, values, 10e-9, 30e-9) == pytest.approx(math.log(1000), rel=0.01)


@pytest.mark.parametrize("excursion, expected", [
    (0.00101, 10.5 + 0.5 * 0.01 / 1.01),
    (0.00099, 0.1 * 0.999),
])
def test_late_excursion_either_side_of_the_band(excursion, expected):
    times = np.array([0.0, 10.0, 10.1, 20.0, 20.5, 21.0, 30.0]) * 1e-9
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0 + excursion, 1.0, 1.0])
    print(f"settling of an ideal step with a late excursion of {excursion:.3%}")
    assert settling_time_ns(times, values, 10e-9, 30e-9) == pytest.approx(expected, rel=1e-9)


def test_pedestal_after_the_window_is_ignored():
    times, values = first_order(stop=50e-9)
    clean = settling_time_ns(times, values, 10e-9, 30e-9)
    values = np.where(times > 30.5e-9, values + 0.3, values)
    print("settling of a first-order step with a 25 % pedestal 0.5 ns after the window")
    assert settling_time_ns(times, values, 10e-9, 30e-9) == clean


def test_band_as_wide_as_the_step_gives_zero():
    times, values = first_order()
    print("settling into a band as wide as the step")
    assert settling_time_ns(times, values, 10e-9, 30e-9, band=1.0) == 0.0


@pytest.mark.parametrize("step_sign", [1.0, -1.0])
@pytest.mark.parametrize("drift_sign", [1.0, -1.0])
@pytest.mark.parametrize("drift, settles", [(0.00099, True), (0.00101, False)])
def test_drift_in_the_last_10_ns_either_side_of_the_band(step_sign, drift_sign, drift, settles):
    times = np.array([0.0, 10.0, 10.1, 30.0, 40.0, 45.0]) * 1e-9
    values = step_sign * np.array([0.0, 0.0, 1.0, 1.0, 1.0 + drift_sign * drift, 1.0 + drift_sign * drift])
    print(f"settling of a step of sign {step_sign:+g} that drifts by {drift_sign * drift:+.3%} in its last 10 ns")
    if settles:
        expected = 0.1 * (1.0 + drift_sign * drift) * (1.0 - 1e-3)
        assert settling_time_ns(times, values, 10e-9, 40e-9) == pytest.approx(expected, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            settling_time_ns(times, values, 10e-9, 40e-9)


def test_slow_tail_fails_rather_than_reading_the_window_length():
    times, values = first_order(tau=8e-9)
    print("settling of a first-order step with tau = 8 ns in a 20 ns window")
    with pytest.raises(MeasureError, match="has not settled"):
        settling_time_ns(times, values, 10e-9, 30e-9)


@pytest.mark.parametrize("order", [("gate_p", "gate_n"), ("gate_n", "gate_p")])
def test_settle_figures_take_the_slower_gate(order):
    times, rising = first_order(before=0.2, after=1.4, tau=1e-9, stop=50e-9)
    _, falling = first_order(before=1.4, after=0.2, tau=1.5e-9, stop=50e-9)
    columns = {"gate_p": rising, "gate_n": falling}
    waveform = {"time": times} | {name: columns[name] for name in order}
    print(f"worst settling over the gates in the order {order}")
    figures = settle_figures({"settle_start": [10e-9], "settle_end": [40e-9]}, waveform)
    assert figures["t_settle_ns"] == pytest.approx(1.5 * math.log(1000), rel=0.01)


@pytest.mark.parametrize("garble, message", [
    (lambda figures, waveform: figures.pop("settle_end"), "no settle_end"),
    (lambda figures, waveform: waveform.pop("time"), "no time column"),
    (lambda figures, waveform: [waveform.pop(name) for name in ("gate_p", "gate_n")], "no column but time"),
    (lambda figures, waveform: waveform["gate_n"].fill(1.4), "gate_n: .*does not step"),
])
def test_garbled_settle_figures_fail(garble, message):
    times, rising = first_order()
    figures = {"settle_start": [10e-9], "settle_end": [30e-9]}
    waveform = {"time": times, "gate_p": rising, "gate_n": rising.copy()}
    garble(figures, waveform)
    print(f"settle figures that must fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        settle_figures(figures, waveform)


@pytest.mark.parametrize("times, values, start, end, message", [
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.5, 1.5, "fewer than two points"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 2.0, 1.0, "must end after"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 4.0, "outside the record"),
    ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 0.0, 3.0, "does not step"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, math.nan, 1.0, 1.0], 0.0, 3.0, "NaN"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 3.0, "do not rise"),
    ([0.0, 5e-9, 10e-9, 15e-9], [0.0, 1.0, 1.0, 1.0], 0.0, 10e-9, "longer than the drift span"),
])
def test_garbled_settling_fails(times, values, start, end, message):
    print(f"settling over {start:g} to {end:g} that must fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        settling_time_ns(times, values, start, end)


WAVEFORM = """ time            v(xtap.gate_p)  v(xtap.gate_n) 
 0.00000000e+00  2.00000000e-01  1.40000000e+00 
 1.00000000e-08  2.00000000e-01  1.40000000e+00 
 1.00100000e-08  1.40000000e+00  2.00000000e-01 
 3.00000000e-08  1.40000000e+00  2.00000000e-01 
"""


def test_read_waveform(tmp_path):
    path = tmp_path / "settle_gate.txt"
    path.write_text(WAVEFORM)
    print("reading a wrdata file of time and two gates")
    waveform = read_waveform(path)
    assert list(waveform) == ["time", "v(xtap.gate_p)", "v(xtap.gate_n)"]
    assert waveform["v(xtap.gate_n)"] == pytest.approx([1.4, 1.4, 0.2, 0.2])


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "empty"),
    (WAVEFORM.split("\n", 1)[1], "no header"),
    (WAVEFORM.replace("2.00000000e-01 \n 3.0", "\n 3.0"), "line 4 .* holds 2 fields, not 3"),
    (WAVEFORM.replace("1.00100000e-08", "1.001e-08x"), "not a number"),
    (WAVEFORM.split("\n", 1)[0], "no rows"),
    (WAVEFORM.replace("gate_n", "gate_p"), "twice"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "settle_gate.txt"
    if text is not None:
        path.write_text(text)
    print(f"reading a waveform file that must fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        read_waveform(path)


def write_bench_folder(folder):
    lines = ["Circuit: fft", "Doing analysis at TEMP = 27.000000", "Note: garbled = line"]
    lines += [f"{name} = {values[-1]:.9e}" for name, values in fft_log_figures().items()]
    lines += ["settle_start = 1.000000e-08", "settle_end = 3.000000e-08"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "settle_gate.txt").write_text(WAVEFORM)


def test_cli_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    print("running the fft and settle posts on a log in SIGNOFF_DIR")
    assert main(["fft"]) == 0 and main(["settle", str(tmp_path / "run.log")]) == 0
    output = capsys.readouterr().out
    assert "thd_db = -50" in output and "sndr_db = 49.5" in output
    assert "t_settle_ns = 0.00999\n" in output


def test_cli_as_a_module(tmp_path):
    write_bench_folder(tmp_path)
    print("running python -m dibtap.measure settle with the waveform named")
    result = subprocess.run(
        [sys.executable, "-m", "dibtap.measure", "settle", str(tmp_path / "run.log"), str(tmp_path / "settle_gate.txt")],
        capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "elsewhere")),
    )
    assert result.returncode == 0 and result.stdout.startswith("t_settle_ns = ")


@pytest.mark.parametrize("arguments, code", [
    (["fft", "missing.log"], 1),
    (["settle", "run.log", "missing.txt"], 1),
    (["fft", "run.log", "extra"], 2),
    (["noise", "run.log", "extra"], 2),
    (["noise", "run.log"], 1),
    ([], 2),
])
def test_cli_failures(tmp_path, monkeypatch, capsys, arguments, code):
    write_bench_folder(tmp_path)
    monkeypatch.chdir(tmp_path)
    print(f"running the post with {arguments}, expecting exit {code}")
    assert main(arguments) == code
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and ("usage" in error) == (code == 2)


# Noise spectra and the switches' thermal term


NOISE_CASE = Path(__file__).parent / "cases" / "noise"


def single_pole(corner_hz, points_per_decade=20, top_hz=1e14):
    frequency = np.logspace(0, math.log10(top_hz), int(math.log10(top_hz)) * points_per_decade + 1)
    return frequency, 1 / (1 + (frequency / corner_hz) ** 2)


def test_single_pole_integrates_to_its_noise_bandwidth():
    frequency, density = single_pole(1e6)
    print("integrating a single pole at 1 MHz from 1 Hz to 100 THz, expecting pi/2 MHz")
    assert integrate_spectrum(frequency, density) == pytest.approx(math.pi / 2 * 1e6, rel=1e-3)


@pytest.mark.parametrize("exponent", [0.0, -1.0, -2.0, 1.5])
def test_power_laws_integrate_exactly(exponent):
    frequency = np.logspace(3, 9, 4)
    if exponent == -1:
        expected = math.log(1e9 / 1e3)
    else:
        expected = (1e9 ** (exponent + 1) - 1e3 ** (exponent + 1)) / (exponent + 1)
    print(f"integrating f^{exponent} over 1 kHz to 1 GHz on 4 points")
    assert integrate_spectrum(frequency, frequency**exponent) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3], [1.0], "at least two"),
    ([1e3, 1e4], [1.0], "same length"),
    ([1e3, 1e4], [1.0, math.nan], "NaN"),
    ([1e4, 1e3], [1.0, 1.0], "rise"),
    ([0.0, 1e3], [1.0, 1.0], "positive"),
    ([1e3, 1e4], [1.0, -1.0], "negative"),
])
def test_garbled_spectrum_fails(frequency, density, message):
    print(f"integrating {density} over {frequency}")
    with pytest.raises(MeasureError, match=message):
        integrate_spectrum(frequency, density)


def test_switch_term_of_a_resistor_is_kt_over_c():
    # A noise current 4kT/R across R, with C from the far side to ground: |H|^2 = R^2 / (1 + (2 pi f R C)^2)
    resistance, capacitance, kelvin = 2000.0, 0.47e-12, 300.0
    frequency, shape = single_pole(1 / (2 * math.pi * resistance * capacitance))
    noise = switch_noise_v2(kelvin, {"na": resistance}, {"na": (frequency, resistance**2 * shape)})
    hand = BOLTZMANN_J_PER_K * kelvin / capacitance
    print(f"switch term {noise:.4g} V^2 against kT/C {hand:.4g} V^2 for 2 kohm into 0.47 pF")
    assert noise == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("kelvin, resistance, message", [
    (0.0, 2000.0, "temperature"), (300.0, 0.0, "on-resistance"), (300.0, math.nan, "on-resistance"),
    (math.nan, 2000.0, "temperature")])
def test_switch_term_refuses_bad_values(kelvin, resistance, message):
    frequency, shape = single_pole(1e8)
    print(f"switch term at {kelvin} K with {resistance} ohm")
    with pytest.raises(MeasureError, match=message):
        switch_noise_v2(kelvin, {"na": resistance}, {"na": (frequency, shape)})


def test_read_noise_totals():
    totals = read_noise_totals(NOISE_CASE / "noise_totals.txt")
    print(f"read {len(totals)} totals from the stand-in noise run")
    assert totals["onoise_total"] == 1e-8 and totals["onoise_total.m.xcore.xbias.xsshunt"] == -1e-20


def test_gate_switches_are_summed_without_their_parts():
    # 4e-10 + 1e-14 + 1e-10 + 4e-10 + 1e-10, the switch's id and rd lines being its parts
    totals = read_noise_totals(NOISE_CASE / "noise_totals.txt")
    print("summing the gate switches of the stand-in noise run")
    assert gate_switch_noise(totals) == pytest.approx(1.00001e-9, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("onoise_total = 1e-8\nonoise_total.m.xcore.xhalf_a.xgsw_n.xsw = abc\n", "not 'name = value'"),
    ("onoise_total = 1e-8\nsome words\n", "not 'name = value'"),
    ("onoise_total = nan\n", "gives onoise_total as nan"),
    ("inoise_total = 1e-13\n", "no onoise_total"),
    ("", "no onoise_total"),
])
def test_garbled_noise_totals_fail(tmp_path, text, message):
    path = tmp_path / "noise_totals.txt"
    path.write_text(text)
    print(f"reading noise totals {text!r}")
    with pytest.raises(MeasureError, match=message):
        read_noise_totals(path)


def test_missing_noise_totals_fail(tmp_path):
    print("reading noise totals that are not there")
    with pytest.raises(MeasureError, match="no noise totals"):
        read_noise_totals(tmp_path / "noise_totals.txt")


def test_totals_without_a_gate_switch_fail():
    totals = read_noise_totals(NOISE_CASE / "noise_totals.txt")
    del totals["onoise_total.m.xcore.xhalf_b.xgsw_p.xsw"]
    print("summing the gate switches with the P switch of half b missing")
    with pytest.raises(MeasureError, match="no gate switch p of half b"):
        gate_switch_noise(totals)


def noise_case_figures():
    return parse_figures((NOISE_CASE / "run_log.txt").read_text())


def test_noise_figures_by_hand():
    # Without the kit's switches 1e-8 - 1.00001e-9 V^2 stays. Each switch adds 4 k 300 K / 2 kohm times
    # 1e5 V^2/A^2 over 1 kHz to 1 GHz, 8.28389e-10 V^2, so the total is 1.231355e-8 V^2. The sine of
    # 2 x 20 uA peak against (140 uS)^2 times that gives 3.3147e6, or 65.20 dB.
    figures = noise_figures(noise_case_figures(), NOISE_CASE)
    print("noise figures of the stand-in run:", figures)
    assert figures["snr_db"] == pytest.approx(65.20, abs=0.02)
    assert figures["noise_uv"] == pytest.approx(math.sqrt(1.231355e-8 / 2) * 1e6, rel=1e-4)
    assert figures["switch_share"] == pytest.approx(3.313554e-9 / 1.231355e-8, rel=1e-4)
    assert figures["kit_switch_ratio"] == pytest.approx(1.00001e-9 / 3.313554e-9, rel=1e-4)
    assert figures["held_noise_na"] == pytest.approx(140e-6 * math.sqrt(1.231355e-8) * 1e9, rel=1e-4)
    # Both input transfers are 1e5 V^2/A^2 over 1 kHz to 1 GHz, so G_m / 4 C = 1e5 x (1e9 - 1e3) Hz x G_m^2
    # gives C = 17.857 pF, and the devices' 8.99999e-9 V^2 over (2/3) 4 k 300 K 140 uS x 2 x 9.99999e13
    # gives m_th = 29.10
    assert figures["noise_capacitance_ff"] == pytest.approx(1 / (4 * 140e-6 * 1e5 * (1e9 - 1e3)) * 1e15, rel=1e-4)
    assert figures["noise_factor"] == pytest.approx(29.10, rel=1e-3)


@pytest.mark.parametrize("name, value, message", [
    ("kelvin", None, "printed no kelvin"),
    ("g_m_a", math.nan, "must be positive"),
    ("r_pb", -2000.0, "must be positive"),
    ("gm_n_b", 7.3e-5, "half b: gm_N \\+ gm_P"),
    ("gm_p_a", 6.7e-5, "half a: gm_N \\+ gm_P"),
])
def test_garbled_noise_figures_fail(name, value, message):
    figures = noise_case_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = [value]
    print(f"noise figures with {name} = {value}")
    with pytest.raises(MeasureError, match=message):
        noise_figures(figures, NOISE_CASE)


@pytest.mark.parametrize("missing", ["noise_totals.txt", "transfer_pb.txt"])
def test_noise_figures_without_a_file_fail(tmp_path, missing):
    for path in NOISE_CASE.iterdir():
        if path.name != missing:
            (tmp_path / path.name).write_text(path.read_text())
    print(f"noise figures of a run without {missing}")
    with pytest.raises(MeasureError, match=missing.removesuffix(".txt")):
        noise_figures(noise_case_figures(), tmp_path)


def test_noise_without_the_switches_left_fails(tmp_path):
    for path in NOISE_CASE.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    totals = tmp_path / "noise_totals.txt"
    totals.write_text(totals.read_text().replace("onoise_total = 1.000000e-08", "onoise_total = 1.000000e-09"))
    print("noise figures of a run whose total is all gate switch")
    with pytest.raises(MeasureError, match="without the gate switches"):
        noise_figures(noise_case_figures(), tmp_path)


def test_read_transfer_needs_one_column():
    frequency, transfer = read_transfer(NOISE_CASE / "transfer_na.txt")
    print(f"read {frequency.size} points of transfer_na")
    assert frequency[0] == 1e3 and frequency[-1] == 1e9 and np.all(transfer == 1e5)


def test_transfer_with_two_columns_fails(tmp_path):
    path = tmp_path / "transfer_na.txt"
    path.write_text(" frequency a b\n 1e3 1 2\n 1e4 1 2\n")
    print("reading a transfer of two columns")
    with pytest.raises(MeasureError, match="one transfer"):
        read_transfer(path)


def test_ktc_by_hand():
    # (2/3) k 300.15 K / 419.69 fF
    print("hand kT/C of a half of 419.69 fF at 27 C")
    assert ktc_hand_v2(1.0, 300.15, 419.69e-15) == pytest.approx(6.5832e-9, rel=1e-4)
    assert ktc_hand_v2(1.5, 300.15, 419.69e-15) == pytest.approx(1.5 * 6.5832e-9, rel=1e-4)


@pytest.mark.parametrize("factor, kelvin, capacitance", [
    (0.0, 300.0, 1e-12), (1.0, math.nan, 1e-12), (1.0, 300.0, -1e-12)])
def test_ktc_refuses_bad_values(factor, kelvin, capacitance):
    print(f"hand kT/C with m_th {factor}, {kelvin} K and {capacitance} F")
    with pytest.raises(MeasureError, match="must be positive"):
        ktc_hand_v2(factor, kelvin, capacitance)


def test_random_amplitude_by_hand():
    # Two flat transfers of 1e5 V^2/A^2 up to 1 MHz, and a step so short that sinc^2 stays 1:
    # 1e-8 V^2 = 2 NA^2 1 ps x 2 x 1e5 x (1e6 - 1e3) Hz
    frequency = np.logspace(3, 6, 13)
    transfers = [(frequency, np.full(frequency.size, 1e5))] * 2
    expected = math.sqrt(1e-8 / (2 * 1e-12 * 2 * 1e5 * (1e6 - 1e3)))
    print(f"noise amplitude for 1e-8 V^2, expecting {expected:.4g} A")
    assert random_amplitude(1e-8, transfers, 1e-12) == pytest.approx(expected, rel=1e-6)


def test_longer_random_step_needs_more_amplitude():
    frequency = np.logspace(3, 9, 61)
    transfers = [(frequency, np.full(frequency.size, 1e5))]
    short, long = random_amplitude(1e-8, transfers, 0.1e-9), random_amplitude(1e-8, transfers, 2e-9)
    print(f"amplitude {short:.4g} A at 0.1 ns against {long:.4g} A at 2 ns")
    # Each has 2 NA^2 step flat up to about 1/(2 step), beyond the 1 GHz band only for the shorter one
    assert long < short and long * math.sqrt(2e-9 / 0.1e-9) > short


@pytest.mark.parametrize("total, step, transfers, message", [
    (0.0, 2e-9, 1, "no noise amplitude"), (1e-8, math.nan, 1, "no noise amplitude"),
    (1e-8, 2e-9, 0, "no transfer"), (1e-8, 2e-9, "zero", "are zero")])
def test_random_amplitude_refuses_bad_values(total, step, transfers, message):
    frequency = np.logspace(3, 9, 7)
    if transfers == "zero":
        transfers = [(frequency, np.zeros(frequency.size))]
    else:
        transfers = [(frequency, np.ones(frequency.size))] * transfers
    print(f"noise amplitude for {total} V^2 at a step of {step} s")
    with pytest.raises(MeasureError, match=message):
        random_amplitude(total, transfers, step)


def test_held_spread_by_hand():
    samples = [1e-9, -1e-9, 3e-9, -3e-9]
    print("spread of 1, -1, 3 and -3 nA")
    result = held_spread({f"held{index}": [value] for index, value in enumerate(samples)})
    assert result == {"held_std_na": pytest.approx(math.sqrt(20 / 3)), "samples": 4}


@pytest.mark.parametrize("figures, message", [
    ({"held0": [1e-9]}, "too few"),
    ({}, "too few"),
    ({"held0": [1e-9], "held2": [2e-9]}, "without gaps"),
    ({"held0": [1e-9], "held1": [math.nan]}, "NaN"),
    ({"held0": [1e-9], "held1": [1e-9], "held2": [1e-9]}, "do not spread"),
])
def test_garbled_held_samples_fail(figures, message):
    print(f"spread of {figures}")
    with pytest.raises(MeasureError, match=message):
        held_spread(figures)


def test_cli_prints_the_noise_figures(capsys):
    print("python -m dibtap.measure noise on the stand-in run")
    assert main(["noise", str(NOISE_CASE / "run_log.txt")]) == 0
    printed = parse_figures(capsys.readouterr().out)
    assert printed["snr_db"][-1] == pytest.approx(65.20, abs=0.02)


def test_cli_noise_without_a_log_fails(tmp_path, capsys):
    print("python -m dibtap.measure noise without a log")
    assert main(["noise", str(tmp_path / "noise.log")]) == 1
    assert "no log" in capsys.readouterr().err


SWITCH_DECK = """switch against resistor: a fully-on gate switch into 0.47 pF
MODELS
vgate g 0 3.3
vin in 0 dc 1.0 ac 1
xsw in g gate 0 sky130_fd_pr__nfet_g5v0d10v5 w=WIDTH l=LENGTH
cgate gate 0 0.47p
itest in gate dc 0 ac 0
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
alter itest acmag=1
ac dec 20 1k 1t
let r_on = real(v(gate)[0])
print r_on
let transfer = mag(v(gate))^2
wrdata transfer_sw.txt transfer
alter itest acmag=0
noise v(gate) vin dec 20 1k 1t
print onoise_total
.endc
.end
"""


def test_switch_term_against_the_kits_switch(tmp_path):
    from dibtap.corners import model_header
    from dibtap.sim import run_deck
    from dibtap.sizing_file import load_sizing
    from dibtap.spec import load_spec, models_file, spec_corners

    # Render the sized gate switch at tt
    root = Path(__file__).resolve().parent.parent
    spec = load_spec(root / "spec" / "tap.toml")
    switch = load_sizing(Path(__file__).parent / "cases" / "sizing_example.json")["devices"]["switch_gate"]
    corner = next(corner for corner in spec_corners(spec) if corner.name == "tt")
    deck = SWITCH_DECK.replace("MODELS", "\n".join(model_header(corner, models_file(spec))))
    deck = deck.replace("WIDTH", f"{switch['w_um']}").replace("LENGTH", f"{switch['l_um']}")

    # Hold the term from the on-resistance and the kit's own noise against kT/C
    print(f"running a {switch['w_um']}/{switch['l_um']} um switch into 0.47 pF at tt in {tmp_path}")
    figures = run_deck(deck, tmp_path, "switch", ("r_on", "onoise_total"))
    hand = BOLTZMANN_J_PER_K * 300.15 / 0.47e-12
    term = switch_noise_v2(300.15, {"sw": figures["r_on"][-1]}, {"sw": read_transfer(tmp_path / "transfer_sw.txt")})
    kit = figures["onoise_total"][-1]
    print(f"R_on {figures['r_on'][-1]:.1f} ohm, switch term {term:.4g} V^2, kit {kit:.4g} V^2, kT/C {hand:.4g} V^2")
    assert term == pytest.approx(hand, rel=0.02)
    assert kit < 0.7 * hand


# Coefficient INL


CODE_CASE = Path(__file__).parent / "cases" / "code"


def line_outputs(step=1.29e-6, offset=3e-9, bend=None):
    """Outputs of every code on a straight line, with bend(signed code) in steps added."""
    outputs = {}
    for code in range(64):
        signed = coefficient(code)
        outputs[code] = offset + step * (signed + (bend(signed) if bend else 0.0))
    return outputs


def test_coefficient_is_sign_magnitude():
    print("codes 011111, 111111, 000000, 100000 and 000101")
    assert [coefficient(code) for code in (0b011111, 0b111111, 0b000000, 0b100000, 0b000101)] == [31, -31, 0, 0, 5]


def test_straight_line_has_no_inl():
    inl, _ = inl_lsb(line_outputs())
    print(f"INL of a straight line {inl:.3g} LSB")
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_inl_by_hand():
    # y = 1e-6 c + 2e-10 c^2: the line through -31 and +31 has a step of 1e-6 and passes 961 x 2e-10
    # above zero at c = 0, so both zero codes lie 0.1922 LSB below it and are the worst
    outputs = {code: 1e-6 * coefficient(code) + 2e-10 * coefficient(code) ** 2 for code in range(64)}
    inl, worst = inl_lsb(outputs)
    print(f"INL {inl:.5f} LSB at code {worst:06b}, 0.19220 from the closed form")
    assert inl == pytest.approx(0.1922, rel=1e-6) and worst in (0, 32)


@pytest.mark.parametrize("deviation, past", [(0.499, False), (0.501, True)])
def test_one_code_just_inside_and_past_half_an_lsb(deviation, past):
    outputs = line_outputs(bend=lambda signed: deviation if signed == 5 else 0.0)
    inl, worst = inl_lsb(outputs)
    print(f"code 5 off the line by {deviation} LSB reads {inl:.4f} LSB")
    assert (inl > 0.5) == past and worst == 5


@pytest.mark.parametrize("low, high, expected", [(0.3, -0.2, 1), (0.2, -0.3, 30)])
def test_worst_end_in_both_orders(low, high, expected):
    outputs = line_outputs(bend=lambda signed: {1: low, 30: high}.get(signed, 0.0))
    inl, worst = inl_lsb(outputs)
    print(f"+1 off by {low} and +30 off by {high}: worst {inl:.3f} LSB at code {worst}")
    assert worst == expected and inl == pytest.approx(max(abs(low), abs(high)))


def test_negative_codes_count_too():
    outputs = line_outputs(bend=lambda signed: -0.4 if signed == -17 else 0.0)
    inl, worst = inl_lsb(outputs)
    print(f"-17 off by -0.4 reads {inl:.3f} LSB at code {worst:06b}")
    assert worst == 0b110001 and inl == pytest.approx(0.4)


@pytest.mark.parametrize("removed", [31, 63, 17])
def test_missing_code_fails(removed):
    outputs = line_outputs()
    del outputs[removed]
    print(f"outputs without code {removed}")
    with pytest.raises(MeasureError, match="once each"):
        inl_lsb(outputs)


def test_extra_code_fails():
    outputs = line_outputs()
    outputs[64] = 0.0
    print("outputs with a code 64")
    with pytest.raises(MeasureError, match="once each"):
        inl_lsb(outputs)


def test_inverted_tap_fails():
    outputs = line_outputs(step=-1.29e-6)
    print("outputs falling from code -31 to +31")
    with pytest.raises(MeasureError, match="does not lie above"):
        inl_lsb(outputs)


def test_nan_output_fails():
    outputs = line_outputs()
    outputs[12] = math.nan
    print("an output of NaN at code 12")
    with pytest.raises(MeasureError, match="NaN"):
        inl_lsb(outputs)


def test_code_figures_from_a_sample_log():
    figures = parse_figures((CODE_CASE / "tt_sample_2.txt").read_text())
    results = code_figures(figures)
    print(f"mismatch sample 2 at tt: {results}")
    assert 0.01 < results["inl_lsb"] < 0.5


def test_code_printed_twice_fails():
    figures = {f"code{code}": [value] for code, value in line_outputs().items()}
    figures["code7"].append(1e-6)
    print("code7 printed twice")
    with pytest.raises(MeasureError, match="2 times"):
        code_figures(figures)


def test_code_cli(tmp_path, capsys):
    print("running python -m dibtap.measure code on a sample log, then on a garbled and a missing one")
    assert main(["code", str(CODE_CASE / "tt_sample_2.txt")]) == 0
    assert "inl_lsb = " in capsys.readouterr().out
    garbled = tmp_path / "garbled.log"
    garbled.write_text((CODE_CASE / "tt_sample_2.txt").read_text().replace("code40 = ", "code40 = x"))
    assert main(["code", str(garbled)]) == 1
    assert main(["code", str(tmp_path / "missing.log")]) == 1
