# Breakdown of the two-transfer error

The `twocell` bench reads the error of two transfers through the whole tap at code +31 with DC inputs of plus and minus m = 0.5. On the schematic it is -0.871 % at ff_cold against the 1 % limit, the least margin of the 7 corners, and -0.140 % at tt. Both figures are a sum of parts of opposite sign, so a small change in any part moves the total a long way. This page takes the error at ff_cold apart, with tt as the reference point, and gives the change per fF of coupling onto the memory gates, which is what the layout will add.

Every simulated figure below is taken on the schematic. The tables come from `make breakdown` at commit 94ed317, which runs

```
python -m dibtap.breakdown spec/tap.toml build/sizing/tap.json build
```

after `make decks`. Runs whose deck and cells had not changed were reused from earlier calls made while the script was written (commits 655c899 to 524ac77). The target is not part of CI. It takes about 75 CPU-minutes (24 `twocell` runs of 2.5 to 5 minutes each), writes `build/breakdown/table.md` and `build/breakdown/breakdown.json`, and fails if the slopes at 1 and 2 fF disagree by more than 15 %. A finished `twocell` run whose deck and cells have not changed is reused, so a second call after a change runs only what the change touches. `--dummy CORNER ...` runs the tap with the sized and a widened gate switch dummy at the corners you name.

## How each part is isolated

The parts that depend on the real clock generator, the keeper and the bias cell are taken from variants of the whole tap's `twocell` deck. The parts that a single memory unit shows more cleanly are taken from the group benches of `make predict` and of the hold bench. Each variant replaces one included cell netlist with a bench-only copy. The replaced cell is used by both taps and by the two load halves, which are held sampling, so a change to the load halves only loads a static node.

| Part | Variant | Bench |
|---|---|---|
| conductance part | every `sitap_gsw` replaced by an ideal switch (100 ohm, no channel charge), driven by the gate line | `twocell` |
| injection part | the rendered `twocell` less the conductance part | `twocell` |
| shaped edges | the rendered switch and dummy driven by straight 1 ns edges that start where the gate line leaves its rail (90 % of the supply), the dummy by their exact inverse | `twocell` |
| keeper delay | the keeper's bus switches driven through a buffered RC, which closes them about 0.4 ns later | `twocell` |
| dummy width | the dummy drawn 1.15 um wide instead of 1.0 um | `twocell` |
| group conductance and injection | one unit in a two-transfer chain with ideal gate phases of 1 ns edges and ideal keepers, as `make predict` runs it | `group_predict` |
| drain-step and dump-node parts of one transfer | one unit with ideal gate switches, held with its drain on a dump node at the zero-input voltage, and again with the dump node at the unit's own sampled voltage, as the hold bench runs it | `group_hold` |
| coupling | a capacitor from `gn` or `gp` of each half to the drain of every unit (1/31 of the total in each unit) or to the half's `to_in` line, of 1 fF and 2 fF at ff_cold and of 1 fF at tt | `twocell` |

## Results

| Part (%) | Bench | ff_cold | tt |
|---|---|---|---|
| two-transfer error, real gate switches | `twocell` | -0.871 | -0.140 |
| with ideal gate switches, the conductance part | `twocell` | -0.302 | -0.347 |
| injection part, real less ideal switches | `twocell` | -0.569 | +0.208 |
| injection part with shaped 1 ns edges, keeper as drawn | `twocell` | -2.963 | -0.712 |
| injection part with shaped 1 ns edges, keeper 0.7 ns later | `twocell` | -0.774 | +0.097 |
| real less shaped edges with the keeper 0.7 ns later | `twocell` | +0.204 | +0.111 |
| change with the keeper 0.4 ns later, real switches | `twocell` | +0.003 | +0.001 |
| conductance part of one unit | `group_predict` | -0.266 | -0.306 |
| injection part of one unit | `group_predict` | -0.305 | +0.346 |
| conductance part, tap less unit | both | -0.035 | -0.041 |
| injection part, tap less unit | both | -0.264 | -0.138 |
| drain-step part of one transfer | `group_hold` | -0.054 | -0.063 |
| dump-node part of one transfer | `group_hold` | 0.000 | 0.000 |

The slope against the dummy width, from the sized 1.0 um to 1.15 um, is +7.17 % per um at ff_cold and +3.99 % per um at tt. `python -m dibtap.breakdown spec/tap.toml build/sizing/tap.json build --dummy ss_hot tt_cold` at the same commit adds +0.045 % per um at ss_hot (error +0.530 % with the sized dummy) and +5.91 % per um at tt_cold (error -0.457 %).

| Capacitance from | to | ff_cold (% per fF) | tt (% per fF) | Slopes at 1 and 2 fF, ff_cold |
|---|---|---|---|---|
| `gn` | the drains | -1.368 | -1.342 | -1.368 and -1.352 |
| `gp` | the drains | -0.588 | -0.622 | -0.588 and -0.585 |
| `gn` | `to_in` | -10.52 | -7.69 | -10.52 and -10.14 |
| `gp` | `to_in` | +3.462 | +3.137 | +3.462 and +3.435 |

## What sets the ff_cold error

The ff_cold error is set by the gate switch injection, which is negative at this corner only. Of the -0.871 %, the ideal gate switches leave -0.302 %, which is the conductance part, and the real switches add -0.569 %. At tt the same injection is +0.208 %, which is what cancels most of the conductance part there.

The conductance part is the drain step. The drain of a held unit moves from its own sampled voltage to the receiving half's input voltage, which is the other sign's (1.168 V and 0.933 V at ff_cold), and the step reaches the held current through the stack's output conductance and through the memory's gate-drain capacitance behind the cascode. The group chain gives -0.266 % of the -0.302 %, and the hold bench's drain step to the zero-input voltage, half as large a step, gives -0.054 % for one transfer. The dump node adds nothing on the schematic (0.0000 % at both corners). With the drain held at its own sampled voltage, the drain switches' edges reach the gates only through the cascoded stack, and nothing of them is left in the held current.

Half of the injection comes from the gate switch and its dummy alone. The group chain, with 1 ns gate phases and ideal keepers, gives -0.305 % at ff_cold, and the whole tap gives -0.264 % more. It is not the keeper hand-over, because the keeper closing 0.4 ns later moves the error by +0.003 %. Nor is it the shape of the generator's gate edges: straight 1 ns edges, with the keeper moved out of their way, give an injection part 0.204 % more negative than the generator's edges do. The two remaining differences between the tap and the unit chain, the regulated `vmem` and cascode biases in place of ideal sources and the half's input node with its 31 drains and bus wiring, were not taken apart.

The make-before-break hand-over between the gate switches and the keeper has little time to spare at ff_cold. In a probe outside the project on copies of these decks at ff_cold, the keeper's switch gates crossed mid-supply 0.16 ns after `samp` did, and the input switches opened 0.93 ns after it. A gate switch that opens a few tenths of a nanosecond later than the drawn one therefore leaves the bus to the keeper while its gate still follows the bus. The shaped edges show the size of this. They open the switch about 0.2 ns after the keeper has started to close, and the error falls to -3.26 % at ff_cold and -1.06 % at tt (-4.51 % at ff_cold with the edge started at the gate line's mid-point). With the keeper 0.7 ns later the same edges read -1.08 % and -0.25 %. The margin is therefore of the order of 0.2 ns, and the RC delay of the gate line from the point where `samp` is taken to the farthest gate switch must stay well below it in the layout.

## Coupling onto the memory gates

Every slope is linear: the slopes from 0 to 1 fF and from 0 to 2 fF agree within 4 % at ff_cold. The phase line `to_in` is by far the most dangerous neighbour of the N gate. It falls by the whole supply as the tap enters its hold, and the kick on one gate is a gain error of the class-AB pair as well as an offset, because the N memory's g_m differs between the plus and minus samples by about G_m m. A hand estimate, G_m m (3.3 V C / C_gn) / (2 i) a transfer with C_gn about 112 fF (the N share by area of the sized C_g of 423 fF), gives -12.7 % per fF for two transfers at ff_cold against the bench's -10.5 %. The same estimate for the P gate, with C_gp about 311 fF and the opposite sign of the g_m swing, gives +4.6 % against +3.5 %.

The drain coupling is about eight times smaller, and it has the same sign on both gates. A rise of either gate moves the held current the same way (more N current or less P current), and the drain step changes sign with the sample, so it acts as a gain error directly. The `to_in` step is the same for both samples, and what the halves leave of it is the g_m swing, which is opposite for N and P. The N gate is the more sensitive to each line because it has the smaller capacitance.

At the third review's extracted unit (11 aF from the drain and 5.5 aF from `to_in` to `gn` in each of 31 units, so 0.34 fF and 0.17 fF a half) these slopes predict -2.26 % at ff_cold and -1.77 % at tt. The review measured -0.68 % at ff_cold and -1.20 % at tt for the whole extracted unit, which carries more couplings than these two. The difference is consistent with couplings of the opposite sign that this breakdown does not probe, chiefly the output and dump phase lines, which rise by the whole supply when `to_in` falls.

For the layout this means that the plan's wiring budget of 0.1 % a transfer, 0.2 % for two, allows about 20 aF from `to_in` to `gn` for a whole half, or 0.6 aF a unit, unless it is balanced. Because every unit has exactly one of `to_out<k>` and `to_dump<k>` high in its phase 2, equal coupling from a gate to `to_in` and to each of those two lines would cancel at every code. That balance is a prediction from the linear slopes and has not been simulated.

## Restoring margin

A wider gate switch dummy restores the margin at ff_cold without touching the hot corners. The error moves by +7.17 % per um of dummy width at ff_cold and +3.99 % at tt, but only by +0.045 % at ss_hot, the corner with the largest positive error. Drawing the dummy at 1.05 um instead of 1.0 um predicts, from these slopes:

| Corner | Now (%) | Dummy at 1.05 um, predicted (%) |
|---|---|---|
| ff_cold | -0.871 | -0.513 |
| tt | -0.140 | +0.060 |
| tt_cold | -0.457 | -0.162 |
| ss_hot | +0.530 | +0.533 |

The prediction is linear between 1.0 and 1.15 um and covers only the corners that were run. The dummy is not changed here. A dummy ratio this sensitive also means that a width offset of a few hundredths of a micrometre between switch and dummy is worth several tenths of a percent at the cold corners, so the two must be drawn with the same orientation and surroundings.

Raising the cascode gain makes the conductance part small in itself, but on its own it would not help. At ff_cold it would remove at most the -0.302 % of the conductance part and leave -0.569 % of injection, and at the hot corners, where the injection is positive and large (+1.33 % in the group chain at ff_hot in the prediction table of `make tap` at commit 3756b84), the conductance part of -0.95 % is what holds the error inside the limit. A higher gain must therefore come with a smaller injection, for example the dummy change above.

## What was not run

Only ff_cold and tt were taken apart, and the dummy width was also run at ss_hot and tt_cold. Nothing here is extracted or sampled for mismatch. The ideal-switch variant also removes the gate switches' load from the gate line, which makes `samp` slightly faster. The hand-over timing comes from a probe outside the project on copies of these decks, which is not kept, and the delay of the keeper variants was not measured. The part of the injection that the tap adds over the unit chain (-0.264 % at ff_cold) is not yet assigned to a mechanism.
