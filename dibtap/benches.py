"""Benches of the tap's analog core."""

import json
import math
import sys
import tomllib
from functools import partial
from pathlib import Path

from dibtap.bias import BiasError, startup_estimate_us
from dibtap.core_report import ReportError, read_values as read_report_values
from dibtap.corners import CornerError, model_header
from dibtap.phases import PhaseError, Timing, tap_lines
from dibtap.stimulus import CONTROLLER_DELAY_NS, EDGE_NS, FIRST_EDGE_NS, StimulusError, clock, clock_bursts, controls, start_edges
from dibtap.measure import (MeasureError, code_figures, enable_time_us, fft_figures, held_spread, ktc_hand_v2, noise_figures,
                            random_amplitude, read_transfer, read_waveform, settle_figures)
from dibtap.render import control_ports, environment
from dibtap.sim import SimulationError, parallel_workers, run_deck, run_parallel
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing.memory import REPORT_SNR_RATIO
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

ROOT = Path(__file__).resolve().parent.parent
CORE_NETLISTS = ("sitap_group", "sitap_gsw", "sitap_half", "sitap_dump", "sitap_cross", "sitap_keep", "sitap_bias",
                 "sitap_core", "sitap_clk", "sitap_logic", "sitap")
REFERENCE = {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": 2.0, "l_um": 2.0}
FULL_CODE = 0b011111
TIMING = {"step_ns": 0.05, "max_step_ns": 2.0, "window_ns": 20.0}
# Solver tolerance and load of the tap benches, chosen by the settings study (python -m dibtap.study)
BENCH_RELTOL = "1e-4"
LOAD_BIAS = "copied"
# The delay lines, the single tap, the bus and the bus step move by more than the study allows at 1e-4
ERROR_RELTOL = "1e-5"
NEGATIVE_CODE = 0b111111
FIGURES = {
    "twocell": ("error_pct", "error_signed_pct"),
    "supply": ("iq_ua", "ipd_na", "ipd_stopped_na", "ipd_running_na"),
    "single": ("gain_plus", "gain_minus"),
    "bus": ("share", "holding_change_pct"),
    "bus_step": ("error_pct", "inp_high_v", "inp_low_v", "inn_high_v", "inn_low_v"),
    "core_dc": ("half_a_ua", "half_b_ua", "input_v", "keeper_v", "keeper_ua"),
    "hold8": ("held_change_pct", "inp_low", "inp_high", "inn_low", "inn_high"),
    "twocell_skew_high": ("error_pct",),
    "twocell_skew_low": ("error_pct",),
    "latch": ("held_change_pct",),
    "disabled": ("live_change_pct",),
    "enable": ("enable_at", "held0", "held_at0"),
    "fft": ("input_hz", "sample_hz", "held0"),
    "fft_long": ("input_hz", "sample_hz", "held0"),
    "settle": ("settle_start", "settle_end"),
    "settle_long": ("settle_start", "settle_end"),
    "code": tuple(f"code{code}" for code in range(64)),
    "code_registers": tuple(f"code{code}" for code in range(64)),
    "code_resample": tuple(f"code{code}" for code in range(64)),
    "noise": ("kelvin", "signal_ua", "g_m_a", "g_m_b", "r_na", "r_pa", "r_nb", "r_pb", "gm_n_a", "gm_p_a", "gm_n_b",
              "gm_p_b"),
    "ktc_static": ("held0",),
}
HOLD_PERIODS = 8
POWERDOWN_SETTLE_NS = 2000.0
POWERDOWN_WINDOW_NS = 100.0
RUNNING_SETTLE_PERIODS = 2
RUNNING_READ_PERIODS = 2
SETTLE_READ_BEFORE_NS = 2.0
FFT_SAMPLES = 32
FFT_CYCLES = 7
# The long form, run once outside CI, at a near frequency with an odd count of cycles
FFT_LONG_SAMPLES = 64
FFT_LONG_CYCLES = 15
ENABLE_PERIODS = 10
# The code bench holds from this long after its gate switches open, then gives every code a slot of its own
CODE_HOLD_AFTER_NS = 20.0
CODE_SLOT_NS = 6.0
CODE_READ_NS = 2.0
GATE_LEAD_NS = 3.0
# The codes are compared with each other, so the sampling error common to them needs no tighter tolerance
CODE_RELTOL = "1e-4"
# Both long forms of the code bench must give the short form's INL within this many LSB
CODE_FORM_AGREEMENT = 0.05
SKEW_NS = 1.0
# The delay lines sample this many whole periods before the transfer that they read, because the first
# sample after the operating point reads 0.1 % low at ff_hot
LEAD_PERIODS = 1
# The signal current rises once the first tap samples, so its held gates start from a zero sample that matches the bus
INPUT_DELAY_NS = 8.0
INPUT_RAMP_NS = 4.0
CHECKS = {"core_dc": None, "hold8": ("tt", "ss_cold", "ff_hot"), "settle": ("tt",), "settle_long": ("tt",)}
# A doubled phase 1 may move the settling time by no more than this, or the final value is read too late
SETTLE_AGREEMENT = 0.10
# The settling relations must agree with the settle bench closely enough to catch a factor of 2
SETTLE_PREDICTION_RATIO = 1.5
# The hand estimate of the regulator's start-up must agree as closely with the enable bench
ENABLE_ESTIMATE_RATIO = 1.5
# The sampled noise is integrated from well below the sampling rate to a decade above what a 0.5 ns gate edge follows
NOISE_BAND_HZ = (1e3, 1e10)
NOISE_POINTS_PER_DECADE = 20
# The total noise per half must lie within this power ratio of the hand kT/C value, and the static
# check's spread within this ratio of its rms, so that a factor of 2 in power is caught
NOISE_HAND_RATIO = (0.7, 1.4)
STATIC_HAND_RATIO = (0.8, 1.25)
# Forty held samples, one sampling period each, give the spread within about 11 % (1 / sqrt(2 (N - 1)))
# in near two minutes of CPU
STATIC_SAMPLES = 40
STATIC_NOISE_STEP_NS = 2.0
# ngspice 45 repeats trrandom from a seed, but not trnoise, so the static check uses trrandom
STATIC_SEED = 1
STATIC_WINDOW_NS = 20.0
# The held samples move by under 1 nA between reltol 1e-3 and 1e-5, against a spread near 25 nA,
# and the looser tolerance saves a third of the run time
STATIC_RELTOL = "1e-3"
CONFIGURATION = ROOT / "signoff" / "sitap.toml"
PENDING = ROOT / "signoff" / "pending"
QUIESCENT_TOLERANCE = 0.10
# The keeper's reference must lie closer to the sampling input's voltage than the signal's own swing at
# m = 0.5 (about 0.15 V), and draw under 5 % of a tap's quiescent current
KEEPER_OFFSET_V = 0.10
KEEPER_CURRENT_UA = 3.0
# A long hold may cost no more than the transmission error allows two transfers
HOLD_LIMIT_PCT = 1.0


class BenchError(Exception):
    """A bench that cannot be written or run, or that printed no usable figure."""


def half_current_ua(spec, sizing):
    """Signal current of a half at the specification's index: 4 m J_AB."""
    return round(unit_input_ua(sizing["bias"]["unit_current_ua"], spec["signal"]["modulation_index"]) * sizing["units"], 6)


def common_values(spec, sizing, sizing_path):
    return {
        "sizing_path": Path(sizing_path).as_posix(),
        "includes": [f"build/netlist/{cell}.spice" for cell in CORE_NETLISTS],
        "ibias_ua": spec["bias"]["ibias_ua"],
        "reference": REFERENCE,
        "modulation_index": spec["signal"]["modulation_index"],
        "current_ua": half_current_ua(spec, sizing),
        "quiescent_v": sizing["bias"]["input_quiescent_v"],
        "control_ports": control_ports(sizing["groups"]),
        "step_ns": TIMING["step_ns"],
        "max_step_ns": TIMING["max_step_ns"],
        "reltol": BENCH_RELTOL,
        "load_bias": LOAD_BIAS,
        "ramp_ns": (FIRST_EDGE_NS + INPUT_DELAY_NS, FIRST_EDGE_NS + INPUT_DELAY_NS + INPUT_RAMP_NS),
    }


def period_ns(spec):
    return 1e3 / spec["signal"]["clock_mhz"]


def tap(spec, phase, samples, codes, clock_node="clk", period=None):
    """One tap's phase, clock node and controller lines."""
    return {"phase": phase, "clock_node": clock_node,
            "lines": controls(period or period_ns(spec), phase, samples, codes)}


def end_of(spec, phase, period, skew_ns=0.0):
    """Time at which the phase 2 that follows period's sampling is read, just before it ends."""
    return round(start_edges(period_ns(spec), phase, period + 1)[-1] + period_ns(spec) + skew_ns, 4)


def window(end_ns):
    return (round(end_ns - TIMING["window_ns"], 4), round(end_ns, 4))


def twocell_values(spec, sizing, sizing_path, lead_periods=LEAD_PERIODS):
    """Two taps at code +31: the first samples while clk is high, the second while it is low.

    lead_periods adds whole periods of sampling before the transfer that is read.
    """
    periods = 2 + lead_periods
    read = end_of(spec, 1, lead_periods)
    taps = {"1": tap(spec, 0, [True] * periods, [FULL_CODE] * periods),
            "2": tap(spec, 1, [True] * periods, [FULL_CODE] * periods)}
    return dict(common_values(spec, sizing, sizing_path), reltol=ERROR_RELTOL, code="011111", taps=taps, clock=clock(period_ns(spec)),
                stop_ns=round(read + 1.0, 4), window_ns=window(read))


def skew_values(order):
    """One delay line at code +31 whose receiver's clock is SKEW_NS late, the first tap on the given clock half."""
    first = 0 if order == "high" else 1

    def values(spec, sizing, sizing_path, lead_periods=LEAD_PERIODS):
        receiver = 1 - first
        periods = 2 + first + lead_periods
        taps = {"1": tap(spec, first, [True] * (2 + lead_periods), [FULL_CODE] * (2 + lead_periods)),
                "2": tap(spec, receiver, [True] * periods, [FULL_CODE] * periods, "clklate")}
        read = end_of(spec, receiver, first + lead_periods, SKEW_NS)
        return dict(common_values(spec, sizing, sizing_path), reltol=ERROR_RELTOL, taps=taps, order=order, skew_ns=SKEW_NS,
                    clock=clock(period_ns(spec)), late_clock=clock(period_ns(spec), SKEW_NS),
                    window_ns=window(read), stop_ns=round(read + 1.0, 4))

    return values


def supply_values(spec, sizing, sizing_path, running_settle_periods=RUNNING_SETTLE_PERIODS):
    """One tap sampling every period at zero input, then en low with clk stopped, then en low with clk running again.

    The quiescent current is averaged over the third period, and the
    power-down current with the clock running over whole periods. The
    power-down current is read in the transient, because an operating
    point of the stopped tap can settle a register at its metastable point.
    """
    periods = 3
    period = period_ns(spec)
    edges = start_edges(period, 0, periods)
    window_end = round(edges[-1] + period, 4)
    disable = round(window_end + 10.0, 4)
    stopped_end = round(disable + POWERDOWN_SETTLE_NS + POWERDOWN_WINDOW_NS, 4)

    # Restart the clock once the stopped window is read
    # The window starts a quarter period after a rising edge, because ngspice's average loses a fraction of a
    # femtocoulomb when a window ends on an edge's 45 uA spike, several percent of a nanoampere figure.
    running_start = round(stopped_end + (running_settle_periods + 0.25) * period, 4)
    stop = round(running_start + RUNNING_READ_PERIODS * period, 4)
    bursts = [(FIRST_EDGE_NS, periods), (stopped_end, running_settle_periods + RUNNING_READ_PERIODS + 1)]
    return dict(common_values(spec, sizing, sizing_path), code="011111", clock=clock_bursts(period, bursts),
                tap=tap(spec, 0, [True] * periods, [FULL_CODE] * periods), disable_ns=disable, stop_ns=stop,
                window_ns=(round(edges[-1], 4), window_end),
                powerdown_ns=(round(stopped_end - POWERDOWN_WINDOW_NS, 4), stopped_end), running_ns=(running_start, stop))


def single_values(spec, sizing, sizing_path):
    """One tap at +1 and one at -1, each sampling once and read at the end of its phase 2."""
    taps = {name: tap(spec, 0, [True, False], [code] * 2) for name, code in (("plus", FULL_CODE), ("minus", NEGATIVE_CODE))}
    read = end_of(spec, 0, 0)
    return dict(common_values(spec, sizing, sizing_path), reltol=ERROR_RELTOL, taps=taps, clock=clock(period_ns(spec)),
                stop_ns=round(read + 1.0, 4), window_ns=window(read))


def bus_values(spec, sizing, sizing_path):
    """A samples the bus in the first period and B in the second, while the other holds; both are read after each."""
    current = half_current_ua(spec, sizing)
    taps = {"a": tap(spec, 0, [True, False], [FULL_CODE] * 2), "b": tap(spec, 0, [False, True], [FULL_CODE] * 2)}
    first, second = window(end_of(spec, 0, 0)), window(end_of(spec, 0, 1))
    reads = [("a_first", "a", first), ("a_second", "a", second), ("b_second", "b", second)]
    step = start_edges(period_ns(spec), 0, 1)[0] + 0.75 * period_ns(spec)
    return dict(common_values(spec, sizing, sizing_path), reltol=ERROR_RELTOL, taps=taps, reads=reads, clock=clock(period_ns(spec)),
                first_ua=current, second_ua=round(current / 2, 6), input_step_ns=round(step, 4),
                stop_ns=round(second[1] + 1.0, 4))


def bus_step_values(spec, sizing, sizing_path):
    """Minus m sampled and held through the first period, then plus m from the clock edge that starts the second
    sampling phase 1, read at the end of that period's phase 2."""
    edges = start_edges(period_ns(spec), 0, 2)
    read = end_of(spec, 0, 1)
    return dict(common_values(spec, sizing, sizing_path), reltol=ERROR_RELTOL, tap=tap(spec, 0, [True, True], [FULL_CODE] * 2),
                clock=clock(period_ns(spec)), input_step_ns=round(edges[1], 4), edge_ns=EDGE_NS,
                window_ns=window(read), stop_ns=round(read + 1.0, 4))


def core_dc_values(spec, sizing, sizing_path):
    """Every unit of both halves of the core, for the sum of their N memory currents."""
    units = [f"xg{bit}_{unit}" for bit, group in enumerate(sizing["groups"]) for unit in range(group)]
    return dict(common_values(spec, sizing, sizing_path), units=units, model_n=sizing["devices"]["memory_n"]["model"],
                bus_taps=sizing["bus_taps"])


def hold8_values(spec, sizing, sizing_path):
    """One sample, then HOLD_PERIODS periods with sel low, read in the first and the last phase 2."""
    periods = HOLD_PERIODS + 1
    return dict(common_values(spec, sizing, sizing_path), holds=HOLD_PERIODS, clock=clock(period_ns(spec)),
                tap=tap(spec, 0, [True] + [False] * HOLD_PERIODS, [FULL_CODE] * periods),
                first=window(end_of(spec, 0, 0)), last=window(end_of(spec, 0, HOLD_PERIODS)),
                stop_ns=round(end_of(spec, 0, HOLD_PERIODS) + 1.0, 4))


def enable_ns(spec):
    """en rises a quarter period after the second clock edge."""
    return round(start_edges(period_ns(spec), 0, 2)[1] + period_ns(spec) / 4, 4)


def enable_values(spec, sizing, sizing_path, periods=ENABLE_PERIODS):
    """en rises, then the tap samples and holds every period."""
    edges = start_edges(period_ns(spec), 0, periods)
    enable = enable_ns(spec)
    windows = [window(end_of(spec, 0, k)) for k in range(periods) if edges[k] > enable]
    return dict(common_values(spec, sizing, sizing_path), clock=clock(period_ns(spec)), enable_ns=enable,
                tap=tap(spec, 0, [True] * periods, [FULL_CODE] * periods), windows=windows,
                stop_ns=round(windows[-1][1] + 1.0, 4))


def fft_values(spec, sizing, sizing_path, samples=FFT_SAMPLES, cycles=FFT_CYCLES):
    """One tap sampling a sine every period, read after a first period that starts it."""
    periods = samples + 1
    sample_hz = spec["signal"]["clock_mhz"] * 1e6
    windows = [window(end_of(spec, 0, k)) for k in range(1, periods)]
    return dict(common_values(spec, sizing, sizing_path), clock=clock(period_ns(spec)),
                tap=tap(spec, 0, [True] * periods, [FULL_CODE] * periods), windows=windows,
                samples=samples, cycles=cycles, sample_hz=sample_hz,
                input_hz=round(sample_hz * cycles / samples, 6),
                stop_ns=round(windows[-1][1] + 1.0, 4))


def settle_values(spec, sizing, sizing_path, phase1_scale=1.0):
    """Minus m sampled in the first period and plus m in the second, the step made while the tap holds.

    phase1_scale stretches the high half of clk, which is phase 1 of this
    tap, to show that the figure does not depend on where phase 1 ends.
    """
    half = period_ns(spec) / 2
    period = round(half * phase1_scale + half, 4)
    edges = start_edges(period, 0, 2)
    return dict(common_values(spec, sizing, sizing_path), clock=clock(period, high_ns=half * phase1_scale),
                tap=tap(spec, 0, [True, True], [FULL_CODE] * 2, period=period),
                step_ns_at=round(edges[0] + half * phase1_scale + half / 2, 4), read_before_ns=SETTLE_READ_BEFORE_NS,
                bus_load_ff=spec["array"]["bus_load_ff"],
                stop_ns=round(edges[1] + half * phase1_scale + 10.0, 4))


def latch_values(spec, sizing, sizing_path):
    """Sample, then hold while sel and c for the next period change 2 ns after the controller's edge."""
    samples, codes = [True, False, True], [FULL_CODE, FULL_CODE, 0]
    first, held = window(end_of(spec, 0, 0, SKEW_NS)), window(end_of(spec, 0, 1, SKEW_NS))
    return dict(common_values(spec, sizing, sizing_path), tap=tap(spec, 0, samples, codes),
                clock=clock(period_ns(spec), SKEW_NS), skew_ns=SKEW_NS, controller_delay_ns=CONTROLLER_DELAY_NS,
                first=first, held=held, stop_ns=round(held[1] + 1.0, 4))


def disabled_values(spec, sizing, sizing_path):
    """A live tap with a disabled one on its output bus, and the same live tap alone."""
    taps = {name: tap(spec, 0, [True] * 2, [FULL_CODE] * 2) for name in ("live", "alone", "off")}
    read = end_of(spec, 0, 1)
    return dict(common_values(spec, sizing, sizing_path), taps=taps, clock=clock(period_ns(spec)),
                stop_ns=round(read + 1.0, 4), window_ns=window(read))


def core_lines(bits):
    """The core's line ports in the order of line_levels."""
    return (["gate", "gate_b", "to_in"] + [f"to_out{bit}" for bit in bits] + [f"to_dump{bit}" for bit in bits]
            + ["direct", "swap"])


def line_levels(code, bits):
    """Levels of the core's lines in hold for one code: gate and input switches open, then the output, dump and sign lines."""
    magnitude = [bool(code >> bit & 1) for bit in bits]
    negative = bool(code >> len(bits) & 1)
    return [False, True, False] + magnitude + [not bit for bit in magnitude] + [negative, not negative]


def wave(points):
    """PWL of a line from (time in ns, level) points."""
    return "pwl(" + " ".join(f"{time:.4f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def code_lines(bits, edge_ns, open_ns, first_slot_ns, slot_ns=CODE_SLOT_NS):
    """PWL of every core line: one sampling phase 1 from edge_ns, then every code in turn for slot_ns each.

    The gate switches open at open_ns and the input switches GATE_LEAD_NS
    later, as the clock generator orders them. Each line moves only where
    the next code changes it.
    """
    names = core_lines(bits)
    release = open_ns + GATE_LEAD_NS
    sampling = {"gate": [(0.0, False), (edge_ns + EDGE_NS, False), (edge_ns + 2 * EDGE_NS, True), (open_ns, True)],
                "to_in": [(0.0, False), (edge_ns + EDGE_NS, False), (edge_ns + 2 * EDGE_NS, True), (release, True)]}
    sampling["gate_b"] = [(time, not level) for time, level in sampling["gate"]]
    for bit in bits:
        sampling[f"to_dump{bit}"] = [(0.0, True), (edge_ns, True), (edge_ns + EDGE_NS, False),
                                     (release + EDGE_NS, False)]
    hold = line_levels(0, bits)
    points = {name: sampling.get(name, [(0.0, level)]) for name, level in zip(names, hold)}
    for name, level in zip(names, hold):
        if points[name][-1][1] != level:
            points[name].append((points[name][-1][0] + EDGE_NS, level))
    for code in range(2 ** (len(bits) + 1)):
        start = first_slot_ns + code * slot_ns
        for name, level in zip(names, line_levels(code, bits)):
            if points[name][-1][1] != level:
                points[name] += [(start, not level), (start + EDGE_NS, level)]
    return {name: wave(line) for name, line in points.items()}


def code_values(spec, sizing, sizing_path):
    """One sampling period of the core, then every code in turn while the gates hold, each read at the end of its slot."""
    bits = list(range(len(sizing["groups"])))
    edge = FIRST_EDGE_NS
    open_ns = round(edge + period_ns(spec) / 2, 4)
    first_slot = round(open_ns + CODE_HOLD_AFTER_NS, 4)
    count = 2 ** (len(bits) + 1)
    slots = [(round(first_slot + (code + 1) * CODE_SLOT_NS - CODE_READ_NS, 4), round(first_slot + (code + 1) * CODE_SLOT_NS, 4))
             for code in range(count)]
    return dict(common_values(spec, sizing, sizing_path), lines=code_lines(bits, edge, open_ns, first_slot),
                order=core_lines(bits), slots=slots, reltol=CODE_RELTOL, stop_ns=slots[-1][1])


def code_long_values(form):
    """The whole tap at every code in turn, read in phase 2: one sample held while the registers step the code, or a new sample each period."""
    def values(spec, sizing, sizing_path):
        count = 2 ** (len(sizing["groups"]) + 1)
        if form == "registers":
            samples, codes, first = [True] + [False] * count, [FULL_CODE] + list(range(count)), 1
        else:
            samples, codes, first = [True] * count, list(range(count)), 0
        slots = [window(end_of(spec, 0, period)) for period in range(first, first + count)]
        return dict(common_values(spec, sizing, sizing_path), form=form, clock=clock(period_ns(spec)),
                    tap=tap(spec, 0, samples, codes), slots=slots, reltol=CODE_RELTOL, stop_ns=round(slots[-1][1] + 1.0, 4))

    return values


def noise_values(spec, sizing, sizing_path):
    """The core sampling at zero input, with test currents into each input node and across each gate switch."""
    inputs = {"a": "inp", "b": "inn"}
    sources = [{"name": f"in_{half}", "nodes": f"0 {node}"} for half, node in inputs.items()]
    sources += [{"name": f"{side}{half}", "nodes": f"{node} xcore.xhalf_{half}.g{side}"}
                for half, node in inputs.items() for side in ("n", "p")]
    return dict(common_values(spec, sizing, sizing_path), inputs=inputs, sources=sources,
                low_hz=f"{NOISE_BAND_HZ[0]:g}", band_hz=[f"{value:g}" for value in NOISE_BAND_HZ],
                points_per_decade=NOISE_POINTS_PER_DECADE)


def static_values(spec, sizing, sizing_path, amplitude_na, samples=STATIC_SAMPLES):
    """The core on ideal lines, sampling zero input every period with a seeded random current at each input node.

    Each held sample is read at the end of its own phase 2, so every period
    gives one sample.
    """
    period = period_ns(spec)
    try:
        lines, _ = tap_lines(Timing(period), 0, [True] * samples, [FULL_CODE] * samples, "{vdd}")
    except PhaseError as error:
        raise BenchError(f"ktc_static: {error}") from None
    windows = [(round((k + 1) * period - STATIC_WINDOW_NS, 4), round((k + 1) * period, 4)) for k in range(samples)]
    return dict(common_values(spec, sizing, sizing_path), lines=lines, windows=windows, samples=samples,
                amplitude_na=f"{amplitude_na:.4g}", noise_step_ns=f"{STATIC_NOISE_STEP_NS:g}", seed=STATIC_SEED, reltol=STATIC_RELTOL,
                stop_ns=round(windows[-1][1] + 1.0, 4))


def render_static(spec, sizing, sizing_path, amplitude_na, samples=STATIC_SAMPLES):
    values = static_values(spec, sizing, sizing_path, amplitude_na, samples)
    return environment().get_template("benches/ktc_static.sp.j2").render(name="ktc_static", **values)


BENCHES = {"twocell": twocell_values, "twocell_skew_high": skew_values("high"),
           "twocell_skew_low": skew_values("low"), "supply": supply_values,
           "single": single_values, "bus": bus_values, "bus_step": bus_step_values, "core_dc": core_dc_values,
           "hold8": hold8_values,
           "enable": enable_values, "latch": latch_values, "disabled": disabled_values, "fft": fft_values,
           "fft_long": lambda *values: fft_values(*values, samples=FFT_LONG_SAMPLES, cycles=FFT_LONG_CYCLES),
           "settle": settle_values, "settle_long": lambda *values: settle_values(*values, phase1_scale=2.0),
           "code": code_values, "code_registers": code_long_values("registers"),
           "code_resample": code_long_values("resample"), "noise": noise_values}


def render_bench(name, spec, sizing, sizing_path, values=None):
    """Render one bench, from its own values unless others are given; the two skewed delay lines share one template."""
    values = BENCHES[name](spec, sizing, sizing_path) if values is None else values
    template = "twocell_skew" if name.startswith("twocell_skew") else name.removesuffix("_long")
    template = "code_long" if name in ("code_registers", "code_resample") else template
    return environment().get_template(f"benches/{template}.sp.j2").render(name=name, **values)


def write_benches(spec_path, sizing_path, build):
    """Render every bench into BUILD/benches, as signoff runs them."""
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    folder = Path(build) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        target = folder / f"{name}.sp"
        target.write_text(render_bench(name, spec, sizing, sizing_path))
        print(f"benches: wrote {target}")
        written.append(target)
    return written


def local_deck(deck, corner, models, root=ROOT, seed=None):
    """The deck as signoff would run it: the corner's supply and models, a mismatch sample if seeded, and the cells from the build."""
    lines = deck.replace("{vdd}", f"{corner.supply_v:g}").splitlines()
    title, body = lines[0], lines[1:]
    body = [f'.include "{(root / line.split(chr(34))[1]).as_posix()}"' if line.startswith(".include") else line
            for line in body]
    return "\n".join([title, *model_header(corner, models, seed), *body]) + "\n"


def run_bench(name, deck, corner, models, folder, seed=None):
    """Run one bench at one corner, or one mismatch sample of it, and return its figures and the CPU seconds of its ngspice run."""
    usage = {}
    run_folder = Path(folder) / name / (corner.name if seed is None else f"{corner.name}_sample_{seed}")
    figures = run_deck(local_deck(deck, corner, models, seed=seed), run_folder, name, FIGURES[name], usage)
    values = {}
    for figure in FIGURES[name]:
        value = figures[figure][-1]
        if not math.isfinite(value):
            raise BenchError(f"{name} at {corner.name}: {figure} is {value}")
        values[figure] = value
    try:
        if name == "enable":
            values = {"t_first_us": enable_time_us(figures)}
        elif name.startswith("fft"):
            values = fft_figures(figures)
        elif name.startswith("code"):
            values = code_figures(figures)
        elif name.startswith("settle"):
            values = settle_figures(figures, read_waveform(run_folder / "settle_gate.txt"))
        elif name == "noise":
            values = noise_figures(figures, run_folder)
        elif name == "ktc_static":
            values = held_spread(figures)
    except MeasureError as error:
        raise BenchError(f"{name} at {corner.name}: {error}") from None
    return values, usage["cpu_s"]


def check_quiescent(values, j_ab_ua, corner, tolerance=QUIESCENT_TOLERANCE):
    """Failures of a corner whose halves carry J_AB outside the tolerance."""
    failures = []
    for half in ("a", "b"):
        current = values[f"half_{half}_ua"]
        if not current > 0 or abs(current / j_ab_ua - 1) > tolerance:
            failures.append(f"core_dc at {corner}: half {half} carries {current:.3f} uA against J_AB {j_ab_ua:g} uA"
                            f" (limit {tolerance:.0%})")
    return failures


def check_keeper(values, corner, offset_v=KEEPER_OFFSET_V, current_ua=KEEPER_CURRENT_UA):
    """Failures of a corner whose keeper holds the bus away from the sampling input's voltage or draws too much."""
    failures = []
    offset = values["keeper_v"] - values["input_v"]
    if not abs(offset) <= offset_v:
        failures.append(f"core_dc at {corner}: the keeper holds the bus at {values['keeper_v']:.4f} V, {offset:+.4f} V from"
                        f" the sampling input (limit {offset_v} V)")
    if not 0 < values["keeper_ua"] <= current_ua:
        failures.append(f"core_dc at {corner}: the keeper draws {values['keeper_ua']:.3f} uA (limit {current_ua} uA)")
    return failures


def check_hold(values, supply_v, corner, limit_pct=HOLD_LIMIT_PCT):
    """Failures of a long hold whose held output moved or whose input left the rails."""
    failures = []
    if not abs(values["held_change_pct"]) <= limit_pct:
        failures.append(f"hold8 at {corner}: the held output moved by {values['held_change_pct']:+.4f} % (limit {limit_pct} %)")
    for node in ("inp", "inn"):
        if not (values[f"{node}_low"] >= 0 and values[f"{node}_high"] <= supply_v):
            failures.append(f"hold8 at {corner}: {node} ran from {values[node + '_low']:.3f} to {values[node + '_high']:.3f} V,"
                            f" outside 0 to {supply_v:g} V")
    return failures


def read_values(values_path):
    """signoff's spec/values.csv as (row, corner) -> value."""
    try:
        rows = read_report_values(values_path)
    except ReportError as error:
        raise BenchError(str(error)) from None
    return {(row, corner): value for row, corners in rows.items() for corner, value in corners.items()}


def apply_misses(found, checked, misses, say=print):
    """Failures left once the listed misses are printed; found maps each checked name to its failures.

    A listed miss that found no failure is itself a failure, so that its row
    is removed.
    """
    failures = []
    for name in checked:
        messages = found.get(name, [])
        if name in misses:
            if not messages:
                failures.append(f"{name} passes, so remove its row dibtap:miss:{name}")
            for message in messages:
                say(f"  listed miss: {message}")
        else:
            failures += messages
    return failures


def check_enable_estimate(measured_us, estimate_us, ratio=ENABLE_ESTIMATE_RATIO):
    """A failure when the enable bench and the hand estimate of the regulator's start-up differ by more than ratio."""
    if not 1 / ratio <= measured_us / estimate_us <= ratio:
        return (f"enable at tt reads {measured_us:.3f} us against {estimate_us:.3f} us from the start-up estimate"
                f" (limit a ratio of {ratio})")
    return None


def first_read_after_us(spec, settled_us):
    """Time from en rising to the read-out of the first sample whose phase 1 starts settled_us after it."""
    edges = start_edges(period_ns(spec), 0, ENABLE_PERIODS)
    ready = enable_ns(spec) + settled_us * 1e3
    later = [k for k, edge in enumerate(edges) if edge >= ready]
    if not later:
        raise BenchError(f"no sampling phase of the enable bench starts {settled_us:.3f} us after en")
    return (end_of(spec, 0, later[0]) - enable_ns(spec)) * 1e-3


def compare_enable(values_path, spec_path, sizing_path, bias_report_path, misses=frozenset(), say=print):
    """Hold signoff's enable time at tt against the hand estimate of the bias cell's start-up.

    The estimate is the read-out of the first sample taken after the P mirror's
    gates and the Miller capacitance have settled.
    """
    measured = read_values(values_path).get(("enable_time", "tt"))
    if measured is None:
        raise BenchError(f"{values_path} holds no enable_time at tt")
    try:
        result = json.loads(Path(bias_report_path).read_text())["corners"]["tt"]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise BenchError(f"{bias_report_path}: no bias result at tt ({error})") from None
    sizing = load_sizing(sizing_path)
    try:
        settled, mirror, slew = startup_estimate_us(sizing["devices"], result, sizing["supply_v"])
    except (BiasError, KeyError) as error:
        raise BenchError(f"start-up estimate: {error}") from None
    estimate = first_read_after_us(load_spec(spec_path), settled)
    say(f"  enable at tt {measured:.3f} us, estimate {estimate:.3f} us (settled {settled:.3f} us after en, {mirror:.3f} us"
        f" for the P mirror gates and {slew:.3f} us for the Miller capacitance)")
    failure = check_enable_estimate(measured, estimate)
    failures = apply_misses({"enable_estimate": [failure] if failure else []}, ["enable_estimate"], misses, say)
    if failures:
        raise BenchError("; ".join(failures))


def listed_misses(pending=PENDING):
    """Names of the rows dibtap:miss:NAME in the pending list."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{pending}: {error}") from None
    prefix = "dibtap:miss:"
    return {line.split()[0][len(prefix):] for line in lines if line.startswith(prefix) and line.split()[0] != prefix + "*"}


def judge_rows(values_path, configuration=CONFIGURATION, say=print, misses=frozenset()):
    """Hold signoff's figures of the project's own rows to their limits, at every corner each row names.

    signoff prints these rows as stretch rows while the tap has no layout, so
    this is where they gate. A row named in misses is printed as a listed
    miss rather than failing, and must then miss somewhere.
    """
    try:
        rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{configuration}: {error}") from None
    found = read_values(values_path)
    missed = {}
    for row in rows:
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        missed[row["name"]] = []
        for corner in row.get("corners", []):
            value = found.get((row["name"], corner))
            if value is None or not low <= value <= high:
                missed[row["name"]].append(f"{row['name']} at {corner}: {value}, outside {low} to {high}")
            else:
                say(f"  {row['name']:<22} {corner:<8} {value:.5g} (limits {low} to {high})")
    failures = apply_misses(missed, list(missed), misses, say)
    if failures:
        raise BenchError("; ".join(failures))
    return len(rows)


def check_settle(normal_ns, long_ns, predicted_ns, agreement=SETTLE_AGREEMENT, ratio=SETTLE_PREDICTION_RATIO):
    """Failures, keyed by their miss names, of settle at tt against a doubled phase 1 and against the relations."""
    failures = {}
    if not abs(long_ns - normal_ns) <= agreement * min(normal_ns, long_ns):
        failures["settle_doubled_phase1"] = (f"settle at tt reads {normal_ns:.2f} ns, and {long_ns:.2f} ns with phase 1"
                                             f" doubled (limit {agreement:.0%} apart)")
    if not 1 / ratio <= normal_ns / predicted_ns <= ratio:
        failures["settle_prediction"] = (f"settle at tt reads {normal_ns:.2f} ns against {predicted_ns:.2f} ns from the"
                                         f" settling relations (limit a ratio of {ratio})")
    return failures


def check_noise_hand(noise_uv, hand_v2, ratio=NOISE_HAND_RATIO):
    """A failure when the noise bench's total per half and the hand kT/C value differ in power by more than ratio."""
    measured = (noise_uv * 1e-6) ** 2 / hand_v2
    if not ratio[0] <= measured <= ratio[1]:
        return (f"noise at tt reads {noise_uv:.1f} uV a half, {measured:.2f} times the power of the hand value"
                f" {math.sqrt(hand_v2) * 1e6:.1f} uV (limit {ratio[0]} to {ratio[1]})")
    return None


def check_static(held_std_na, hand_na, ratio=STATIC_HAND_RATIO):
    """A failure when the static check's spread and the hand value of the held current differ by more than ratio."""
    measured = held_std_na / hand_na
    if not ratio[0] <= measured <= ratio[1]:
        return (f"ktc_static at tt spreads {held_std_na:.2f} nA, {measured:.2f} times the hand value {hand_na:.2f} nA"
                f" (limit {ratio[0]} to {ratio[1]})")
    return None


def static_amplitude_na(noise, folder, step_ns=STATIC_NOISE_STEP_NS):
    """Noise source amplitude at each input node that gives the noise bench's differential total."""
    try:
        transfers = [read_transfer(Path(folder) / f"transfer_in_{half}.txt") for half in ("a", "b")]
        return random_amplitude(2 * (noise["noise_uv"] * 1e-6) ** 2, transfers, step_ns * 1e-9) * 1e9
    except MeasureError as error:
        raise BenchError(f"ktc_static: {error}") from None


def noise_checks(spec, sizing, sizing_path, build, say=print):
    """noise at tt against the hand kT/C value, then the static check with a seeded noise source sized from its total.

    Returns the failures keyed by their miss names and the report entries.
    The static check runs after noise, whose run folder holds the transfers
    that size its source.
    """
    corners = {corner.name: corner for corner in spec_corners(spec)}
    if "tt" not in corners:
        raise BenchError("noise: the specification has no corner tt")
    corner, folder = corners["tt"], Path(build) / "core"
    noise, noise_cpu = run_bench("noise", (Path(build) / "benches" / "noise.sp").read_text(), corner, models_file(spec),
                                 folder)
    amplitude = static_amplitude_na(noise, folder / "noise" / corner.name)
    deck = render_static(spec, sizing, sizing_path, amplitude)
    (Path(build) / "benches" / "ktc_static.sp").write_text(deck)
    say(f"benches: wrote {Path(build) / 'benches' / 'ktc_static.sp'} with {amplitude:.4g} nA of seeded noise at each input")
    static, static_cpu = run_bench("ktc_static", deck, corner, models_file(spec), folder)

    # Hand values of one half at tt
    prediction = sizing["corners"]["tt"]["prediction"]
    kelvin = corner.temperature_c + 273.15
    try:
        hand_v2 = ktc_hand_v2(spec["memory"]["noise_factor"], kelvin, prediction["gate_capacitance_ff"] * 1e-15)
    except MeasureError as error:
        raise BenchError(f"noise: {error}") from None
    hand_na = math.sqrt(2 * hand_v2) * prediction["gm_us"] * 1e-6 * 1e9
    predicted_na = noise["held_noise_na"]

    say(f"  noise       tt       snr_db {noise['snr_db']:.2f} against {sizing['budget']['snr_db']:.2f} from the sizing,"
        f" {noise['noise_uv']:.1f} uV a half against {math.sqrt(hand_v2) * 1e6:.1f} uV from the hand formula"
        f" (power ratio {(noise['noise_uv'] * 1e-6) ** 2 / hand_v2:.2f}), switch share {noise['switch_share']:.3f},"
        f" the kit's switch noise {noise['kit_switch_ratio']:.2f} of a resistor's ({noise_cpu:.1f} s CPU)")
    say(f"  noise       tt       the devices' noise as m_th {noise['noise_factor']:.2f} against"
        f" {spec['memory']['noise_factor']:g}, the loop's noise bandwidth as C_g {noise['noise_capacitance_ff']:.0f} fF"
        f" against {prediction['gate_capacitance_ff']:.0f} fF")
    say(f"  noise       tt       cascode SNR ratio {sizing['operating_point']['cascode_snr_ratio']:.4f}"
        f" against the report's {REPORT_SNR_RATIO}")
    say(f"  ktc_static  tt       {static['samples']} held samples spread {static['held_std_na']:.2f} nA against"
        f" {hand_na:.2f} nA from the hand formula and {predicted_na:.2f} nA from noise ({static_cpu:.1f} s CPU)")
    failures = {}
    for name, failure in (("noise_hand", check_noise_hand(noise["noise_uv"], hand_v2)),
                          ("ktc_static", check_static(static["held_std_na"], hand_na))):
        failures[name] = [failure] if failure else []
    report = {"noise": {"tt": dict(noise, hand_uv=math.sqrt(hand_v2) * 1e6, cpu_s=round(noise_cpu, 2))},
              "ktc_static": {"tt": dict(static, amplitude_na=amplitude, hand_na=hand_na, noise_na=predicted_na,
                                        cpu_s=round(static_cpu, 2))}}
    return failures, report


def run_checks(spec_path, sizing_path, build, say=print, misses=frozenset()):
    """The DC check of J_AB at every corner, the long hold at the extreme corners, and settle's, noise's and the static
    check's own checks at tt.

    A failure whose name is in misses is printed as a listed miss.
    """
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    corners = {corner.name: corner for corner in spec_corners(spec)}
    folder = Path(build) / "core"
    decks = {name: (Path(build) / "benches" / f"{name}.sp").read_text() for name in CHECKS}
    jobs = [(name, corners[corner]) for name, wanted in CHECKS.items() for corner in (wanted or corners)]
    say(f"benches: running {', '.join(CHECKS)} in {len(jobs)} runs in {folder}, and noise and ktc_static at tt")
    noise_lines = []
    calls = [partial(noise_checks, spec, sizing, sizing_path, build, noise_lines.append)]
    calls += [partial(run_bench, name, decks[name], corner, models_file(spec), folder) for name, corner in jobs]
    (noise_failures, noise_report), *results = run_parallel(calls, parallel_workers(len(jobs)))

    # Judge and print
    failures, report = [], {}
    for (name, corner), (values, cpu) in zip(jobs, results):
        if name == "core_dc":
            failures += check_quiescent(values, sizing["bias"]["j_ab_ua"], corner.name)
            failures += check_keeper(values, corner.name)
        elif name == "hold8":
            failures += check_hold(values, corner.supply_v, corner.name)
        report.setdefault(name, {})[corner.name] = dict(values, cpu_s=round(cpu, 2))
        say(f"  {name:<11} {corner.name:<8} " + ", ".join(f"{key} {value:.4g}" for key, value in values.items())
            + f" ({cpu:.1f} s CPU)")
    settle = check_settle(report["settle"]["tt"]["t_settle_ns"], report["settle_long"]["tt"]["t_settle_ns"],
                          sizing["corners"]["tt"]["prediction"]["settling_ns"])
    failures += apply_misses({name: [failure] for name, failure in settle.items()},
                             ["settle_doubled_phase1", "settle_prediction"], misses, say)
    for line in noise_lines:
        say(line)
    failures += apply_misses(noise_failures, list(noise_failures), misses, say)
    report.update(noise_report)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"generator": f"dibtap.benches from {spec_path} and {sizing_path}",
                                                    "failures": failures, "benches": report}, indent=2) + "\n")
    say(f"benches: wrote {folder / 'report.json'}")
    if failures:
        raise BenchError("; ".join(failures))
    return report


def check_code_forms(inl, agreement=CODE_FORM_AGREEMENT):
    """Failures of the long forms whose INL differs from the short form's by more than agreement, in LSB."""
    return [f"{name} reads {value:.4f} LSB against {inl['code']:.4f} LSB for code (limit {agreement} LSB apart)"
            for name, value in inl.items() if name != "code" and not abs(value - inl["code"]) <= agreement]


def compare_code_forms(spec_path, build, seed, say=print):
    """Run code and its two long forms through the whole tap at tt on one mismatch sample, and hold them together.

    The core is the first cell of every form, so each draws the same
    mismatch for it from the same seed.
    """
    spec = load_spec(spec_path)
    corner = {corner.name: corner for corner in spec_corners(spec)}["tt"]
    names = ("code", "code_registers", "code_resample")
    folder = Path(build) / "code_forms"
    decks = {name: (Path(build) / "benches" / f"{name}.sp").read_text() for name in names}
    say(f"benches: running {', '.join(names)} at tt, mismatch sample {seed}, in {folder}")
    found = run_parallel([partial(run_bench, name, decks[name], corner, models_file(spec), folder, seed) for name in names])
    results = dict(zip(names, found))
    inl = {name: values["inl_lsb"] for name, (values, _) in results.items()}
    for name, (values, cpu) in results.items():
        say(f"  {name:<15} INL {values['inl_lsb']:.4f} LSB at code {int(values['inl_code']):06b} ({cpu:.0f} s CPU)")
    report = {"generator": f"dibtap.benches --code-forms {seed} from {spec_path}", "seed": seed,
              "forms": {name: dict(values, cpu_s=round(cpu, 1)) for name, (values, cpu) in results.items()}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    failures = apply_misses({"code_forms": check_code_forms(inl)}, ["code_forms"], listed_misses(PENDING), say)
    if failures:
        raise BenchError("; ".join(failures))
    return inl


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments[:1] == ["--judge"] and len(arguments) == 5:
        try:
            misses = listed_misses(PENDING)
            count = judge_rows(arguments[1], CONFIGURATION, misses=misses)
            compare_enable(arguments[1], arguments[2], arguments[3], arguments[4], misses)
        except (BenchError, SpecError) as error:
            print(f"benches: {error}", file=sys.stderr)
            return 1
        print(f"benches: the {count} own rows of the configuration are met or listed, and the enable estimate is held")
        return 0
    if len(arguments) < 3:
        print("usage: python -m dibtap.benches SPEC SIZING BUILD [--write | BENCH CORNER ... | --code-forms SEED]"
              " | --judge VALUES SPEC SIZING BIAS_REPORT", file=sys.stderr)
        return 2
    spec_path, sizing_path, build = arguments[:3]
    try:
        write_benches(spec_path, sizing_path, build)
        if arguments[3:] == ["--write"]:
            return 0
        if len(arguments) == 3:
            run_checks(spec_path, sizing_path, build, misses=listed_misses(PENDING))
            return 0

        # Run the code bench's three forms on one mismatch sample, outside CI
        if arguments[3] == "--code-forms" and len(arguments) == 5:
            compare_code_forms(spec_path, build, int(arguments[4]))
            return 0

        # Run noise and the static check sized from it, which exist at tt only
        if arguments[3:] in (["ktc_static"], ["ktc_static", "tt"]):
            found, _ = noise_checks(load_spec(spec_path), load_sizing(sizing_path), sizing_path, build)
            for message in (message for messages in found.values() for message in messages):
                print(f"benches: {message}")
            return 0

        # Run one bench at the corners named, while designing
        spec = load_spec(spec_path)
        corners = {corner.name: corner for corner in spec_corners(spec)}
        name, wanted = arguments[3], arguments[4:] or ["tt"]
        if name not in BENCHES or any(corner not in corners for corner in wanted):
            raise BenchError(f"no bench {name} or no corner among {', '.join(wanted)}")
        deck = (Path(build) / "benches" / f"{name}.sp").read_text()
        jobs = [corners[corner] for corner in wanted]
        results = run_parallel([partial(run_bench, name, deck, corner, models_file(spec), Path(build) / "benches" / "runs")
                                for corner in jobs])
        for corner, (values, cpu) in zip(jobs, results):
            print(f"benches: {name} at {corner.name}: "
                  + ", ".join(f"{key} = {value:.5g}" for key, value in values.items()) + f" ({cpu:.1f} s CPU)")
    except (BenchError, StimulusError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
