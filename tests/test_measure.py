"""Waveform measurements."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from dibtap.measure import (
    MeasureError,
    coherent_cycles,
    fft_figures,
    first_settled,
    held_samples,
    main,
    read_waveform,
    settle_figures,
    settling_time_ns,
    sndr_db,
    thd_db,
)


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


@pytest.mark.parametrize("order", [("gate_p", "gate_n"), ("gate_n", "gate_p")])
def test_settle_figures_take_the_slower_gate(order):
    times, rising = first_order(before=0.2, after=1.4, tau=1e-9)
    _, falling = first_order(before=1.4, after=0.2, tau=1.5e-9)
    columns = {"gate_p": rising, "gate_n": falling}
    waveform = {"time": times} | {name: columns[name] for name in order}
    print(f"worst settling over the gates in the order {order}")
    figures = settle_figures({"settle_start": [10e-9], "settle_end": [30e-9]}, waveform)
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
    (["noise"], 2),
    ([], 2),
])
def test_cli_failures(tmp_path, monkeypatch, capsys, arguments, code):
    write_bench_folder(tmp_path)
    monkeypatch.chdir(tmp_path)
    print(f"running the post with {arguments}, expecting exit {code}")
    assert main(arguments) == code
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and ("usage" in error) == (code == 2)
