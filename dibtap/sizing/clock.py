"""Clock generator and gate driver."""

import math

from dibtap.phases import OUTPUT_END_NS, START_NS
from dibtap.sizing.tables import DesignError

N_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"

# Gate sizes in um: N width and length, then P width and length.
# The gate drivers pull down harder than they pull up. The switch and dummy
# channels form above mid-rail, so their charge delays the 50 % point of every
# falling edge, and the stronger pull-down brings gate and gate_b back together.
GATES = {
    "logic": (0.42, 0.5, 0.84, 0.5),
    "logic_nand2": (0.42, 0.5, 0.84, 0.5),
    "logic_nor2": (0.42, 0.5, 1.68, 0.5),
    "front_nand2": (2.52, 0.5, 2.52, 0.5),
    "front_aoi": (2.52, 0.5, 5.04, 0.5),
    "start": (1.5, 0.5, 4.5, 0.5),
    "output_nor": (1.0, 0.5, 4.0, 0.5),
    "nand3": (1.26, 0.5, 0.84, 0.5),
    "output": (1.0, 0.5, 2.0, 0.5),
    "gate_nand2": (0.84, 0.5, 1.68, 0.5),
    "branch": (0.42, 0.5, 1.68, 0.5),
    "branch_pass": (0.42, 0.5, 1.68, 0.5),
    "switch_driver": (0.46, 1.06, 1.1, 1.06),
    "dummy_driver": (0.42, 1.17, 1.15, 1.38),
    "samp_first": (0.42, 0.5, 0.84, 0.5),
    "samp_driver": (4.0, 0.5, 8.0, 0.5),
}

# Delay line segments at tt, against the phase lines' 4, 2 and 1 ns. The first
# is longer because the FIR's keeper closes 2.1 ns after the gate line falls at
# ff -40 C, where the line runs 27 % fast. The stage delay below is that of a
# stage that also drives an output gate, and most stages of the second segment
# drive only the next stage, so it asks for 0.2 ns more to end p2 near 6.5 ns
# after the edge.
SEGMENTS_NS = {"sample_end": 4.5, "output_end": 2.2, "late": START_NS - OUTPUT_END_NS}
DELAY_STAGE = {"n_um": 0.42, "p_um": 1.26, "fixed_ns": 0.17, "ns_per_um2": 0.148, "max_l_um": 2.0, "min_l_um": 0.5}


def device(model, width, length):
    return {"model": model, "w_um": width, "l_um": length}


def design(segments_ns=SEGMENTS_NS, stage=DELAY_STAGE, gates=GATES):
    """Gate sizes and the delay line with its taps.

    A stage's delay is a fixed part and a part that goes as the square of its
    length. Each segment takes the fewest pairs of stages that stay within the
    longest length, at the length that makes up its delay. Pairs keep every tap
    at the polarity of ck1_b and give both clock edges the same rising and
    falling stages.
    """
    sized = {name: {"n": device(N_MODEL, wn, ln), "p": device(P_MODEL, wp, lp)}
             for name, (wn, ln, wp, lp) in gates.items()}
    line, taps = [], {}
    longest_ns = stage["fixed_ns"] + stage["ns_per_um2"] * stage["max_l_um"] ** 2
    for segment, delay_ns in segments_ns.items():
        if not delay_ns > 0:
            raise DesignError(f"segment {segment} of {delay_ns} ns leaves no delay")
        stages = 2 * math.ceil(delay_ns / (2 * longest_ns))
        square = (delay_ns / stages - stage["fixed_ns"]) / stage["ns_per_um2"]
        length = round(math.sqrt(max(square, 0.0)), 2)
        if length < stage["min_l_um"]:
            raise DesignError(f"segment {segment} of {delay_ns} ns needs stages shorter than {stage['min_l_um']} um")
        name = f"delay_{segment}"
        sized[name] = {"n": device(N_MODEL, stage["n_um"], length), "p": device(P_MODEL, stage["p_um"], length)}
        line += [name] * stages
        taps[segment] = len(line)
    return {"gates": sized, "delay_line": line, "taps": taps}
