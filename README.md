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
make tap      # size, render, lay out and extract the cells, and run the hold bench on spec/tap.toml
make check    # make tap, then the tests and signoff run signoff/sitap.toml
```

The first target makes a virtual environment in `.venv` from `requirements.txt` (sympy, numpy, scipy, Jinja2, spicelib, KLayout's Python module and pytest). Every package is taken from the package index under its own name, so no substitute is used.

`make tap` runs these steps, each of which you can also run alone:

| Target | Does | Writes |
|---|---|---|
| `sizing` | characterises the devices in one ngspice run at the specification's corner, then sizes the memory from the report's equations 3 to 9 | `build/devices/tt.json`, `build/sizing/tap.json` |
| `netlists` | renders `templates/cells/*.spice.j2` | `build/netlist/*.spice` |
| `layout` | writes Magic Tcl that draws every device with the kit's generators, places the rows in guard rings and routes them | `build/gds/*.gds` |
| `hold` | extracts `sitap_group` with `signoff extract` and runs its hold bench at tt | `build/extracted/sitap_group.spice`, `build/hold/sitap_group.json` |

A bad specification stops the sizing with one line that names the problem, and nothing is written.

## Hold bench

The hold bench samples a DC current of m = 0.5 (4 m J_AB / 31 = 0.645 uA) into the extracted `sitap_group` with ideal gate switches, holds it with the drain on the dump node at the quiescent input voltage, and reads the held current. The hold error is the held difference of a plus and a minus sample against the input, so the common offset drops out. A second pair of samples, held with the dump node at each sample's own input voltage, separates the injection part from the conductance part. The hand values come from the operating points of the schematic at both samples and the extracted wiring capacitance.

Results of `make tap` at tt, 27 C, on this layout:

| Figure | Extracted | Hand | Ratio |
|---|---|---|---|
| held, plus input | 0.6372 uA | | |
| held, minus input | -0.6471 uA | | |
| offset | -4.80 nA | -4.79 nA | 1.00 |
| hold error | -0.471 % | | |
| conductance part | -0.167 % | -0.135 % | 1.24 |
| injection part | -0.304 % | -0.323 % | 0.94 |

The conductance part is mostly the drain step reaching the N gate through wiring. The output conductance of the cascoded stack alone gives -0.010 %. The offset is the kick of the falling `to_in` and rising `to_dump` tracks on the N gate. The test fails if any ratio leaves 0.7 to 1.4.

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
