# Dibtap

Dibtap sizes, simulates and lays out a switched-current equaliser tap on the SKY130 3.3 V and 5 V devices. The tap is the class-AB cascode sample-and-hold with a built-in 6-bit multiplier from the report 'Design of an efficient VLSI architecture for blind multiuser detection in a DS-CDMA system' (sections 4.2.1 to 4.2.3). Each half of the pseudo-differential tap stores its input current on the gates of an N and a P memory device and replays it through five binary-weighted groups of unit devices.

Two cells are built so far. The rest of the tap (the half, bias, clock generator, code logic and crossing switch) is not built yet.

| Cell | Contents |
|---|---|
| `sitap_group` | One unit of the memory: N memory, N cascode, P cascode and P memory in series from `vss` to `vmem`, and the drain switches to the input node, the output bus and the dump node |
| `sitap_gsw` | NMOS gate switch with a half-size dummy driven by the opposite phase |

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
make tap      # size at every corner, render, check the cascodes, lay out and extract the cells, and run the hold bench on spec/tap.toml
make check    # make tap, then the tests and signoff run signoff/sitap.toml
```

The first target makes a virtual environment in `.venv` from `requirements.txt` (sympy, numpy, scipy, Jinja2, spicelib, KLayout's Python module and pytest). Every package is taken from the package index under its own name, so no substitute is used.

`make tap` runs these steps, each of which you can also run alone:

| Target | Does | Writes |
|---|---|---|
| `sizing` | characterises every device at the width and length that the layout draws, sizes at the nominal corner until the drawn widths are the characterised ones, then characterises all corners and biases the cascodes at each | `build/devices/CORNER.json`, `build/sizing/tap.json` |
| `netlists` | renders `templates/cells/*.spice.j2` | `build/netlist/*.spice` |
| `cascodes` | simulates the rendered `sitap_group` with its bias stacks and `vmem` replica at every corner and fails if a device of the stack leaves saturation at a corner of the specification | `build/cascodes/report.json` |
| `layout` | writes Magic Tcl that draws every device with the kit's generators, places the rows in guard rings and routes them, and prints each cell's area as the bounding box of its GDS, which is the figure `signoff` reports | `build/gds/*.gds` |
| `hold` | extracts `sitap_group` with `signoff extract` and runs its hold bench at the nominal corner | `build/extracted/sitap_group.spice`, `build/hold/sitap_group.json` |

A bad specification stops the sizing with one line that names the problem. The sizing works in a scratch folder and copies its tables and `tap.json` into `build/` only when every step has passed, so a failed run writes nothing and never replaces a good sizing.

## Specification and corners

`spec/tap.toml` names the model library, the corner table and the nominal corner. The corners are the `[[corner]]` tables of `signoff/sitap.limits.toml`, the same ones that `signoff` simulates, with the resistor and capacitor corners that each names. The sizing adds the crossings sf and fs at -40 and 125 C, which it prints but does not gate on. Every simulation of the project loads the kit as `signoff` does, one parameter and model file at a time, so that the resistor and capacitor corner can differ from the transistors' corner.

## Sizing and bias

The device table of each corner holds, per um of drawn width, the current, gm, gds, threshold, saturation voltage and capacitances of each unit device against its gate voltage (0 to 2 V in 10 mV steps, Vds 1.2 V). The cascodes are swept at source-bulk voltages from 0 to 1.5 V in 0.25 V steps, and the sizing interpolates between these rows to read each cascode at its own operating point. The switches are characterised for on-conductance against their source voltage, so the gate switch is read at the input's quiescent voltage. You can name `sky130_fd_pr__nfet_03v3_nvt` as `cascode_n_model` for cascodes from 0.5 to 0.9 um long, the only lengths it has models for, and the reader refuses it at any other length. Its gate sweep starts at -0.5 V because its threshold lies near zero. The table also holds the sheet resistance of `res_high_po` and the area capacitance of `cap_mim_m3_1` at each corner, for the CTLE.

The sizing takes its relations from `dibtap/equations/`, where each is derived in sympy from square-law statements and tested against a hand value: the input range (the P device cuts off at an input of 4 J_AB, report section 4.2.1, equations 3 to 5) sets J_AB from the full-scale input, the constant total gm (equations 10 to 15) sets the P width for equal beta, and the headroom relation sets the memory overdrive. The sizing also prints the SNR of the cascoded memory over a plain class-AB one at the same threshold, ((V_t - V_gtc) / V_t)^2, beside the 0.45 that the report gives for its process, and never gates on it. It is 0.76 at tt (`make sizing` at commit 60f590d).

`vmem` is set by a replica of `replica_units` unit pairs at the array's current density, so it is the sum of the N and P gate voltages at the unit current. The cascode gates come from diode-connected stacks. `vcn` is taken from one N memory unit under four N cascode units at 40.3 nA, referred to ground. `vcp` is taken from one P memory unit, diode-connected from `vmem`, at 2.58 uA. The sizing chooses these stacks from a grid of unit counts and currents. It predicts, at each corner of the specification, the window of gate voltages in which the memory and the cascode of each side stay saturated in all five states: sampling at minus, zero and plus m, and holding each sign with the drain at the other sign's input voltage. It then keeps the stack that sits deepest inside every window, and never closer than `bias_headroom_v` (0.25 V) to the rail that its own current source needs. The two stacks above are the ones that `make tap` at commit d4419ea chose.

`make cascodes` then simulates the rendered cell in those five states with the stacks and replica at transistor level, at every corner. The bias stacks, the replica and the `vmem` copy are bench circuits until `sitap_bias` is built. Results of `make tap` at commit d4419ea (m = 0.5, windows predicted from the tables, voltages and margins simulated):

| Corner | vmem V | input at zero V | vcn V | vcn window V | vcp V | vcp window V | least cascode margin mV | least memory margin mV |
|---|---|---|---|---|---|---|---|---|
| tt | 2.245 | 1.042 | 1.785 | 1.360 to 1.878 | 0.515 | 0.250 to 0.696 | 82 (cascode_n, sample_minus) | 137 (memory_p, hold_minus) |
| tt_cold | 2.376 | 1.088 | 1.993 | 1.343 to 2.058 | 0.635 | 0.250 to 0.792 | 59 (cascode_n, sample_minus) | 119 (memory_p, hold_minus) |
| tt_hot | 2.048 | 0.972 | 1.472 | 1.376 to 1.614 | 0.355 | 0.261 to 0.563 | 79 (cascode_p, sample_plus) | 56 (memory_n, hold_plus) |
| ss_cold | 2.470 | 1.139 | 2.094 | 1.417 to 2.164 | 0.670 | 0.250 to 0.824 | 64 (cascode_n, sample_minus) | 117 (memory_p, hold_minus) |
| ss_hot | 2.149 | 1.028 | 1.581 | 1.464 to 1.730 | 0.392 | 0.276 to 0.597 | 98 (cascode_p, sample_plus) | 74 (memory_n, hold_plus) |
| ff_cold | 2.284 | 1.040 | 1.891 | 1.273 to 1.953 | 0.599 | 0.250 to 0.761 | 56 (cascode_n, sample_minus) | 123 (memory_p, hold_minus) |
| ff_hot | 1.951 | 0.919 | 1.362 | 1.293 to 1.500 | 0.320 | 0.252 to 0.531 | 56 (cascode_p, sample_plus) | 35 (memory_n, hold_plus) |
| sf_cold (crossing) | 2.374 | 1.005 | 1.771 | 1.225 to 1.834 | 0.548 | 0.250 to 0.693 | 57 (cascode_n, sample_minus) | 110 (memory_p, hold_minus) |
| sf_hot (crossing) | 2.046 | 0.888 | 1.245 | 1.253 to 1.385 | 0.267 | 0.250 to 0.461 | 119 (cascode_n, sample_minus) | -28 (memory_n, hold_plus) |
| fs_cold (crossing) | 2.377 | 1.171 | 2.215 | 1.462 to 2.282 | 0.722 | 0.250 to 0.892 | 62 (cascode_n, sample_minus) | 128 (memory_p, hold_minus) |
| fs_hot (crossing) | 2.051 | 1.056 | 1.699 | 1.500 to 1.843 | 0.444 | 0.460 to 0.665 | -2 (cascode_p, sample_plus) | 138 (memory_n, hold_plus) |

Every device stays saturated at the seven corners of the specification. Two crossings miss, and both are listed in `signoff/pending`. At sf 125 C the N memory leaves saturation while it holds plus m, and at fs 125 C the P cascode leaves it by 2 mV while the cell samples plus m. At tt the simulated margins agree with the predicted ones within 14 mV, and `vmem`, `vcn` and `vcp` within 9 mV (`tests/test_cascodes.py`).

At tt the rendered cell, with the sized biases as ideal sources, carries 0.3184 uA at zero input against the designed 0.3226 uA (-1.3 %), and its input sits 0.6 mV from the sized 1.0411 V (`tests/test_group_dc.py`, which fails outside 5 % and 10 mV).

## Hold bench

The hold bench samples a DC current of m = 0.5 (4 m J_AB / 31 = 0.645 uA) into the extracted `sitap_group` with ideal gate switches, holds it with the drain on the dump node at the cell's own zero-input voltage, and reads the held current. It takes the supply, m and the models from the specification. The hold error is the held difference of a plus and a minus sample against the input, so the common offset drops out. A second pair of samples, held with the dump node at each sample's own input voltage, separates the injection part from the conductance part. The hand values come from the operating points of the schematic at both samples and the extracted wiring capacitance.

Results of `make tap` at commit d4419ea, at tt, 27 C, with the drain held at 1.0405 V:

| Figure | Extracted | Hand | Ratio |
|---|---|---|---|
| held, plus input | 0.6379 uA | | |
| held, minus input | -0.6464 uA | | |
| offset | -4.07 nA | -4.32 nA | 0.94 |
| hold error | -0.470 % | | |
| conductance part | -0.140 % | -0.120 % | 1.17 |
| injection part | -0.330 % | -0.351 % | 0.94 |

The conductance part is mostly the drain step reaching the N gate through wiring. The output conductance of the cascoded stack alone gives -0.011 %. The offset is the kick of the falling `to_in` and rising `to_dump` tracks on the N gate. `python -m dibtap.hold` fails if any ratio leaves 0.7 to 1.4.

## Sign-off

`signoff run signoff/sitap.toml` judges the cells: DRC in KLayout and Magic, LVS in netgen, extraction, the specification rows and the planted faults. Only a last line of `SIGNOFF PASS` means that the tap is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure and part not met or not built yet. CI prints that list.

The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project:

| Fault | Patch | Must fail |
|---|---|---|
| sampling switch source opened | `switch_source_open.patch` | `lvs` |
| well spacing cut | `well_spacing.patch` | `drc` |

## Layout

Each cell is a stack of rows. A row of N devices sits in a P+ ring tied to `vss`, a row of P devices in an N+ ring and n-well tied to `vmem`. Device terminals leave each row on one side and gates on the other, into routing channels of horizontal `met2` tracks joined to `met1` stubs. Where the drain switch gates share a channel with the memory gates, the phase tracks are placed behind a `vss` shield track, on the side away from the row, so only the switch gate stubs cross the shield. Every port is labelled on `met2` at the left edge of the cell.

## Continuous integration

`.ci/run` installs the system packages it needs, runs `make clean` and `make check` from scratch, and prints `signoff/pending`. It fails when a test fails or when `signoff run` ends in `SIGNOFF FAIL`.

## Design review

`doc/design_review.rst` lists the findings of the design reviews and of the project's own benches, with the test or run that covers each.
