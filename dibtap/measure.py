"""Measurements on bench waveforms."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dibtap.sim import SimulationError, parse_figures


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def finite_series(times, values, what):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise MeasureError(f"{what}: times and values must be two lists of the same non-zero length")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: the waveform holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: the times do not rise")
    return times, values


def held_samples(times, values, windows):
    """Mean of the waveform over each (start, end) window, one held output each."""
    times, values = finite_series(times, values, "held samples")
    samples = []
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the window {start:g} to {end:g} holds fewer than two points")
        samples.append(float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])))
    return samples


def first_settled(sample_times, samples, band=1e-3, settled_count=3):
    """Time of the first held sample from which every later one lies within band of the settled value.

    The settled value is the mean of the last settled_count samples, which
    must themselves lie within the band, so a record that is still moving
    fails rather than giving a time.
    """
    sample_times, samples = finite_series(sample_times, samples, "settling")
    if samples.size < settled_count + 1:
        raise MeasureError(f"settling needs more than {settled_count} held samples, not {samples.size}")
    settled = float(np.mean(samples[-settled_count:]))
    if settled == 0 or not math.isfinite(settled):
        raise MeasureError("the settled value is zero")
    off = np.abs(samples / settled - 1.0)
    if np.any(off[-settled_count:] > band):
        raise MeasureError(f"the last {settled_count} held samples are not within {band:.2%} of each other")
    outside = np.nonzero(off > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return float(sample_times[first]), settled


def enable_time_us(figures):
    """Time from en rising to the first held output within 0.1 % of its settled value, from the enable bench's figures."""
    try:
        enable = figures["enable_at"][-1]
        indices = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"held(\d+)", name)))
        samples = [figures[f"held{index}"][-1] for index in indices]
        times = [figures[f"held_at{index}"][-1] for index in indices]
    except KeyError as error:
        raise MeasureError(f"the enable bench printed no {error.args[0]}") from None
    if indices != list(range(len(indices))):
        raise MeasureError("the enable bench's held samples are not numbered from 0 without gaps")
    first, _ = first_settled(times, samples)
    return (first - enable) * 1e6


def check_cycles(count, cycles):
    """Fail unless cycles input cycles in count samples make a coherent record, and return cycles as an int."""
    if not float(cycles).is_integer():
        raise MeasureError(f"{cycles:g} cycles in {count} samples is not a whole number")
    cycles = int(cycles)
    if cycles % 2 == 0:
        raise MeasureError(f"{cycles} cycles in {count} samples is even, so half the record repeats")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles share a factor with {count} samples, so the record repeats")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples do not lie between 0 and {count / 2:g}")
    return cycles


def coherent_cycles(count, input_hz, sample_hz):
    """Number of input cycles in a record of count samples, which must sample the sine coherently."""
    if not (math.isfinite(input_hz) and math.isfinite(sample_hz)) or input_hz <= 0 or sample_hz <= 0:
        raise MeasureError(f"the input at {input_hz:g} Hz and the sampling at {sample_hz:g} Hz must be positive")
    exact = count * input_hz / sample_hz
    cycles = round(exact)
    if abs(exact - cycles) > 1e-6:
        raise MeasureError(f"the record holds {exact:.6g} input cycles, not a whole number")
    return check_cycles(count, cycles)


def power_spectrum(samples, cycles):
    """One-sided power of each bin with DC set to zero, and cycles as an int, once the fundamental at bin cycles is checked."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError(f"a spectrum needs at least 8 samples, not {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the samples hold NaN or infinite values")
    count = samples.size
    cycles = check_cycles(count, cycles)

    # Double every bin but DC and Nyquist, which have no mirror image
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0

    # A fundamental below 1e-10 of the record's rms is rounding, so it counts as zero
    fundamental = power[cycles]
    if fundamental <= 1e-20 * np.mean(samples**2):
        raise MeasureError("the fundamental is zero")
    if np.any(np.delete(power, [0, cycles]) >= fundamental):
        raise MeasureError(f"the fundamental at bin {cycles} is not the largest bin")
    return power, cycles


def harmonic_bins(count, cycles, highest=10):
    """Folded bins of the 2nd to the highest harmonic, without DC, the fundamental or repeats."""
    bins = set()
    for harmonic in range(2, highest + 1):
        index = harmonic * cycles % count
        bins.add(count - index if index > count / 2 else index)
    return sorted(bins - {0, cycles})


def thd_db(samples, cycles):
    """Power of the 2nd to the 10th harmonics against the fundamental at bin cycles, in dB."""
    power, cycles = power_spectrum(samples, cycles)
    distortion = float(np.sum(power[harmonic_bins(np.size(samples), cycles)]))
    if distortion == 0:
        raise MeasureError("the harmonics hold no power, so THD has no finite value")
    return 10 * math.log10(distortion / power[cycles])


def sndr_db(samples, cycles):
    """Power of the fundamental at bin cycles against every other bin but DC, in dB."""
    power, cycles = power_spectrum(samples, cycles)
    rest = float(np.sum(np.delete(power, [0, cycles])))
    if rest == 0:
        raise MeasureError("no bin but the fundamental holds power, so SNDR has no finite value")
    return 10 * math.log10(power[cycles] / rest)


def fft_figures(figures):
    """THD and SNDR of the fft bench's held samples."""
    try:
        input_hz = figures["input_hz"][-1]
        sample_hz = figures["sample_hz"][-1]
    except KeyError as error:
        raise MeasureError(f"the fft bench printed no {error.args[0]}") from None
    indices = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"held(\d+)", name)))
    if not indices:
        raise MeasureError("the fft bench printed no held samples")
    if indices != list(range(len(indices))):
        raise MeasureError("the fft bench's held samples are not numbered from 0 without gaps")
    samples = [figures[f"held{index}"][-1] for index in indices]
    cycles = coherent_cycles(len(samples), input_hz, sample_hz)
    return {"thd_db": thd_db(samples, cycles), "sndr_db": sndr_db(samples, cycles)}


def settling_time_ns(times, values, start, end, band=1e-3, drift_s=10e-9):
    """Time from start to the waveform's last exit from band of the step, with the final value read at end.

    Only the window from start to end is read, so the pedestal that follows
    the gate switch opening at end never counts as unsettled signal. A
    waveform that moves by more than the band over the last drift_s before
    end has no final value yet and fails.
    """
    times, values = finite_series(times, values, "settling")
    if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
        raise MeasureError(f"the settling window {start:g} to {end:g} must end after it starts")
    if end - start <= drift_s:
        raise MeasureError(f"the settling window {start:g} to {end:g} must be longer than the drift span of {drift_s:g}")
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"the settling window {start:g} to {end:g} lies outside the record")
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"the settling band {band:g} must be positive")
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the settling window {start:g} to {end:g} holds fewer than two points")

    # Read the step at both edges of the window
    initial = float(np.interp(start, times, values))
    final = float(np.interp(end, times, values))
    if final == initial:
        raise MeasureError("the waveform does not step between the window's edges")
    limit = band * abs(final - initial)

    # Refuse a final value that still drifts
    drift = final - float(np.interp(end - drift_s, times, values))
    if abs(drift) > limit:
        raise MeasureError(
            f"the waveform moves by {abs(drift) / abs(final - initial):.3%} of its step in the last {drift_s * 1e9:g} ns "
            f"before {end:g}, more than the {band:.3%} band, so it has not settled")

    # Find the last sample outside the band
    strictly = (times > start) & (times < end)
    window_times = np.concatenate([[start], times[strictly], [end]])
    deviation = np.concatenate([[initial], values[strictly], [final]]) - final
    outside = np.nonzero(np.abs(deviation) > limit)[0]
    if outside.size == 0:
        return 0.0

    # Interpolate the crossing into the band after it
    last = int(outside[-1])
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - math.copysign(limit, before)) / (before - after)
    crossing = window_times[last] + fraction * (window_times[last + 1] - window_times[last])
    return float(crossing - start) * 1e9


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"the waveform file {path} is empty")

    # Check the header
    names = lines[0][1]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"the waveform file {path} has no header line of names")
    if len(set(names)) != len(names):
        raise MeasureError(f"the waveform file {path} names a column twice")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"line {number} of {path} holds {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number} of {path} holds a field that is not a number") from None
    if not rows:
        raise MeasureError(f"the waveform file {path} holds no rows")
    columns = np.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}


def settle_figures(figures, waveform):
    """Worst settling time of the settle bench's gate waveforms."""
    try:
        start = figures["settle_start"][-1]
        end = figures["settle_end"][-1]
    except KeyError as error:
        raise MeasureError(f"the settle bench printed no {error.args[0]}") from None
    if "time" not in waveform:
        raise MeasureError("the waveform has no time column")
    gates = [name for name in waveform if name != "time"]
    if not gates:
        raise MeasureError("the waveform has no column but time")
    times = []
    for name in gates:
        try:
            times.append(settling_time_ns(waveform["time"], waveform[name], start, end))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return {"t_settle_ns": max(times)}


def coefficient(code, magnitude_bits=5):
    """Signed coefficient of a sign-magnitude code, in steps: the top bit is the sign."""
    magnitude = code & (2**magnitude_bits - 1)
    return -magnitude if code >> magnitude_bits & 1 else magnitude


def inl_lsb(outputs, magnitude_bits=5):
    """Worst deviation of the outputs from the line through the two full-scale codes, in steps of that line, and its code.

    outputs maps every code of the sign and magnitude bits to the tap's
    output. The line's step must be positive, so a tap that inverts fails
    rather than giving a small INL.
    """
    count = 2 ** (magnitude_bits + 1)
    codes = sorted(outputs)
    if codes != list(range(count)):
        missing = sorted(set(range(count)) - set(codes))
        raise MeasureError(f"the codes are not 0 to {count - 1} once each (missing {missing[:4]}, found {len(codes)})")
    values = np.array([outputs[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("an output is NaN or infinite")
    full = 2**magnitude_bits - 1
    plus, minus = outputs[full], outputs[count - 1]
    step = (plus - minus) / (2 * full)
    if not step > 0:
        raise MeasureError(f"the output at +{full} ({plus:.6g}) does not lie above the one at -{full} ({minus:.6g})")
    middle = (plus + minus) / 2
    deviation = (values - middle - step * np.array([coefficient(code, magnitude_bits) for code in codes])) / step
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), codes[worst]


def code_figures(figures, magnitude_bits=5):
    """INL of the code bench's outputs, printed as code0 to code63."""
    outputs = {}
    for name, values in figures.items():
        match = re.fullmatch(r"code(\d+)", name)
        if match:
            if len(values) != 1:
                raise MeasureError(f"the code bench printed {name} {len(values)} times")
            outputs[int(match.group(1))] = values[0]
    if not outputs:
        raise MeasureError("the code bench printed no outputs")
    inl, worst = inl_lsb(outputs, magnitude_bits)
    return {"inl_lsb": inl, "inl_code": worst}


BOLTZMANN_J_PER_K = 1.380649e-23
NOISE_FIGURES = ("kelvin", "signal_ua", "g_m_a", "g_m_b", "r_na", "r_pa", "r_nb", "r_pb", "gm_n_a", "gm_p_a", "gm_n_b",
                 "gm_p_b")
GATE_SWITCHES = ("na", "pa", "nb", "pb")
# gm_N + gm_P read across the switches must give the G_m read at the input node
TRANSCONDUCTANCE_AGREEMENT = 0.02


def integrate_spectrum(frequency, density):
    """Integral of a non-negative density over frequency, each interval taken as a power law between its points.

    A power law follows a noise density or a transfer on a logarithmic grid far
    closer than a straight line, and is what ngspice's own noise totals use.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a spectrum needs frequencies and densities of the same length, at least two of each")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasureError("the spectrum holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the spectrum's frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasureError("the spectrum holds a negative density")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 > 0 and s2 > 0:
            exponent = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(exponent + 1) < 1e-9:
                total += s1 * f1 * math.log(f2 / f1)
            else:
                total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
        else:
            total += 0.5 * (s1 + s2) * (f2 - f1)
    return total


def read_noise_totals(path):
    """Integrated noise of an ngspice noise run written by 'print all', as name -> value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise totals {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split("=")
        try:
            if len(words) != 2:
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"line {number} of {path} is not 'name = value': {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number} of {path} gives {words[0].strip()} as {value}")
        totals[words[0].strip()] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{path} holds no onoise_total")
    return totals


def gate_switch_noise(totals):
    """The kit's own output noise of every gate switch and dummy, summed, from a noise run's totals.

    A device's total is a name under onoise_total whose parent name is not
    itself listed; the longer names are its parts (id, rd, 1overf and so on).
    Every half must show both of its gate switches, or the run is not the
    noise bench's.
    """
    devices = {name: value for name, value in totals.items()
               if name.startswith("onoise_total.") and name.rsplit(".", 1)[0] not in totals}
    switches = {name: value for name, value in devices.items() if ".xgsw_" in name}
    for half in ("a", "b"):
        for side in ("n", "p"):
            if not any(f"xhalf_{half}.xgsw_{side}." in name for name in switches):
                raise MeasureError(f"the noise totals hold no gate switch {side} of half {half}")
    return sum(switches.values())


def read_transfer(path):
    """Frequency and |H|^2 of one transfer written by the noise bench."""
    columns = read_waveform(path)
    if "frequency" not in columns or len(columns) != 2:
        raise MeasureError(f"{path} must hold a frequency column and one transfer")
    name = next(key for key in columns if key != "frequency")
    return columns["frequency"], columns[name]


def switch_noise_v2(kelvin, resistances, transfers):
    """Held noise of the gate switches taken as resistors of their on-resistance.

    Each switch adds 4 kT / R_on times the integral of |H|^2 from a current
    across it to the held voltage.
    """
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise MeasureError(f"the temperature of {kelvin} K is not positive")
    total = 0.0
    for name, resistance in resistances.items():
        if not (math.isfinite(resistance) and resistance > 0):
            raise MeasureError(f"gate switch {name} has an on-resistance of {resistance} ohm")
        total += 4 * BOLTZMANN_J_PER_K * kelvin / resistance * integrate_spectrum(*transfers[name])
    return total


def noise_figures(figures, folder):
    """SNR and the sampled noise of the noise bench, the kit's gate switch noise replaced by the switches' thermal term.

    The noise totals and the switches' transfers are read from the run's
    folder. Every voltage is the held current of a half referred to its gates
    through G_m, so the differential total times G_m squared is the held
    current noise of the tap.
    """
    try:
        values = {name: figures[name][-1] for name in NOISE_FIGURES}
    except KeyError as error:
        raise MeasureError(f"the noise bench printed no {error.args[0]}") from None
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the noise bench printed {name} = {value}, which must be positive")
    for half in ("a", "b"):
        g_m, parts = values[f"g_m_{half}"], values[f"gm_n_{half}"] + values[f"gm_p_{half}"]
        if abs(parts - g_m) > TRANSCONDUCTANCE_AGREEMENT * g_m:
            raise MeasureError(f"half {half}: gm_N + gm_P is {parts * 1e6:.2f} uS against G_m {g_m * 1e6:.2f} uS")

    # Replace the kit's switch noise with the switches' thermal term
    folder = Path(folder)
    totals = read_noise_totals(folder / "noise_totals.txt")
    kit_switches = gate_switch_noise(totals)
    rest = totals["onoise_total"] - kit_switches
    if not rest > 0:
        raise MeasureError(f"the noise without the gate switches is {rest:g} V^2")
    transfers = {name: read_transfer(folder / f"transfer_{name}.txt") for name in GATE_SWITCHES}
    switches = switch_noise_v2(values["kelvin"], {name: values[f"r_{name}"] for name in GATE_SWITCHES}, transfers)
    total = rest + switches

    # Refer to the held current and compare with the sine's power
    g_m = (values["g_m_a"] + values["g_m_b"]) / 2
    signal = 2 * values["signal_ua"] * 1e-6
    figures = {"snr_db": 10 * math.log10(signal**2 / 2 / (g_m**2 * total)),
               "noise_uv": math.sqrt(total / 2) * 1e6,
               "switch_share": switches / total,
               "kit_switch_ratio": kit_switches / switches,
               "held_noise_na": g_m * math.sqrt(total) * 1e9}

    # Split the devices' part into the hand model's two factors: the m_th that a current noise of
    # (2/3) m_th 4kT G_m at each input node would need, and the C_g of the loop's noise bandwidth G_m / 4 C_g
    bandwidth = [integrate_spectrum(*read_transfer(folder / f"transfer_in_{half}.txt")) for half in ("a", "b")]
    if not min(bandwidth) > 0:
        raise MeasureError("a transfer from an input node to the held voltage is zero")
    figures["noise_factor"] = rest / (2 / 3 * 4 * BOLTZMANN_J_PER_K * values["kelvin"] * g_m * sum(bandwidth))
    figures["noise_capacitance_ff"] = 1 / (4 * g_m * sum(bandwidth) / 2) * 1e15
    return figures


def ktc_hand_v2(noise_factor, kelvin, capacitance_f):
    """Sampled gate noise of one half from the hand formula, (2/3) m_th kT / C_g (report equation 38)."""
    for name, value in (("noise factor", noise_factor), ("temperature", kelvin), ("C_g", capacitance_f)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} of {value} must be positive")
    return 2 / 3 * noise_factor * BOLTZMANN_J_PER_K * kelvin / capacitance_f


def random_amplitude(total_v2, transfers, step_s):
    """rms of a trrandom current at each half's input node that holds total_v2 across the halves.

    trrandom holds each Gaussian value for one step, so its one-sided density
    is 2 sigma^2 step sinc^2(f step), which each transfer |H|^2 then shapes.
    """
    if not (math.isfinite(total_v2) and total_v2 > 0 and math.isfinite(step_s) and step_s > 0):
        raise MeasureError(f"no noise amplitude for a total of {total_v2:g} V^2 and a step of {step_s:g} s")
    if not transfers:
        raise MeasureError("no transfer to size the noise source against")
    shaped = sum(integrate_spectrum(frequency, np.asarray(transfer) * np.sinc(np.asarray(frequency) * step_s) ** 2)
                 for frequency, transfer in transfers)
    if not shaped > 0:
        raise MeasureError("the transfers to the held voltage are zero")
    return math.sqrt(total_v2 / (2 * step_s * shaped))


def held_spread(figures):
    """Standard deviation of the static check's held samples, in nA, and their count."""
    indices = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"held(\d+)", name)))
    if len(indices) < 2:
        raise MeasureError(f"the static check printed {len(indices)} held samples, too few for a spread")
    if indices != list(range(len(indices))):
        raise MeasureError("the static check's held samples are not numbered from 0 without gaps")
    samples = np.array([figures[f"held{index}"][-1] for index in indices])
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the held samples hold NaN or infinite values")
    spread = float(np.std(samples, ddof=1))
    if not spread > 0:
        raise MeasureError("the held samples do not spread, so the noise source did not act")
    return {"held_std_na": spread * 1e9, "samples": len(indices)}


USAGE = "usage: python -m dibtap.measure enable [LOG] | fft [LOG] | settle [LOG [WAVEFORM]] | code [LOG] | noise [LOG]"
MOST_ARGUMENTS = {"enable": 2, "fft": 2, "settle": 3, "code": 2, "noise": 2}
EXPECTED = {"enable": (), "fft": ("input_hz", "sample_hz"), "settle": ("settle_start", "settle_end"),
            "code": tuple(f"code{code}" for code in range(64)), "noise": NOISE_FIGURES}


def main(argv=None):
    """Print the figures that a bench's own output needs computed, for signoff's post step."""
    arguments = list(sys.argv[1:] if argv is None else argv)
    if not arguments or arguments[0] not in MOST_ARGUMENTS or len(arguments) > MOST_ARGUMENTS[arguments[0]]:
        print(USAGE, file=sys.stderr)
        return 2
    kind, paths = arguments[0], arguments[1:]
    log = Path(paths[0]) if paths else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"no log {log}")
        figures = parse_figures(log.read_text(), EXPECTED[kind])
        if kind == "enable":
            results = {"t_first_us": enable_time_us(figures)}
        elif kind == "fft":
            results = fft_figures(figures)
        elif kind == "code":
            results = code_figures(figures)
        elif kind == "noise":
            results = noise_figures(figures, log.parent)
        else:
            waveform = Path(paths[1]) if len(paths) == 2 else log.parent / "settle_gate.txt"
            results = settle_figures(figures, read_waveform(waveform))
    except (MeasureError, SimulationError, OSError, UnicodeDecodeError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
