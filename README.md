# Dibtap

Dibtap sizes, simulates and lays out a switched-current equaliser tap on the SKY130 3.3 V and 5 V devices. The tap is the class-AB cascode sample-and-hold with a built-in 6-bit multiplier from the report 'Design of an efficient VLSI architecture for blind multiuser detection in a DS-CDMA system' (sections 4.2.1 to 4.2.3). Each half of the pseudo-differential tap stores its input current on the gates of an N and a P memory device and replays it through five binary-weighted groups of unit devices.

The whole tap `sitap` is built as a schematic: the analog core, the clock generator, the registers and decode, and the bus keeper. `sitap_group` and `sitap_gsw` are laid out. The other cells exist as schematics only.

| Cell | Contents |
|---|---|
| `sitap_group` | One unit of the memory: N memory, N cascode, P cascode and P memory in series from `vss` to `vmem`, and the drain switches to the input node, the output bus and the dump node |
| `sitap_gsw` | NMOS gate switch with a half-size dummy driven by the opposite phase |
| `sitap_half` | One half: 31 units in groups of 1, 2, 4, 8 and 16 that share the memory gates, and one `sitap_gsw` for each gate |
| `sitap_bias` | The `ibias` mirror, the `vmem` replica of 4 units with its flipped voltage follower of 16 units, a shunt that damps the regulator, the `vcn` and `vcp` stacks, and the power-down switches |
| `sitap_dump` | The dump replica, 8 sampling units that hold the dump node at the quiescent input voltage |
| `sitap_cross` | The sign crossing from the half output buses to `outp` and `outn` |
| `sitap_core` | Both halves, the bias cell, the dump replica and the crossing, with the phase and bit lines as ports |
| `sitap_keep` | The bus keeper: two switches from `inp` and `inn` to a reference of its own (N memory units as diodes, fed by a P diode from `vdd`, with a P capacitor to `vdd`), closed by the NOR of one `samp` input for each tap on the bus |
| `sitap_clk` | The clock generator: phase 1, the advanced phase 1 and phase 2 from `clk`, and `start`, the buffered edge that starts phase 1; `sitap_gdrv` in the same file drives the gate switches and their dummies, and `samp` through a buffer from the gate line |
| `sitap_logic` | Flip-flops for `sel` and `c` on `start`, a code latch open in phase 1, and the decode of the phase table with the `en` low row |
| `sitap` | The tap: generator, gate driver, logic and core, with the ports of the plan |

### Ports of `sitap`

| Port | Function |
|---|---|
| `inp`, `inn`, `outp`, `outn` | differential input and output currents, positive into `inp` and out of `outp` |
| `dump` | the dump node of both halves, for probing only, as the keeper holds the bus on its own reference |
| `samp` | high from the start of a sampling phase 1 until the gate switches open, for the keeper, from a buffer of its own |
| `ibias`, `en` | 5 uA reference sunk, enable |
| `clk`, `phase` | sample clock, and which half of it is phase 1 (low: the high half) |
| `sel`, `c0` to `c5` | sample in this period, and the sign-magnitude code, registered on the edge that starts phase 1 |
| `vdd`, `vss` | supply and ground |

### Ports of `sitap_core`

| Port | Function |
|---|---|
| `inp`, `inn` | differential input, positive into `inp` |
| `outp`, `outn` | differential output, positive out of `outp` |
| `dump` | the dump node of both halves |
| `ibias` | 5 uA sunk from a sourcing reference, pulled to `vdd` while `en` is low |
| `en` | high enables the bias cell |
| `gate`, `gate_b` | advanced phase 1 for the gate switches, and its complement for their dummies |
| `to_in` | phase 1 of a sampling period, for every group's input switch |
| `to_out0` to `to_out4` | phase 2 and bit k of the code, for group k's output switch |
| `to_dump0` to `to_dump4` | group k's dump switch, closed whenever the group neither samples nor outputs |
| `direct`, `swap` | the sign crossing, `swap` for a positive code |
| `vdd`, `vss` | supply and ground |

### Ports of `sitap_keep`

| Port | Function |
|---|---|
| `inp`, `inn` | the input bus, tied to the keeper's reference while no tap on it samples |
| `samp0` to `samp<n-1>` | the `samp` output of each of the `bus_taps` taps on the bus |
| `vdd`, `vss` | supply and ground, from which the keeper's reference is drawn |

### Ports of `sitap_group`

| Port | Function |
|---|---|
| `in`, `out`, `dump` | input node, output bus and dump node of the half |
| `gn`, `gp` | N and P memory gates, shared by all groups of a half |
| `vcn`, `vcp` | N and P cascode gate bias |
| `to_in`, `to_out`, `to_dump` | drain switch gates (3.3 V logic) |
| `vmem` | regulated memory supply, also the P devices' n-well |
| `vss` | ground and substrate |

### Ports of `sitap_gsw`

| Port | Function |
|---|---|
| `in` | node the gate is sampled from |
| `gate` | memory gate |
| `phase`, `phase_b` | switch and dummy gates, driven in opposite phase |
| `vss` | ground and substrate |

## Running it

You need ngspice, Magic, netgen, KLayout and the sign-off command `signoff` on the PATH, the sky130A kit under `$PDK_ROOT`, and Python 3.11. Two commands do everything on a fresh checkout:

```
make tap      # size at every corner, render, check the cascodes, predict, lay out and extract the cells, and run the hold bench on spec/tap.toml
make check    # make tap, then the tests and signoff run signoff/sitap.toml
```

The first target makes a virtual environment in `.venv` from `requirements.txt` (sympy, numpy, scipy, Jinja2, spicelib, KLayout's Python module and pytest). Every package is taken from the package index under its own name, so no substitute is used.

`make tap` runs these steps, each of which you can also run alone:

| Target | Does | Writes |
|---|---|---|
| `sizing` | characterises every device at the width and length that the layout draws, sizes at the nominal corner until the drawn widths are the characterised ones, then characterises all corners, biases the cascodes at each, predicts the errors, settling and SNR, and sizes again if the budgets choose another memory length | `build/devices/CORNER.json`, `build/sizing/tap.json` |
| `netlists` | renders `templates/cells/*.spice.j2` | `build/netlist/*.spice` |
| `cascodes` | simulates the rendered `sitap_group` with its bias stacks and `vmem` replica at every corner and fails if a device of the stack leaves saturation at a corner of the specification | `build/cascodes/report.json` |
| `predict` | simulates the rendered `sitap_group` and `sitap_gsw` at every corner and holds G_m, the quiescent current and both parts of the transmission error against the sizing's prediction | `build/predict/table.md`, `build/predict/table.json` |
| `bias` | simulates the rendered `sitap_bias` at every corner with a load on `vmem` and fails if `vmem`, `vcn`, `vcp`, a mirror current, a load step or the power-down current leaves its limit | `build/bias/report.json` |
| `clock` | simulates `sitap_clk` and `sitap_gdrv` at every corner in both `phase` values and fails if the phases leave their order, the skew allowance or the gate edges of 0.5 to 2 ns | `build/clock/report.json` |
| `logic` | simulates `sitap_logic` at every corner against its truth table and fails on a wrong level, an overlap, a slow edge or a setup or hold violation | `build/logic/report.json` |
| `decks` | writes the tap's benches for `signoff` and nothing else | `build/benches/*.sp` |
| `benches` | writes the benches, then runs the DC check of J_AB at every corner, the long hold at tt, ss_cold and ff_hot, `settle` at tt with a normal and a doubled phase 1, and `noise` and the static noise check at tt | `build/benches/*.sp`, `build/core/report.json` |
| `layout` | writes Magic Tcl that draws every device with the kit's generators, places the rows in guard rings and routes them, and prints each cell's area as the bounding box of its GDS, which is the figure `signoff` reports | `build/gds/*.gds` |
| `hold` | extracts `sitap_group` with `signoff extract` and runs its hold bench at the nominal corner | `build/extracted/sitap_group.spice`, `build/hold/sitap_group.json` |
| `drawn-unit` | extracts `sitap_group` and runs `twocell` at every corner with the extracted unit in every unit of both halves, beside the schematic tap, outside `make tap` | `build/drawn_unit/report.json` |

A bad specification stops the sizing with one line that names the problem. The sizing works in a scratch folder and copies its tables and `tap.json` into `build/` only when every step has passed, so a failed run writes nothing and never replaces a good sizing.

## Specification and corners

`spec/tap.toml` names the model library, the corner table and the nominal corner. The corners are the `[[corner]]` tables of `signoff/sitap.limits.toml`, the same ones that `signoff` simulates, with the resistor and capacitor corners that each names. The sizing adds the crossings sf and fs at -40 and 125 C, which it prints but does not gate on. Every simulation of the project loads the kit as `signoff` does, one parameter and model file at a time, so that the resistor and capacitor corner can differ from the transistors' corner. Each run starts ngspice in the kit's HSPICE compatibility mode (`set ngbehavior=hsa` in a `.spiceinit` of its own folder), as `signoff` does. Without it a bench of two taps spends minutes expanding the binned models of every device instance.

## Sizing and bias

The device table of each corner holds, per um of drawn width, the current, gm, gds, threshold, saturation voltage and capacitances of each unit device against its gate voltage (0 to 2 V in 10 mV steps, Vds 1.2 V). The cascodes are swept at source-bulk voltages from 0 to 1.5 V in 0.125 V steps, and the sizing interpolates between these rows to read each cascode at its own operating point. Because a stack's devices sit only 0.3 to 0.8 V above their saturation voltage, where gds is several times its value at 1.2 V, gds is also taken at drain voltages from 0.1 to 1.2 V. The drain-to-gate capacitance of each memory comes from the gate current with 1 V AC on the drain, at gate voltages from 0.7 to 1.5 V and the same drain voltages, because the capacitance that the operating point reports misses the overlap. The switches are characterised for on-conductance, gate capacitance and threshold against their source voltage. You can name `sky130_fd_pr__nfet_03v3_nvt` as `cascode_n_model` for cascodes from 0.5 to 0.9 um long, the only lengths it has models for, and the reader refuses it at any other length. Its gate sweep starts at -0.5 V because its threshold lies near zero. The table also holds the sheet resistance of `res_high_po` and the area capacitance of `cap_mim_m3_1` at each corner, for the CTLE.

### Relations

The sizing takes its relations from `dibtap/equations/`. Each is derived in sympy from device-level statements (square law, node balance, charge balance), generalised to unequal N and P thresholds, and tested against a hand value in `tests/test_equations.py`.

| Relation | Report section 4.2 | Module | The sizing uses it for |
|---|---|---|---|
| Input range, the P device cuts off at 4 J_AB | equations 3 to 5 | `input_range` | J_AB from the full-scale input |
| Constant total gm for equal beta | equations 10 to 15 | `constant_gm` | the P width |
| Saturation headroom and the cascode gate windows | equations 6 to 9, 34 to 37 | `headroom` | the overdrive, and the `vcn` and `vcp` windows at every corner and state |
| Conductance error, both terms divided by the cascode gain | equations 16 to 24 | `conductance_error` | the error of each transfer at every corner |
| Charge injection with a half-size dummy | equations 28 to 33 | `charge_injection` | the gate switch width |
| Settling of the sampling memory | equations 25 to 27 | `settling` | the switch's on-resistance bound and the memory length on one tap's input node, and the settling predicted on the FIR's bus |
| SNR and the cascode's penalty | equations 36 to 38 | `cascode_snr` | the memory length |

The report's equations 36 and 37 are missing from its text. The window relation gives them: the N and P windows close where V_gt = (V_t - V_gtc) / 2m. The window edges are evaluated with the curves' saturation voltages and with each cascode's gate-source voltage at its own body voltage. The SNR of the cascoded memory over a plain class-AB one at the same threshold is ((V_t - V_gtc) / V_t)^2. The sizing prints it beside the 0.45 that the report gives for its process and never gates on it. It is 0.76 at tt. The tap's SNR is the report's equation 38, with `noise_factor` as its process constant m_th. It leaves out the switches' noise, which the `noise` bench adds.

### Gate switch and memory length

The gate switch is sized by its charge. The sizing reads the conductance error of one transfer at tt, with the cascodes biased mid-window, and picks the width whose signal-dependent injection cancels it. `charge_to_gate` is the share of the switch's channel charge that the relation sends to the gate, fitted to the study "Gate switch injection in the two-cell delay line" for switches of 0.6 to 2 um, so the width is capped at `max_gate_width_um` (2 um). The on-resistance only has to meet the settling budget, which any switch of the minimum width already does. The relation asks for 3.02 um, so the cap sets the switch at 2.00/0.5 um with a 1.00/0.5 um dummy. That is the study's 2.0 um point, between its best point of 1.5 um (-0.12 % for two cells at tt) and the 5.5 um of an on-resistance of 0.1/G_m (+2.2 %). The study measured -0.01 % at tt for two transfers at 2.0 um. The prediction bench gives -0.306 % for the conductance part and +0.346 % for the injection part at tt, a sum of +0.04 %.

In the FIR nine taps share one input bus, so a sampling half sees the other taps' open input switches, the keeper and the wire beside its own node. The specification gives that load as `bus_load_ff`, 800 fF a line, which is larger than the roughly 270 fF that the open switches and 1.6 mm of wire come to. The `settle` bench carries it on both lines, and the settling relation that the sizing prints for every corner adds it to the input node. The memory length below is still chosen on one tap's own node, because no length meets the 35 ns budget on the bus.

The memory length sets C_g, and the SNR, settling and area are budgeted at one C_g (`[budget]` in the specification). The sizing scales W and L together from the characterised length, so the overdrive and G_m stay and C_g grows with L squared. It keeps the longest length on a 0.5 um grid whose settling at the slowest corner stays within 35 ns. A new length is characterised and sized again. The area of each candidate is printed beside it but does not bound the length, because the cells that the length leaves alone already take more than the area budget. The area is a planning figure until the tap is drawn: the sizing renders every cell, sums the outlines of its drawn devices and multiplies the sum by `packing_factor`. The keeper, one for each input bus, is counted with the tap. Results of `make clean decks` at commit a1345e5, scaled from the characterised 4.5 um:

| L um | Settling at the slowest corner ns | Area um2 | SNR at tt dB |
|---|---|---|---|
| 4.0 | 25.5 | 29,597 | 63.2 |
| 4.5 (chosen) | 30.9 | 30,882 | 64.2 |
| 5.0 | 36.8 | 32,258 | 65.1 |

The area at the chosen length, by cell (the same run):

| Cell | Area um2 |
|---|---|
| `sitap_bias` | 15,922 |
| `sitap_half`, both halves | 8,577 |
| `sitap_logic` | 3,692 |
| `sitap_clk` | 1,142 |
| `sitap_dump` | 1,090 |
| `sitap_cross` | 215 |
| `sitap_gdrv` | 171 |
| `sitap_keep` | 74 |
| total | 30,882 |

At the chosen length the relations give, per half at m = 0.5 (`make tap` at commit 3756b84):

| Corner | G_m uS | C_g fF | Conductance part % | Injection part % | Settling ns | SNR dB |
|---|---|---|---|---|---|---|
| tt | 140.2 | 420 | -0.308 | +0.219 | 25.1 | 64.2 |
| tt_cold | 164.4 | 426 | -0.230 | +0.218 | 21.7 | 63.8 |
| tt_hot | 117.9 | 413 | -0.710 | +0.219 | 29.4 | 64.6 |
| ss_cold | 156.7 | 428 | -0.205 | +0.216 | 22.8 | 64.5 |
| ss_hot | 112.7 | 415 | -0.630 | +0.216 | 30.9 | 65.3 |
| ff_cold | 171.8 | 423 | -0.258 | +0.221 | 20.7 | 63.2 |
| ff_hot | 122.8 | 411 | -0.820 | +0.221 | 28.2 | 64.0 |

The error parts are those of two transfers, differential. The sizing flags ff_hot, where the relations put conductance and injection together at 0.30 % a transfer against the plan's 0.25 %.

### Prediction table

`make predict` holds the relations' G_m, quiescent current and both error parts against ngspice at the 7 corners. It simulates one unit group, whose figures scale exactly to the 31 identical units of a half. G_m is the slope of the input current against the input voltage around zero input. The error parts come from two-transfer runs with DC inputs of plus and minus m and `reltol=1e-5`. One pair of chains has ideal gate switches, used only here, and gives the conductance part. A second pair has the rendered `sitap_gsw`, and the injection part is the difference. A ratio outside 0.8 to 1.2 is a miss and stays in the table with its reason. `doc/prediction.md` holds the table of `make tap` at commit 3756b84.

G_m, the quiescent current and the conductance part agree at every corner. The worst ratio is 1.162 (the conductance part at tt_hot). The injection part misses at every corner, with ratios from -1.40 to 6.02. The relation holds each memory's g_m constant and sends one share of the switch's charge to both gates. A charge accounting of the tt deck, made once and not kept, put 0.71 to 1.04 of the switch's channel charge on the gates and found that the class-AB g_m swing on the common pedestal adds about -0.6 % of two transfers. At the hot corners the simulated injection part is 1.1 to 1.3 %, five times the prediction.

### Cascode gain

Both terms of the conductance error are divided by the cascode's gain, so a longer cascode lowers the error that the gate switch must cancel. The relations were run with both cascodes 2 um long instead of 1 um, on two copies of `spec/tap.toml` (`python -m dibtap.sizing SPEC BUILD` at commit 3602e65, into folders outside the project): one with the memory length free, one with it held at 4.5 um.

| Figure | Cascodes at 1 um, as sized | Cascodes at 2 um, memory free | Cascodes at 2 um, memory at 4.5 um |
|---|---|---|---|
| cascode widths N / P | 0.42 / 1.19 um | 0.74 / 2.02 um | 0.74 / 2.02 um |
| memory length | 4.5 um | 4.0 um | 4.5 um |
| conductance error of one transfer at tt | -0.165 % | -0.075 % | -0.071 % |
| gate switch width that cancels it | 3.02 um, drawn at the 2 um cap | 1.14 um | 1.30 um |
| least predicted `vcn` margin | 64 mV | 47 mV | 43 mV |
| SNR at tt from the relations | 64.2 dB | 62.8 dB | |
| outcome | | sized | the sizing stops, because the N cascode's Vds falls to 0.098 V in one state, below its characterised 0.1 V |

The longer cascode more than doubles the gain, and the gate switch shrinks with the error it cancels. Its area takes the planning model to 10,469 um2 even at the shortest memory, so the sizing keeps 4.0 um, which costs 1.4 dB of SNR while the `noise` bench has 0.55 dB to spare at ff_cold. `make cascodes` and `make predict` on that sizing (same commit) keep every device saturated at the 7 corners, with the least cascode margin 40 mV (ff_cold) against 58 mV, and the least memory margin 33 mV (ff_hot) against 36 mV. The conductance part of two transfers falls to -0.18 to -0.51 % from -0.22 to -0.95 % ("Predicted and simulated figures of sitap_group and sitap_gsw", at commit 3756b84), most of it at the hot corners. At ff_cold, where the schematic tap has the least margin, the sum of both parts stays at -0.57 % because the injection part there is negative. The sizing is therefore not changed.

### Bias

`vmem` is set by a replica of `replica_units` unit pairs at the array's current density, so it is the sum of the N and P gate voltages at the unit current. The cascode gates come from diode-connected stacks. `vcn` is taken from 24 N memory units under one N cascode unit at 0.161 uA, referred to ground, and the stack is drawn four times over at that current density (96 under 4 at 0.645 uA) so that `vcn` recovers from the drain switch edges within the settling time. `vcp` is taken from one P memory unit, diode-connected from `vmem`, at 2.58 uA. The sizing chooses these stacks from a grid of unit counts and currents. It predicts, at each corner of the specification, the window of gate voltages in which the memory and the cascode of each side stay saturated in all five states: sampling at minus, zero and plus m, and holding each sign with the drain at the other sign's input voltage. It then keeps the stack that sits deepest inside every window, and never closer than `bias_headroom_v` (0.25 V) to the rail that its own current source needs. The two stacks above are the ones that `make tap` at commit 3756b84 chose.

`make cascodes` then simulates the rendered cell in those five states with the stacks and replica at transistor level, at every corner. The bias stacks, the replica and the `vmem` copy are bench circuits until `sitap_bias` is built. Results of `make tap` at commit 3756b84 (m = 0.5, windows predicted from the tables, voltages and margins simulated):

| Corner | vmem V | input at zero V | vcn V | vcn window V | vcp V | vcp window V | least cascode margin mV | least memory margin mV |
|---|---|---|---|---|---|---|---|---|
| tt | 2.270 | 1.056 | 1.799 | 1.379 to 1.895 | 0.526 | 0.250 to 0.721 | 85 (cascode_n, sample_minus) | 148 (memory_p, hold_minus) |
| tt_cold | 2.397 | 1.100 | 2.005 | 1.359 to 2.074 | 0.646 | 0.250 to 0.815 | 63 (cascode_n, sample_minus) | 128 (memory_p, hold_minus) |
| tt_hot | 2.079 | 0.987 | 1.491 | 1.399 to 1.634 | 0.365 | 0.286 to 0.591 | 67 (cascode_p, sample_plus) | 54 (memory_n, hold_plus) |
| ss_cold | 2.491 | 1.151 | 2.103 | 1.433 to 2.180 | 0.684 | 0.250 to 0.847 | 69 (cascode_n, sample_minus) | 125 (memory_p, hold_minus) |
| ss_hot | 2.180 | 1.042 | 1.597 | 1.486 to 1.750 | 0.403 | 0.301 to 0.625 | 87 (cascode_p, sample_plus) | 69 (memory_n, hold_plus) |
| ff_cold | 2.306 | 1.052 | 1.906 | 1.288 to 1.969 | 0.610 | 0.250 to 0.784 | 58 (cascode_n, sample_minus) | 132 (memory_p, hold_minus) |
| ff_hot | 1.982 | 0.934 | 1.385 | 1.316 to 1.521 | 0.329 | 0.277 to 0.558 | 43 (cascode_p, sample_plus) | 36 (memory_n, hold_plus) |
| sf_cold (crossing) | 2.398 | 1.019 | 1.786 | 1.240 to 1.853 | 0.561 | 0.250 to 0.717 | 60 (cascode_n, sample_minus) | 119 (memory_p, hold_minus) |
| sf_hot (crossing) | 2.079 | 0.904 | 1.267 | 1.275 to 1.407 | 0.278 | 0.250 to 0.491 | 121 (cascode_n, sample_minus) | -28 (memory_n, hold_plus) |
| fs_cold (crossing) | 2.397 | 1.181 | 2.224 | 1.478 to 2.295 | 0.731 | 0.250 to 0.912 | 65 (cascode_n, sample_minus) | 137 (memory_p, hold_minus) |
| fs_hot (crossing) | 2.080 | 1.070 | 1.715 | 1.523 to 1.861 | 0.452 | 0.483 to 0.691 | -12 (cascode_p, sample_plus) | 134 (memory_n, hold_plus) |

Every device stays saturated at the seven corners of the specification. Two crossings miss, and both are listed in `signoff/pending`. At sf 125 C the N memory leaves saturation while it holds plus m, and at fs 125 C the P cascode leaves it by 12 mV while the cell samples plus m.

At tt the rendered cell, with the sized biases as ideal sources, carries 0.3188 uA at zero input against the designed 0.3226 uA (-1.2 %) (`tests/test_group_dc.py`, which fails outside 5 % and 10 mV).

## Hold bench

The hold bench samples a DC current of m = 0.5 (4 m J_AB / 31 = 0.645 uA) into the extracted `sitap_group` with ideal gate switches, holds it with the drain on the dump node at the cell's own zero-input voltage, and reads the held current. It takes the supply, m and the models from the specification. The hold error is the held difference of a plus and a minus sample against the input, so the common offset drops out. A second pair of samples, held with the dump node at each sample's own input voltage, separates the injection part from the conductance part. The hand values come from the operating points of the schematic at both samples and the extracted wiring capacitance.

Results of `make tap` at commit 3756b84, at tt, 27 C, with the drain held at 1.0553 V:

| Figure | Extracted | Hand | Ratio |
|---|---|---|---|
| held, plus input | 0.6392 uA | | |
| held, minus input | -0.6462 uA | | |
| offset | -3.25 nA | -3.43 nA | 0.95 |
| hold error | -0.393 % | | |
| conductance part | -0.137 % | -0.118 % | 1.16 |
| injection part | -0.255 % | -0.270 % | 0.95 |

The conductance part is mostly the drain step reaching the N gate through wiring. The output conductance of the cascoded stack alone gives -0.010 %. The offset is the kick of the falling `to_in` and rising `to_dump` tracks on the N gate. `python -m dibtap.hold` fails if any ratio leaves 0.7 to 1.4, unless the disagreement is listed as `dibtap:miss:hold_agreement` in `signoff/pending`.

With the gate tracks shielded (`make check` in CI at commit 567175c), the hold error at tt is -0.061 %, all of it the conductance part. The extraction leaves no capacitance from a phase track to either gate, so the injection part is zero in the bench and in the hand value and has no ratio. The offset is 0.001 nA against a hand value of nearly zero, and the ratio of the two, 971.9, is a listed miss that says nothing about the layout. The conductance part is 1.65 times its hand value of -0.037 %, of which the output conductance gives -0.010 %. The hand values miss about 0.024 %, which was a fifth of the part before the shield and is now most of it. The conductance and offset ratios and the missing injection ratio are listed together as `dibtap:miss:hold_agreement`.

## Drawn unit

`make drawn-unit` extracts `sitap_group`, puts the extracted unit in every unit of both halves of the `twocell` bench, and runs it at the 7 corners beside the schematic tap. The bias replica and the dump replica keep the schematic unit. Both decks save only the vectors that the bench measures. The command fails when the drawn tap leaves the transmission error row at any corner, unless `dibtap:miss:extracted_unit` is listed in `signoff/pending`. It runs outside `make tap`, because its 14 runs take about 35 minutes of CPU.

Two-transfer error in %, before the gate shield (`make drawn-unit` at commit 6539a85) and after it (`python -m dibtap.drawn_unit spec/tap.toml build/sizing/tap.json build`, its last step, at commit 9efb132):

| Corner | Schematic | Drawn, before | Drawn, after |
|---|---|---|---|
| tt | -0.140 | -1.312 | -0.354 |
| tt_cold | -0.457 | -1.397 | -0.270 |
| tt_hot | +0.322 | -2.044 | -1.688 |
| ss_cold | -0.095 | -1.282 | -0.245 |
| ss_hot | +0.530 | -1.707 | -1.321 |
| ff_cold | -0.871 | -1.525 | -0.315 |
| ff_hot | +0.211 | -2.376 | -2.092 |

Capacitance of one unit from the memory gates to every other net, in aF, from the extracted netlist at the same commits (the shielded layout is that of commit 3602e65):

| Net | `gn` before | `gn` after | `gp` before | `gp` after |
|---|---|---|---|---|
| `vss` | 2264.2 | 2408.2 | 840.4 | 1936.8 |
| `vmem` | | | 1599.3 | 1489.5 |
| `vcn`, `vcp` | 444.2 | 40.9 | 238.9 | 40.5 |
| `memn`, `memp` (own memory drain) | 43.1 | 43.1 | 108.6 | 107.0 |
| drain | 11.35 | 1.08 | | |
| `to_in` | 5.51 | | | |
| `memp` | 4.37 | | | |
| `to_dump` | 2.20 | | | |
| `to_out` | 1.46 | | | |
| `in` | 1.38 | | | |
| `out` | 1.08 | | 1.24 | |
| `dump` | | | 1.60 | |

The shield brings the cold corners and tt within the row, and the hot corners remain outside it. Copies of the tt_hot deck with parts of the shielded unit's wiring removed, run once and not kept, locate the rest: without the capacitance from the drain switch lines to `vcn` (80 aF a unit) the error is -0.62 %, with only the capacitance to `vss` and `vmem` -0.46 %, and without any wiring capacitance -0.08 %. Most of the miss is therefore the kick of `to_in` on the shared `vcn`, and most of the rest is the wiring's own capacitance on the memory gates, about 2.4 fF on `gn` and 3.4 fF on `gp` a unit, which the gate switch's charge balance does not count.

`make breakdown`, which is not part of CI, takes the whole tap's two-transfer error apart at ff_cold and tt by the same method: ideal and real gate switches, the drain-step and dump-node parts of the hold bench, and the change per fF of added capacitance from each memory gate to the drains and to `to_in`. Its results are in the document Breakdown of the two-transfer error.

## Analog core and benches

A tap is `sitap_core` driven by `sitap_clk`, `sitap_gdrv` and `sitap_logic`. After every clock edge the advanced phase 1 ends first, then phase 1, then phase 2, and every phase starts after all have ended. `doc/core.md` holds the delays and the setup and hold times of `sel` and `c` at every corner.

`samp` is buffered from the gate line by two inverters in `sitap_gdrv`, so it can only fall once the gate line has fallen, and the wire to the keeper does not load the gate switch edges. The worst load of `samp` is the FIR's: a met2 wire of the least width across nine taps of at most 200 um each, with a neighbour at the least spacing on both sides, which the kit's Magic extraction rules put at 455 fF and 1.6 kohm, into one input of a nine-input NOR. The keeper's nine P devices in series make its turn-on the slow part, so phase 1 ends 4 ns after the advanced phase 1 (the first delay segment of `sitap_clk` is 4.5 ns at tt instead of 1.2 ns), and every later phase moves with it. The buffer's sizes are `samp_first` and `samp_driver` in `GATES` of `dibtap/clock.py`, and the wire and keeper loads are in its `LOAD`. `make clock` loads `samp` that way at every corner and fails unless the keeper's switch line rises after the gate line falls and before phase 1 ends, both at half the supply. Results of `make clock` at commit eb5fd2b, the worse of the two `phase` values, in ns from the `clk` edge:

| Corner | gate line falls | `samp` falls | keeper closes | phase 1 ends | margin |
|---|---|---|---|---|---|
| tt | 1.348 | 2.265 | 3.990 | 4.559 | 0.569 |
| tt_cold | 1.077 | 1.845 | 3.391 | 3.595 | 0.204 |
| tt_hot | 1.645 | 2.801 | 4.750 | 5.857 | 1.107 |
| ss_cold | 1.268 | 2.128 | 3.809 | 4.041 | 0.232 |
| ss_hot | 1.819 | 3.109 | 5.230 | 6.436 | 1.206 |
| ff_cold | 0.981 | 1.671 | 3.104 | 3.285 | 0.181 |
| ff_hot | 1.499 | 2.539 | 4.355 | 5.366 | 1.011 |

The gate and dummy edges stay within 0.62 to 1.82 ns and the gate to dummy skew within 0.09 ns at every corner, against 0.62 to 1.68 ns and 0.09 ns before the buffer (`make clock` at commit b00b245). The input switches open later still, because `to_in` passes the logic after phase 1.

The keeper holds the bus on a reference of its own: `keeper_units` N memory units (4) as diodes, fed from `vdd` by a P diode of 0.42/9 um (`keeper_p_length_um`), so the units run near their quiescent current density and their gate voltage follows the taps' input voltage over the corners. A P device of 14/14 um from the reference to `vdd` (`keeper_cap_side_um`) takes the kick of a tap's input switches as they open onto the closed keeper. Without it that kick pulled the bus and the reference from about 1.1 V to 0.04 V (`inn`) and 0.10 V (`inp`) in `twocell` at tt (commit eb5fd2b), and with it the bus stays above 0.80 V (commit 14c85cb), against 0.76 V with the old keeper on a tap's dump node (commit b00b245), each from a copy of `twocell` run to the end of the first sampling phase. The reference needs no tap's bias, so a disabled tap anywhere on the bus leaves the keeper working. `core_dc` holds it against the voltage of the sampling input at every corner, within 0.1 V, and its current within 3 uA. From `python -m dibtap.benches spec/tap.toml build/sizing/tap.json build core_dc CORNER` at commit 14c85cb:

| Corner | sampling input V | keeper V | offset mV | keeper uA |
|---|---|---|---|---|
| tt | 1.0551 | 1.0466 | -8.5 | 1.21 |
| tt_cold | 1.0973 | 1.0998 | +2.5 | 1.29 |
| tt_hot | 0.9907 | 0.9702 | -20.5 | 1.17 |
| ss_cold | 1.1461 | 1.1259 | -20.2 | 1.06 |
| ss_hot | 1.0444 | 0.9945 | -50.0 | 0.99 |
| ff_cold | 1.0508 | 1.0738 | +23.0 | 1.55 |
| ff_hot | 0.9398 | 0.9456 | +5.8 | 1.38 |

The keeper draws at most 1.55 uA, about 2.6 % of one tap's quiescent current, once for each bus of nine taps.

The benches are plain decks in `build/benches/` that `signoff` runs on the schematic until the tap is laid out. Each takes its supply from `{vdd}`, its clock and controller lines from ideal sources (the controller changes `sel` and `c` 2 ns after the edge that starts phase 1, one period ahead), and `ibias` from a PMOS output device. Each with a continuous source has a keeper on the taps' own `samp`, ramps its signal current in after the first clock edge, starts the held gates from a zero sample, and fails when `inp` or `inn` leaves the rails.

| Bench | Stimulus | Figures |
|---|---|---|
| `twocell` | two taps at code 011111 in a delay line, DC inputs of plus and minus m = 0.5, read in the second transfer, the last tap held into the two halves of a following tap held sampling | `error_pct`, the magnitude of the two-transfer error |
| `supply` | one tap sampling every period at zero input, then `en` low with `clk` stopped for 2.1 us, then `en` low with `clk` running again, read over two whole periods after two periods of settling | `iq_ua`, and `ipd_na`, the larger of `ipd_stopped_na` and `ipd_running_na` |
| `enable` | `en` rises with the clock running and a DC input of m = 0.5 | `t_first_us`, from `dibtap/measure.py` |
| `single` | one tap at 011111 and one at 111111 | `gain_plus`, `gain_minus` |
| `bus` | two taps and one keeper on one bus, each sampling while the other holds | `share`, `holding_change_pct` |
| `bus_step` | one tap and its keeper at minus m = 0.5 through one sampling period, the bus stepped to plus m = 0.5 on the `clk` edge that starts the next phase 1, read in that period's phase 2 | `error_pct` against the ideal sample, and the peak and trough of `inp` and `inn` after the step (`inp_high_v`, `inp_low_v`, `inn_high_v`, `inn_low_v`) |
| `latch` | a hold while `sel` and `c` change 2 ns after the edge and the tap's clock is 1 ns late | `held_change_pct` |
| `disabled` | a tap with `en` low on a live tap's input and output buses, beside the same live tap alone | `live_change_pct` |
| `twocell_skew_high`, `twocell_skew_low` | the delay line in both phase orders, the receiver's clock 1 ns late | `error_pct` |
| `core_dc` | the core sampling at zero input, and a closed keeper | the current of each half, the keeper's voltage and current |
| `hold8` | one sample of m = 0.5 held for 8 periods with the input driven | the change of the held output, the range of both input nodes |
| `fft` | one tap at 011111 sampling a coherent sine of m = 0.5 every period, 7 cycles in 32 held samples, into the two halves of a following tap | `thd_db`, `sndr_db`, from `dibtap/measure.py` (2nd to 10th harmonics) |
| `settle` | a step from minus to plus m = 0.5 while the tap holds, then one sampling period, with `bus_load_ff` (800 fF) on each input line for the FIR's other taps, keeper and wire | `t_settle_ns`, from the rise of `samp` until both memory gates stay within 0.1 % of their step, with the final value read 2 ns before `samp` falls. A gate that still moves by more than 0.1 % of its step in the 10 ns before that reading fails the bench |
| `settle_long` | `settle` with phase 1 twice as long, at tt in `make benches` only | `t_settle_ns` |
| `fft_long` | `fft` with 15 cycles in 64 samples, run once outside CI | `thd_db`, `sndr_db` |
| `code` | the core alone on ideal lines samples m = 0.5 once, then holds while every code of the 64 is set in turn for 6 ns | `inl_lsb`, from `dibtap/measure.py`, at 40 mismatch samples |
| `code_registers`, `code_resample` | the whole tap samples once and the registers step through the 64 codes one a period, or it samples anew every period at the next code, at tt in `make code-forms` only | `inl_lsb` |
| `noise` | the core alone on DC lines in the sampling state at zero input | `snr_db` at m = 0.5, `noise_uv` and the parts of the noise, from `dibtap/measure.py` |
| `ktc_static` | the core alone on ideal lines, sampling zero input 40 times with a seeded random current at each input node, at tt in `make benches` only | `held_std_na`, the spread of the held differential output |

`single`, `bus`, `bus_step`, `latch`, `disabled` and the skewed delay lines are rows of the project's own in `signoff/sitap.toml`, with limits of 0.5 %, the share of one transfer in the two-transfer limit, or 1 % for the skewed delay lines. The inputs of `bus_step` must also stay between 0 and 3.3 V after the step. They are stretch rows while the tap has no layout, because `signoff` fails a row whose cells are not laid out, and `make signoff` then holds `signoff`'s figures of these rows to the same limits. `core_dc` must find each half within 10 % of J_AB, and `hold8` must keep the held output within 1 % and the inputs between the rails. `settle` and `settle_long` at tt must agree within 10 %, and `settle` must lie within a ratio of 1.5 of the settling relations' figure at tt. `make signoff` also holds the enable time at tt against a hand estimate: the P mirror's gates fall from `vdd` on the N mirror's current, the follower's sink slews the Miller capacitance, and the first sample whose phase 1 starts after that is read at the end of its phase 2. The two must lie within a ratio of 1.5. A failing row or check whose name is listed as `dibtap:miss:NAME` in `signoff/pending` is printed as a listed miss and does not fail, and a listed miss that passes fails until its row is removed.

`doc/core.md` holds the results at every corner with the commit that made them. On the schematic (`signoff run` in CI at commit 403e692) the two-transfer error is at most 0.872 % (ff_cold), THD at worst -61.0 dB (ff_hot), a tap draws 59.4 to 63.2 uA with `samp` unloaded, the enable time is 1.24 to 1.50 us without the FIR's bus load on the input lines, and the coefficient INL is at most 0.205 LSB over 40 samples. With the FIR's bus load the memory gates settle in 53.7 to 75.1 ns, so the settling row is missed at the worst corner (ss_hot). The skewed delay lines read at most 0.711 % (ff_hot). The rows stay open in `signoff/pending` until the tap is laid out.

The FIR's loads and the drawn unit take three of these rows further out, in copies of the `enable`, `supply` and `settle` decks run outside the project:

| Row | Load | Result |
|---|---|---|
| enable time | `bus_load_ff` on each input line | over 2 us at ss_cold, because the held sample follows the slow tail of `vmem` and `vcp` after `en` |
| enable time | the bus load, `samp` on the FIR's wire, and the outputs on the sampling input voltage | over 2 us at every corner but tt |
| quiescent current | the extracted `sitap_group` and `sitap_gsw` in both halves, and `samp` on the FIR's wire | over 80 uA at ff_hot, from the wire's C V f and the drawn switch lines; the rest of the layout only adds switched capacitance |
| settling | the bus load and the extracted `sitap_group` and `sitap_gsw` in both halves | later than on the schematic, worst at ss_hot |

Of the benches only `settle` carries the bus load, and none loads `samp` or holds the drawn unit, so the figures above leave these loads out.

### Bench cost

Every tap in a bench switches its own transistor-level clock generator and logic, so the benches run well over the plan's CPU budgets. `make bench-cpu` runs every bench of `signoff/sitap.toml` and of `make benches` once at tt and writes their CPU time beside the budgets into `doc/bench_cpu.md`. `make settings-study` runs each bench setting alone at a reference value and at a cheaper trial value, at tt and at the worst corner of the bench's row, and writes the change of every figure into `doc/settings_study.md`. A bench may use the trial value only where every figure moves by less than these amounts, and the target fails when a bench uses a trial value that the study does not support:

| Figure | Tolerance |
|---|---|
| transmission error and the own rows' changes, in % | 0.02 |
| gains and shares | 0.0002 |
| THD and SNDR | 0.5 dB |
| settling time | 0.5 ns |
| enable time | 20 ns |

The benches now run at a relative tolerance of 1e-4, except the delay lines, `single`, `bus` and `bus_step`, which keep 1e-5 because 1e-4 moves their errors by up to 0.054 % (`ERROR_RELTOL` in `dibtap/benches.py`). The following tap's halves in `twocell` and `fft` take their bias from the driving tap's `vmem`, `vcn` and `vcp` through voltage-controlled sources instead of a bias cell of their own. The delay lines sample one period before the transfer that they read, and `enable` runs 10 periods. Both targets keep each result under a key of the deck's text and of the netlists it includes, so a second call runs only what changed.

### Coefficient INL

The `code` bench samples a DC input of m = 0.5 into `sitap_core` with one phase 1 from ideal line sources, with the gate switches opening 3 ns before the input switches as the clock generator orders them. The core then holds, and the bench sets the output, dump and sign lines of each of the 64 codes in turn for 6 ns. The differential output current is read over the last 2 ns of each slot with both outputs on the quiescent input voltage. `dibtap.measure` draws the line through codes 111111 (-31) and 011111 (+31) and gives the worst deviation of any code, both zero codes included, in steps of that line. It fails when a code is missing or printed twice, when an output is not a number, and when +31 does not lie above -31, so a tap that inverts never reads as linear. `signoff` runs `code` at 40 mismatch samples at tt, each in about 12 s of CPU. In CI at commit 6b458db the 40 samples read 0.022 to 0.176 LSB (mean 0.080 LSB) against the 0.5 LSB row, on the schematic.

The plan asked for a `.dc` evaluation of the codes with the gates pinned at their held voltages. Two forms of it were tried and dropped, because both cost far more than the 10 s budget. With the gates and lines pinned through resistors and one operating point a code, every point needed gmin stepping, and one sample took 56 s of CPU at tt. A `.dc` sweep that set the lines through behavioural sources did not converge at a single point without gmin stepping either. The short form therefore holds the sample on the gates themselves, as the tap does, for the 400 ns that the codes take. The long hold check finds the held output 0.0076 % lower after 8 periods at tt (`doc/core.md`), which in 400 ns moves a code by less than 0.001 LSB.

Two long forms run the whole `sitap`, with its clock generator, registers and decode, on the same mismatch sample. `sitap` places its core first, so a sample draws the same mismatch for the core in every form. `code_registers` samples once and holds for 64 periods while the controller presents a new code every period. `code_resample` samples anew every period and reads each code once. Both must give the short form's INL within 0.05 LSB. You run the three forms with `make code-forms`, which takes about 10 minutes of CPU for each long form, and the result is in `doc/long_forms.md`.

### Sampled noise

The `noise` bench drives `sitap_core` from DC sources with the gate and input switches on and no input current, which is the state in which the gates are sampled. The held current of a half is gm_N v(gn) + gm_P v(gp) when the gate switches open. The deck builds that sum divided by G_m as a node of each half and runs `.noise` on the difference of the two halves, so noise that both halves share (that of `vmem`, for example) drops out as it does at the tap's output. gm_N and gm_P are read at 1 kHz from a test current into the input node and one across each gate switch. The noise is integrated from 1 kHz to 10 GHz. The flicker noise of the long memory devices is 0.6 % of the total within that band, and the thermal noise below 1 kHz would add about 0.001 %, so the lower edge hardly matters. The upper edge lies a decade above the 1 GHz that the fastest gate switch edge of 0.5 ns can follow, so the opening switch averages faster noise away.

The kit gives a fully-on `nfet_g5v0d10v5` too little thermal noise, and negative noise at some corners (design review R7). The deck therefore writes the integrated noise of every device. `dibtap.measure` takes the gate switches and their dummies out of the total and adds 4kT/R_on times the integral of |H|^2 for each switch, where R_on is read from the test current across the switch and H is the transfer from that current to the held difference. The SNR is the power of a sine whose peak is 4 m J_AB in each half against G_m^2 times the differential total. `noise_uv` is the total of one half referred to its gates, which `make benches` holds to the hand value (2/3) m_th kT / C_g at tt. Their power ratio must lie within 0.7 to 1.4. `make benches` also prints the cascode SNR ratio of the sizing beside the report's 0.45 and never gates on it.

The static check sizes a random current at each input node so that, through the transfer from that node which `noise` writes, it gives the `noise` total. The source is ngspice's `trrandom`, a Gaussian value held for each step T of 2 ns, whose density of 2 sigma^2 T sinc^2(fT) is part of that sizing. It stands in for `trnoise` because ngspice 45 repeats `trrandom` from `.option seed` while the white noise of `trnoise` changed from run to run whatever `setseed`, `set rndseed` or `.option seed` set, so only `trrandom` gives a check that reads the same figure in every run. It is placed at the input node because most of the noise is the channel noise of the memory devices, a drain current that the cascode passes to that node, where it meets the same loop and the same switch opening. The standard deviation of 40 held samples, each read at the end of its own phase 2, must lie within 0.8 to 1.25 of the hand value of the held differential current, the square root of 2 (2/3) m_th kT / C_g times G_m. Forty samples give the spread within about 11 %.

`noise` at three corners (`signoff sim signoff/sitap.toml noise --corner CORNER --schematic` at commit b3e588d), with the hand value from the sizing's C_g at each corner:

| Corner | `snr_db` | noise a half uV | hand value uV | power ratio | switches' share | kit's switch noise over a resistor's |
|---|---|---|---|---|---|---|
| tt | 61.28 | 125.4 | 81.1 | 2.39 | 0.142 | 0.40 |
| ss_hot | 62.19 | 140.7 | 93.9 | 2.24 | 0.120 | 0.63 |
| ff_cold | 60.55 | 111.3 | 71.2 | 2.44 | 0.163 | -0.30 |

The other four corners read 61.06 (tt_cold) to 61.67 dB (tt_hot) (`python -m dibtap.benches spec/tap.toml build/sizing/tap.json build noise CORNER` at commit 0df0d57), so the 60 dB row holds at all 7 corners, by 0.55 dB at ff_cold. The sizing predicts 64.2, 65.3 and 63.2 dB at the three corners of the table, because the hand value is low by a factor of 2.2 to 2.4. At tt the kit's devices other than the gate switches act as if m_th were 1.61 rather than the specification's 1.0, the loop's noise bandwidth is that of a C_g of 331 fF rather than 420 fF, and the gate switches add 14 %. The static check at tt spreads 23.88 nA against 16.09 nA from the hand formula and 24.41 nA from `noise` (`make check` in CI at commit 7927ecd, seed 1). Both checks miss the hand value, and both misses are listed in `signoff/pending`. The static check lies 0.98 times `noise`, well within the 11 % statistical error of 40 samples, so the tap holds the noise that `.noise` predicts. `noise` takes 13 to 23 s of CPU at tt on one core, within the 40 s budget, and the static check 113 to 149 s, depending on how busy the machine is (134 s at commit 4ef9d78).

## Sign-off

`signoff run signoff/sitap.toml` judges the cells: DRC in KLayout and Magic, LVS in netgen, extraction, the specification rows and the planted faults. Only a last line of `SIGNOFF PASS` means that the tap is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure and part not met or not built yet. CI prints that list.

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| sampling switch source opened | `switch_source_open.patch` | `lvs` |
| well spacing cut | `well_spacing.patch` | `drc` |
| P memory of the halves' units drawn at half width | `p_half_width.patch` | `spec:thd` |

The P half-width patch draws the P memory device of every unit of `sitap_half` at half the width that the sizing gives. The halves get a unit cell of their own for it, `sitap_half_unit`, rendered from the template of `sitap_group`. The sizing, `sitap_group`, the `vmem` replica in `sitap_bias` and the dump replica keep the sized width. The halves are not laid out yet, so the patch changes their schematic only, and the fault's build (`make decks`) renders the netlists and benches again from the existing sizing. Note that the halves of the following tap in the `fft` bench carry the fault too.

A memory samples and replays through the same devices, so most of the imbalance cancels. THD stays within the -48 dB limit at every corner, so the `thd` row does not catch the fault, and `signoff/pending` lists it with its worst figure. THD from `signoff sim signoff/sitap.toml fft --schematic --corner CORNER`, for the clean tap at commit 8f3f6ce and for a copy of it with the patch of commit 366257c applied:

| Corner | Clean dB | P memory at half width dB |
|---|---|---|
| tt | -70.5 | -62.0 |
| tt_cold | -77.4 | -61.9 |
| tt_hot | -61.7 | -53.9 |
| ss_cold | -73.4 | -60.5 |
| ss_hot | -62.1 | -53.0 |
| ff_cold | -73.3 | -63.7 |
| ff_hot | -60.1 | -54.8 |

## Layout

Each cell is a stack of rows. A row of N devices sits in a P+ ring tied to `vss`, a row of P devices in an N+ ring and n-well tied to `vmem`. Device terminals leave each row on one side and gates on the other, into routing channels of horizontal `met2` tracks joined to `met1` stubs. Where the drain switch gates share a channel with the memory gates, the phase tracks are placed behind a `vss` shield track, on the side away from the row, so only the switch gate stubs cross the shield. Every port is labelled on `met2` at the left edge of the cell.

In `sitap_group` the memory gate tracks `gn` and `gp` run only beside `vss`. Under the N row, `gn` lies next to the row's `vss` ring with a second `vss` track below it, then `vcn`, the shield and the phase tracks. Over the P row, `gp` lies between two `vss` tracks at the top of the cell. The channel between the rows has a `vss` track next to each row, so no drain or bus track faces a memory gate. Every shield track also carries `met1` wherever no stub of another net crosses it, with a via in each piece, because `met2` alone left the fringe from the phase and drain tracks to the gate poly in Magic's extraction. The shields above the N row reach its ring through one `met1` strap at the right edge of the cell. `dibtap.layout` stops if a gate track has a neighbour other than `vss` or a stub of another net crosses it.

## Continuous integration

`.ci/run` installs the system packages it needs, runs `make clean` and `make check` from scratch, prints how long it took, and prints `signoff/pending`. It fails when a test fails or when `signoff run` ends in `SIGNOFF FAIL`.

## Design review

`doc/design_review.rst` lists the findings of the design reviews and of the project's own benches, with the test or run that covers each.
