Design review
=============

This table follows the findings of the plan's design review (R1 to R12), the
cases of the second review of the plan (C1 to C5), the review of its fixes
(D1 to D4), the findings E1 to E6 of the third review, and what the project's own
benches and checks have shown since (B1 to B19). For each you find the failing
case in short, its severity, the fix, and the test or run that covers it. "Not
built yet" means that the part the fix lives in does not exist in the project
yet, so nothing covers the finding. The fix then stands here as the rule that
part must follow.

The figures in the failing cases of R1 to R12, C1 to C5 and D1 to D4 come from the plan's
reviews, which worked by hand calculation and short ngspice runs outside the
project. They were not repeated here. The failing cases of E1 to E6 come from the third review's
probes on copies of the project's benches. Those of E3 and E4 were
run again on copies of the project's benches at the commit before the fix, and
each figure names that run. Every figure of B1 to B18 names the run of
the project that made it. B19 comes from copies of the project's decks run
outside it, and states no figure of those runs.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A `vmem` replica of one N and P unit fed with the whole J_AB runs at 31
       times the array's current density and needs about 4.5 V, so the
       regulator saturates and each half draws several times J_AB.
     - The replica holds n N and n P units fed with n J_AB / 31. The sizing
       writes that current (``vmem_replica_current_ua``).
     - ``tests/test_sizing.py::test_unit_and_replica_currents`` for the
       current per unit. `sitap_bias` feeds the replica of
       ``replica_units`` unit groups from its mirror, and ``make bias``
       holds `vmem` within 8.7 mV of the prediction at all 7 corners (at
       commit 7a2a76d). The `core_dc` check of ``make benches`` finds each
       half at 9.61 to 10.16 uA against J_AB = 10 uA, and `supply` reads
       58.2 to 61.7 uA a tap with its clock generator and logic
       (``doc/core.md``, CI at commit 82b5545).
   * - R2
     - blocker
     - With nothing taking the input current outside sampling, a continuous
       source drives the input node beyond the rails and the off gate switch
       discharges the held gate.
     - The input node is tied to the dump node whenever the half is not
       sampling, and `ibias` is steered to `vss` when `en` is low. C1 moves
       the tie out of the tap.
     - The `hold8` check of ``make benches`` holds one sample for 8 periods
       with `sel` low and the input driven at tt, ss_cold and ff_hot. The
       held output moves by at most -0.015 % and both input nodes stay
       between 0.66 and 1.44 V (``doc/core.md``, CI at commit 82b5545). Every
       bench of the core fails when `inp` or `inn` leaves the rails. With
       `en` low, `sitap_bias` pulls `ibias` to `vdd` (see D4).
   * - R3
     - blocker
     - The full bench set at 7 corners costs about 77 minutes on 2 cores,
       beyond the 60 minutes of CI.
     - Short bench forms and a CPU budget per bench.
     - Every simulation starts in the kit's HSPICE compatibility mode, as
       ``signoff`` runs it, which cut the expansion of a two-tap bench from
       146 s to 5 s, and the benches factor with KLU. The CPU time of each
       bench at tt on one core is in the closing notes of the issues and in
       ``doc/core.md``. Most benches are still over the plan's 40 s and
       `fft` over its 120 s, because every tap switches its own clock
       generator and logic at transistor level. `code` takes 11 to 14 s a
       sample against its 10 s budget and `noise` 13 to 23 s (at commit
       4ef9d78, see D3 and R7). Not timed on 2 cores yet.
   * - R4
     - major
     - Reading the settled gate voltage after the gate switch opens counts the
       switch's pedestal as unsettled signal.
     - The final value is read at the falling edge of the advanced phase 1.
       The gate already moves by millivolts while `samp` falls through 90 %
       of the supply, so `settle` reads it 2 ns before `samp` falls through
       half the supply.
     - ``tests/test_measure.py::test_pedestal_after_the_window_is_ignored``.
       The `settle` check of ``make benches`` runs `settle` at tt with the
       normal and with a doubled phase 1 and fails when the two figures lie
       more than 10 % apart: 34.51 and 34.78 ns at commit 7a2a76d.
   * - R5
     - major
     - The P half-width fault hardly moves THD, because the memory replays
       through the same devices.
     - The fault is planted in the drawn device (see E6). If it is not
       caught, it stays a listed miss.
     - See E6.
   * - R6
     - major
     - A shield placed between the memory rows and the switch row is crossed
       by every drain and gate wire.
     - Rows run memory, switch row, shield, clock bus. Only switch gate stubs
       cross the shield.
     - Not built yet for the tap floorplan. Within `sitap_group`, the phase
       tracks lie behind a `vss` shield track, and only the drain switches'
       gate stubs cross it (see B1).
   * - R7
     - major
     - The kit's fully-on 5 V switch integrates to about 0.41 of a resistor's
       thermal noise, so `.noise` reads about 4 dB optimistic.
     - The switch term is added from the on-resistance and the total is held
       against a hand kT/C value.
     - The `noise` bench takes the kit's gate switch noise out of its total
       and adds 4kT/R_on times the integral of |H|^2 for each switch, with
       R_on read at the operating point. The kit's own switch noise is 0.40
       of that term at tt, 0.63 at ss_hot and -0.30 at ff_cold (``signoff
       sim signoff/sitap.toml noise --schematic`` at commit b3e588d).
       ``tests/test_measure.py::test_switch_term_against_the_kits_switch``
       runs the sized switch into 0.47 pF: the term lies within 2 % of kT/C,
       and the kit gives 0.34 of it (at commit 18ac5cb). The static noise
       check at tt, with a seeded `trrandom` source sized from that total,
       spreads 23.88 nA, 0.98 times the 24.41 nA that `noise` predicts, but
       1.48 times the hand value, so it is a listed miss (``make check`` in
       CI at commit 7927ecd).
   * - R8
     - major
     - Without the cascode factor on the C_dg term, the conductance relation
       predicts about 3 % for two cells whatever the cascode. The conductance
       and injection parts nearly cancel at tt.
     - Both terms are divided by the cascode gain, and the two parts are
       predicted and compared separately.
     - ``make predict`` (``doc/prediction.md``): the conductance part with
       ideal gate switches agrees with the relation within 20 % at all 7
       corners (worst ratio 1.16 at tt_hot), and the injection part with the
       rendered ``sitap_gsw`` misses at every corner (listed in
       ``signoff/pending``). For one extracted group,
       ``tests/test_hold.py::test_extracted_hold_error_agrees_with_the_hand_value``
       compares the conductance and injection parts, each with its hand
       value. `twocell` on the schematic of two taps reads 0.06 to 1.07 %
       for two transfers at the 7 corners, over the 1 % limit at ff_hot
       (``doc/core.md``).
   * - R9
     - minor
     - SNR was budgeted at a C_g near 1 pF while settling and area used
       0.47 pF.
     - SNR, settling and area are budgeted at one chosen C_g.
     - The sizing chooses the memory length, and so C_g, against the
       `[budget]` figures and prints SNR, settling and area at that one
       length (``tests/test_sizing.py`` tests for the length choice).
       `noise` at tt reads 61.28 dB against the sizing's 64.21 dB, so it is
       not within 1 dB: its noise is 2.39 times the power of the hand kT/C
       value, listed as a miss in ``signoff/pending`` (``python -m
       dibtap.benches spec/tap.toml build/sizing/tap.json build ktc_static
       tt`` at commit b3e588d). The row's 60 dB still holds at tt, ss_hot
       (62.19 dB) and ff_cold (60.55 dB). `settle` reads 41.8 ns at ss_hot at
       the same C_g (Analog core results, section "Every corner", at commit
       82b5545).
   * - R10
     - minor
     - An unfolded row of 64 memory devices at L = 4 um makes the tap larger
       than the 10,000 um2 stretch row.
     - Memory rows are folded in two.
     - Not built yet (`sitap_half` layout).
   * - R11
     - minor
     - The kit's resistor and MIM corners alone move the CTLE's zero by -26 %
       to +36 %.
     - The resistor and capacitor are characterised per corner with the
       devices.
     - ``make sizing`` characterises ``res_high_po`` and ``cap_mim_m3_1`` in
       each corner's device table, with the resistor and capacitor corner
       that the corner names. ``tests/test_devices.py`` compares both with the
       kit's own parameters at tt. The CTLE and its `.ac` comparison are not
       built yet.
   * - R12
     - minor
     - P wells tied to `vdd` raise `vmem` by 0.20 to 0.29 V through body
       effect.
     - The P memory and cascode sit in an n-well ring tied to `vmem`.
     - `signoff` LVS of `sitap_group` (bulk terminals),
       ``tests/test_layout.py::test_plan_matches_the_netlist`` and
       ``tests/test_render.py``, which checks the bulk of every device. The
       `vmem` that `sitap_bias` regulates at ss_cold is 2.487 V
       (``make bias`` at commit f3ad3e8), and `supply` runs at every corner.
   * - ID
     - Severity
     - Failing case
     - Rule for the part
     - Covered by
   * - C1
     - blocker
     - On a bus shared by nine taps, each of the eight that do not sample ties
       the bus to its dump node, so the sampling tap receives about 1/9 of the
       signal. A disabled tap does the same.
     - The tap has no tie of its own on `inp` and `inn`. Each input bus has
       one keeper, outside the taps, closed only while no tap on that bus
       samples. This replaces the in-tap tie of R2.
     - The `bus` bench: two cores and one `sitap_keep` on one bus. The
       sampling tap holds 1.0011 of the input and the holding tap's sample
       moves by 0.024 % at tt (``signoff run`` at commit 2b1a538). The rows
       are stretch rows of ``signoff/sitap.toml`` until the tap is laid out,
       and ``make signoff`` fails outside their limits.
   * - C2
     - major
     - `sel` from a controller clocked by `clk` falls about 2 ns after the
       edge, so a tap that must hold samples for about 1 ns of the next
       phase 1 and its gates move towards the new input.
     - `sel` and `c` are registered in the tap on the buffered `clk` edge that
       starts phase 1 (D2). Their setup and hold times to `clk` are in
       ``doc/core.md``.
     - `sitap_logic` registers `sel` and `c` on the `start` edge, and ``make
       logic`` gives setup -0.07 to -0.02 ns and hold 0.58 to 0.60 ns to
       `clk` at the 7 corners. The `latch` bench at tt, with `sel` and `c`
       changing 2 ns after the controller's edge and the tap's clock 1 ns
       late, moves the held output by 0.022 % (``signoff run`` at commit 2b1a538).
   * - C3
     - major
     - The edge that ends the receiver's advanced phase 1 also ends the
       driver's phase 2. A skew of 0.1 ns in the wrong direction loses about
       2.5 % of the signal, and `twocell` tests only one edge without skew.
     - The receiver's advanced phase 1 ends before the driver's phase 2 at
       both clock edges, with a stated skew allowance.
     - `sitap_clk` ends the advanced phase 1, then phase 1, then phase 2, and
       ``make clock`` holds a skew allowance of at least 0.42 ns beyond the
       1 ns at every corner. `twocell_skew_low` and `twocell_skew_high`,
       each receiver 1 ns late, read 0.061 % and 0.063 % for two transfers
       at tt, 0.018 % and 0.030 % at ss_cold, and 0.705 % and 0.558 % at
       ff_hot (``signoff run`` at commit 7a2a76d).
   * - C4
     - major
     - With the crossing switch direct, current into `inp` comes back as
       current into `outp`, so a single tap at 011111 inverts. `twocell` has
       two inversions and cannot see it.
     - Positive current flows into `inp` and out of `outp`. Code 011111 uses
       the swapped crossing.
     - The `single` bench: gain +0.99998 at code 011111 and -0.99998 at
       111111 at tt (``signoff run`` at commit 7a2a76d). The rows are stretch rows
       of ``signoff/sitap.toml`` until the tap is laid out, and ``make
       signoff`` fails outside their limits.
   * - C5
     - major
     - A disabled tap with its clock held still can stay in phase 2 on a live
       output bus. With `vmem` collapsed, the bus forward-biases the P cascode
       drains, and the charged N gates still sink current.
     - The phase table has an `en` low row: every output switch open,
       whatever `clk`, `phase` and `c` are.
     - `sitap_logic` holds every switch line low and every dump line high
       while `en` is low, whatever its other inputs (``make logic``). The
       `disabled` bench at tt puts a disabled tap at code 011111 on a live
       tap's bus and finds no change of the live output to the precision
       printed.

Review of the second review's fixes
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - blocker
     - A keeper timed from `clk` either steals current from gates that still
       sample or leaves the bus open.
     - Each tap drives `samp` until its advanced phase 1 ends, and the keeper
       closes on the NOR of the `samp` inputs, so the hand-over is
       make-before-break.
     - `samp` is buffered from the driven gate switch line of `sitap` (see
       E3), so the keeper closes only after the gate switches open, and
       ``make clock`` measures the keeper's close with the FIR's wire and
       nine-input NOR on `samp` and fails unless phase 1 ends later, by at
       least 0.18 ns at ff_cold (commit eb5fd2b). Every bench with a
       continuous source has a keeper on the taps' own `samp`. `bus` and
       the skewed `twocell` cover the case at tt.
   * - D2
     - major
     - A `sel` latch transparent in phase 2 passes a `sel` that changes 2 ns
       after the edge.
     - `sel` and `c` are registered by flip-flops on the buffered `clk` edge.
     - `sitap_logic` and the `latch` bench (see C2). The code passes a second
       latch open only in phase 1, so it holds through the previous phase 2
       (``make logic``).
   * - D3
     - major
     - The 65-period `code` short form costs 87 to 148 CPU-minutes.
     - The short form samples once and evaluates the codes in a `.dc`.
     - `code` samples once into `sitap_core` and holds while each of the 64
       codes is set for 6 ns, in 11 to 14 s of CPU a sample at tt (signoff
       sim at commit 16dd2d7 and ``python -m dibtap.benches ... code tt``).
       A `.dc` form cost 56 s a sample, because every operating point needed
       gmin stepping, so the hold on the gates replaced it (README,
       "Coefficient INL"). ``make code-forms`` runs the two 65-period long
       forms through the whole tap on one mismatch sample and fails when
       either INL differs from the short form's by more than 0.05 LSB
       (``doc/long_forms.md``). The INL measurement is tested in
       ``tests/test_measure.py`` (a line just past 0.5 LSB, the worst end in
       both orders, a missing end code, a printed code twice, an inverted
       tap, garbled input, and a case worked in closed form).
   * - D4
     - minor
     - With `ibias` steered to `vss` in power-down, the 5 uA keeps flowing.
     - With `en` low the tap pulls the `ibias` pin to `vdd`, and the bench's
       reference is a PMOS output device.
     - `sitap_bias` and the `supply` bench: `ipd_na` is 0.82 to 52 nA at
       the 7 corners on the schematic of `sitap` (``doc/core.md``),
       and the pin sits at 3.300 V with `en` low (``make bias``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - blocker
     - With the extracted `sitap_group` in every unit of both halves, the
       review read a two-transfer error of -1.34 % at tt and -1.55 % at
       ff_cold against -0.14 % and -0.87 % on the schematic. The project's
       run misses the 1 % row at all 7 corners, from -1.28 % (ss_cold) to
       -2.38 % (ff_hot), while the schematic reads -0.87 % to +0.53 %
       (``make drawn-unit`` at commit 6539a85). Each unit coupled 11.35 aF
       from its drain, 5.51 aF from `to_in`, 1.1 to 2.2 aF from `to_dump`,
       `to_out`, `in` and `out`, and 4.37 aF from `memp` to `gn`, and 1.6 aF
       from `dump` and 1.24 aF from `out` to `gp`.
     - `gn` and `gp` run between two `vss` tracks, next to the N row's
       `vss` ring and at the top edge of the cell. The channel between the
       rows has a `vss` track next to each row, and every shield track
       carries `met1` with vias between the stubs of other nets, because
       `met2` alone left the fringe to the gate poly. The cell grows from
       398.6 to 448.3 um2. The couplings left on `gn` are `vss`, `memn`
       43.1 aF, `vcn` 40.9 aF and the drain 1.08 aF, and on `gp` `vss`,
       `vmem`, `memp` 107 aF and `vcp` 40.5 aF (``signoff extract`` at
       commit 3602e65). A 2 um cascode was studied and not made (Dibtap,
       section "Cascode gain").
     - ``make drawn-unit`` runs `twocell` with the extracted unit at the 7
       corners beside the schematic. After the shield it reads -0.354 %
       (tt), -0.270 % (tt_cold), -0.245 % (ss_cold) and -0.315 %
       (ff_cold), within the row, and -1.688 % (tt_hot), -1.321 % (ss_hot)
       and -2.092 % (ff_hot), outside it (``python -m dibtap.drawn_unit
       spec/tap.toml build/sizing/tap.json build``, the last step of
       ``make drawn-unit``, at commit 9efb132). The hot corners are listed
       as ``dibtap:miss:extracted_unit``. At tt_hot, the same run with the
       capacitance from the drain switch lines to `vcn` removed (80 aF a
       unit) reads -0.62 %, with no wiring capacitance -0.08 %, and with
       only the capacitance to `vss` and `vmem` -0.46 %, so the kick of
       `to_in` on the shared `vcn` now sets most of the miss, and the
       wiring's own gate capacitance the rest (copies of the tt_hot deck
       with the shielded unit of commit 3602e65, run once and not kept).
       DRC, LVS and extraction of `sitap_group` pass (``signoff run
       signoff/sitap.toml --only drc,lvs,pex`` at commit 9efb132). ``tests/test_drawn_unit.py`` and the gate track
       tests of ``tests/test_layout.py``.

   * - E2
     - major
     - The `settle` bench drove one tap, whose input node carried only its
       own drains and the keeper. In the FIR nine taps share one input bus,
       and with 800 fF more on each line the review read 66.9 ns at ff_hot
       against the 60 ns row.
     - Each line of the `settle` bench carries `bus_load_ff` (800 fF) of the
       specification, the eight other taps holding, the keeper and the wire.
       Their open switches come to 15 to 17 fF a tap with drawn junction
       areas (an AC operating point outside the project) and 1.6 mm of
       `met2` to about 130 fF, about 270 fF in all, so the review's 800 fF
       is kept. The settling relation adds the same load to the input node
       and now predicts 52.0 to 78.0 ns (``make decks`` at commit 3053082).
       A poly resistor in series with the gate switches, sized for a loop Q
       of 0.49 (commit d2549f4), gave 58.6 ns at tt but 71.7 ns at ss_cold,
       because the resistor corner is high with ss while G_m is highest
       cold. It was taken out again. The row is not met and is listed as
       ``dibtap:miss:bus_load_settling``. The hot corners follow `vmem`,
       which the halves' P currents ring by +23 and -8 mV at ss_hot. In a
       damping study outside the project on copies of the `settle` deck,
       `vmem` held by 1 uF and 6 kohm of damping gave 35.6 ns at tt and
       42.6 ns at ss_hot, so the row needs a regulator that the sampling
       step does not ring and a damping conductance that follows G_m over
       the corners.
     - `settle` at every corner with the load, ``python -m dibtap.benches
       spec/tap.toml build/sizing/tap.json build settle`` with the 7
       corners at commit 3053082: 64.6 ns at tt, 55.4 at tt_cold, 71.4
       at tt_hot, 54.4 at ss_cold, 76.1 at ss_hot, 55.9 at ff_cold and
       66.9 at ff_hot. The `settle` checks of ``make benches`` hold on
       these figures (``dibtap.benches.check_settle``): `settle_long` reads
       66.1 ns at tt (the same command with ``settle_long tt``), and the
       relations give 63.3 ns. With the resistor of commit d2549f4 the same
       bench read 58.6, 64.9, 66.1, 71.7, 67.8, 50.8 and
       63.8 ns in that order (its decks rendered and run by
       `dibtap.benches` on a build of that commit in a scratch folder).
       `twocell` does not change, because no device of the tap changed:
       -0.140 % at tt, -0.871 % at ff_cold and +0.211 % at ff_hot (the
       decks of commit b00b245 run by `dibtap.benches`). With the same
       800 fF added to its input bus it read -0.127 %, -0.318 % and
       -0.316 % (the `twocell` deck of commit 3053082 with the two
       capacitors added, run by `dibtap.benches`). `twocell` and `fft`
       keep one tap's bus, because that line gives the larger worst error
       of the two, and the row is judged on the delay line of the
       specification. `fft` was not run with the load.

   * - E3
     - major
     - `samp` was the driven gate switch line itself, so the keeper's wire
       loaded the gate switch edges and delayed the keeper's close. With
       150 fF from `samp1` to ground in a copy of `twocell` at tt, the keeper
       closed after the input switch opened: `inp` rose to 8.56 V and the
       two-transfer error read +18.43 % (the rendered deck with the capacitor
       added, run at tt through ``dibtap.benches.local_deck`` and
       ``dibtap.sim.run_deck`` at commit b00b245). The review's probe also
       read -2.07 % at ff_cold with 50 fF, which was not repeated.
     - `sitap_gdrv` buffers `samp` from the gate line with two inverters of
       its own (``samp_first`` and ``samp_driver`` in ``GATES`` of
       ``dibtap/clock.py``), so `samp` can only fall after the gate line. The
       worst load of `samp` is the FIR's: a least-width met2 wire across nine
       taps of at most 200 um, with neighbours at the least spacing, 455 fF
       and 1.6 kohm from the kit's Magic extraction rules, into one input of
       a nine-input NOR. That keeper closes 2.1 to 3.4 ns after the gate
       line falls, so the first delay segment of `sitap_clk` grows from 1.2
       to 4.5 ns at tt, and phase 1 ends 4 ns after the advanced phase 1.
       The ideal phase lines of ``dibtap/phases.py`` follow the generator,
       and ``make logic`` still meets its setup (-0.07 to -0.02 ns) and hold
       (0.58 to 0.60 ns) at every corner with them (commit 3c1bef3).
     - ``make clock`` at every corner with that load: the keeper's switch
       line rises after the gate line falls, by 2.12 ns or more, and before
       phase 1 ends, by 0.18 ns (ff_cold) to 1.21 ns (ss_hot); gate and dummy
       edges 0.62 to 1.82 ns and gate to dummy skew within 0.09 ns, against
       0.62 to 1.68 ns and 0.09 ns at commit b00b245 (commit eb5fd2b, whose
       generator and driver are those of 14c85cb).
       ``tests/test_clock.py`` holds each new rule just inside and just
       outside its limit. The copy of `twocell` with 150 fF on `samp1` at tt
       reads -0.117 % with `inp` and `inn` within 0.80 to 1.29 V (commit
       14c85cb).
       `twocell` reads -0.117 % at tt, -0.869 % at ff_cold and +0.203 % at
       ff_hot, against -0.140 %, -0.871 % and +0.211 % at commit b00b245.
       At tt `single` reads +1.0000 and -1.0000 (+0.99998 and -0.99998
       before), and `bus` a share of 1.0006 with a holding change of
       -0.0010 % (1.0005 and -0.0010 % before) (``python -m dibtap.benches
       spec/tap.toml build/sizing/tap.json build BENCH CORNER`` at commits
       14c85cb and b00b245). The skewed delay lines were not run.

   * - E4
     - major
     - `sitap_keep` tied the bus to the `dump` port of one tap. In a copy of
       `disabled` whose keeper takes the disabled tap's `dump` and whose
       disabled tap also sits on the live tap's input bus, the keeper held
       the bus down to 0.41 V (`inn`) and 0.48 V (`inp`) against a quiescent
       input voltage of 1.056 V at tt (run as for E3, at commit b00b245). It
       stayed above ground in this run. The review saw `inn` below ground
       with the disabled host's inputs held apart from the bus, a variant
       whose run was stopped by the machine's memory limit and not repeated.
     - `sitap_keep` has a reference of its own and no `dump` port: four N
       memory units as diodes (``keeper_units``), fed from `vdd` by a
       0.42/9 um P diode (``keeper_p_length_um``), with a 14/14 um P device
       from the reference to `vdd` (``keeper_cap_side_um``) that takes the
       kick of the input switches. It draws 0.99 to 1.55 uA, about 2.6 % of
       one tap's quiescent current, once for each bus.
     - The `core_dc` check of ``make benches`` holds the keeper within 0.1 V
       of the sampling input and under 3 uA at every corner: -50.0 mV
       (ss_hot) to +23.0 mV (ff_cold), 0.99 to 1.55 uA (``python -m
       dibtap.benches spec/tap.toml build/sizing/tap.json build core_dc
       CORNER`` at commit 14c85cb), and
       ``tests/test_benches.py::test_check_keeper`` holds both limits. The
       `disabled` bench now puts the disabled tap on the live tap's input
       and output buses and fails when the live bus leaves the rails. At tt
       the live output changes by 0.027 % against the live tap alone (limit
       0.5 %), the live bus stays within 0.81 to 1.29 V, and the run takes
       226.5 s of CPU against 222.3 s for the former bench at commit
       b00b245, as no tap is added (``python -m dibtap.benches
       spec/tap.toml build/sizing/tap.json build disabled tt`` at commit
       14c85cb).

   * - E5
     - major
     - The area model counted only the memory groups and gate switches,
       about a third of the devices. The summed outlines of every cell
       times the packing factor come to about 31,000 um2 against the
       10,000 um2 stretch row, and the memory length had been chosen
       against a 9,500 um2 budget on the old model.
     - The sizing renders every cell from its own output, sums the device
       outlines of the halves, the dump replica, the bias cell, the
       crossing, the clock generator, the gate driver, the logic and the
       bus keeper, multiplies by the packing factor and writes each
       cell's area to ``budget.area_cells_um2``. The candidate table of
       ``make decks`` at commit b00b245 shows that settling chose 4.5 um
       (5.0 um settles in 36.8 ns against 35 ns). No length meets the
       area budget once every cell is counted, so area no longer bounds
       the length, and settling alone still chooses 4.5 um.
     - ``tests/test_area.py`` and
       ``tests/test_sizing.py::test_area_budget_does_not_bound_the_memory_length``.
       ``make clean decks`` at commit a1345e5 gives 30,882 um2 at 4.5 um
       (bias cell 15,922, both halves 8,577, logic 3,692), with the
       netlists and bench decks byte for byte those of commit b00b245.
       The row stays listed as ``dibtap:sizing:outputs`` until the tap
       is drawn.

   * - E6
     - major
     - The P half-width fault was planted in the sizing, whose own checks
       refuse a half-width P memory, so its build failed and the `thd` row
       measured nothing. With the device drawn at half width the review
       read -61.9 dB at tt and -54.2 dB at ff_hot, within the -48 dB limit.
     - The patch draws the P memory of every unit of `sitap_half` at half
       width after the sizing, in a unit cell of the halves' own
       (`sitap_half_unit`). The sizing, `sitap_group`, the `vmem` replica
       and the dump replica keep the sized width. Only the schematic is
       patched, because the halves have no layout yet. The fault is not
       caught, so it is listed in ``signoff/pending`` with its worst figure.
     - The fault ``p_half_width`` of ``signoff/sitap.toml``, built with
       ``make decks``. THD with the fault, and clean in parentheses: tt
       -62.0 dB (-70.5), tt_cold -61.9 (-77.4), tt_hot -53.9 (-61.7),
       ss_cold -60.5 (-73.4), ss_hot -53.0 (-62.1), ff_cold -63.7 (-73.3)
       and ff_hot -54.8 (-60.1), worst at ss_hot (``signoff sim
       signoff/sitap.toml fft --schematic``, clean at commit 8f3f6ce and
       with the patch of commit 366257c applied to a copy of it).

Findings of the project's benches
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - major
     - In the first `sitap_group` layout the phase tracks ran beside the N
       gate track. The hold bench on the extracted group gave a hold error of
       +1.4 % per transfer, because the kick of about 8 mV on the N gate alone
       is a gain error of the class-AB pair as well as an offset.
     - The phase tracks are placed on the far side of a `vss` shield track and
       port tracks end at their last device, so gate wiring and phase wiring
       no longer run side by side. The hold error is now -0.470 %, of which
       -0.330 % is clock coupling of a few aF and -0.140 % is the drain step
       reaching the N gate, mostly through about 10 aF of wiring that bypasses
       the cascode. The output conductance itself gives only -0.011 % (hold
       bench of ``make tap`` at commit d4419ea, tt, listed in the README). The
       +1.4 % came from the first layout's hold bench, which is not kept.
     - ``tests/test_hold.py::test_extracted_hold_error_agrees_with_the_hand_value``.
       The remaining coupling counts against the transmission error of the
       tap, which is not built yet.
   * - B2
     - blocker
     - The devices were characterised at W = 10 um while the units are drawn
       0.42 to 1.07 um wide, where the kit's models fall in other bins. The
       rendered `sitap_group` at tt with the sized biases carried 0.3882 uA
       against the designed 0.3226 uA (+20.3 %) and sat 40.1 mV above the
       sized input voltage (``tests/test_group_dc.py`` on the sizing of commit
       1c68269).
     - Every device is characterised at its drawn width and length. The
       sizing repeats the nominal corner until the widths it draws are the
       widths it characterised (3 passes in ``make tap`` at commit d4419ea).
     - ``tests/test_group_dc.py``: 0.3184 uA (-1.3 %) and -0.6 mV at commit
       d4419ea, against limits of 5 % and 10 mV.
       ``tests/test_devices.py`` holds the table against single operating
       points of the same devices within 10 mV and 2 %.
   * - B3
     - major
     - `vcn` and `vcp` were fixed voltages from a tt window whose cascode
       thresholds were read at a source-bulk voltage of 1 V instead of the
       cell's own. The review of the landed sizing found the N cascode out of
       saturation at sf and ff 125 C and the P cascode at fs 125 C.
     - The windows are read at every corner at each operating point's own
       source-bulk voltage, interpolated between body rows 0.125 V apart. The
       cascode gates come from diode-connected stacks whose sizes are chosen
       so that one circuit stays inside the window at all 7 corners.
     - ``make cascodes`` simulates the rendered group with its stacks at the
       7 corners and the 4 crossings, and fails a corner of the
       specification where a device of the stack leaves saturation. Least
       cascode margin 56 mV (ff_cold and ff_hot), least memory margin 35 mV
       (ff_hot), at commit d4419ea. ``tests/test_cascodes.py``.
   * - B4
     - major
     - The window of the report's equation 34 assumes that the N cascode is
       tightest while the cell holds plus m with its drain at the minus
       input. The simulated check shows the tightest state to be sampling
       at minus m, where the small current raises the memory drain: 82 mV
       against 105 mV in the hold state at tt (``make cascodes`` at commit
       d4419ea).
     - The predicted windows cover all five states, sampling at minus, zero
       and plus m and holding either sign.
     - ``tests/test_cascodes.py::test_simulated_margins_agree_with_the_sizing_at_tt``:
       simulated and predicted margins within 16 mV, against a limit of
       25 mV.
   * - B5
     - major
     - At the cold corners the `vcp` window reaches ground, and a stack of
       weakly inverted P units chosen there put `vcp` at 55 mV, too low for
       its own current sink. Such a stack's drop also falls by about 0.45 V
       from cold to hot, twice what the windows allow. Both figures come from
       `make cascodes` runs of intermediate versions of the sizing made while
       the bias was designed, which were not committed.
     - The windows stop 0.25 V from the rail that the stack's current source
       needs (``bias_headroom_v``). `vcp` comes from one P memory unit,
       diode-connected from `vmem` at 2.58 uA, whose drop follows the
       window over temperature. The 2.58 uA counts against the quiescent
       current budget.
     - ``make cascodes`` at every corner. `vcp` lies 320 to 670 mV above
       ground over the 7 corners at commit d4419ea.
   * - B6
     - minor
     - A specification that the reader takes but that has no solution left
       the device table, deck, raw file and log in `build/` before failing.
     - The sizing works in a scratch folder and copies its results into
       `build/` only when every step has passed.
     - ``tests/test_sizing.py::test_spec_without_a_solution_writes_nothing``
       and ``test_failed_run_never_replaces_a_good_sizing``.
   * - B7
     - minor
     - At two crossings outside the specification's corners a device leaves
       saturation: the N memory by 28 mV while holding plus m at sf 125 C,
       and the P cascode by 12 mV while sampling plus m at fs 125 C.
     - None yet. Both are listed as ``dibtap:miss`` rows in signoff/pending.
     - ``make cascodes`` at commit f3ad3e8.
   * - B8
     - major
     - With the regulated `vmem` of `sitap_bias` and nothing else on it, the
       gate switch edges kicked `vmem` by up to 140 mV, faster than the
       follower loop answers. The P memories sample against a disturbed
       `vmem`, and one tap at code 011111 gave a gain of 0.992 at tt
       (``make benches`` at an uncommitted version of the cell).
     - About 2 pF of N gates in inversion decoupled `vmem` to `vss` inside
       `sitap_bias`. The faster regulator of B11 answers the edges itself and
       keeps 0.3 pF.
     - `single` at tt: gain 1.0013 on the core (``make benches`` at commit
       f3ad3e8) and 1.0008 on `sitap` (``signoff run`` at commit 2b1a538).
   * - B9
     - major
     - The injection relation of the report holds g_m constant and sends one
       share of the switch's charge to both gates. Against the real gate
       switches it misses at every corner, by ratios of -1.40 to 6.02.
     - None yet. The conductance part and the real two-transfer error are
       judged instead, and the miss is listed in signoff/pending.
     - ``make predict`` (``doc/prediction.md``).
   * - B10
     - major
     - After `en` rose, the follower's sink of 0.32 uA slewed four Miller
       units of 0.70 pF in all, so `vmem` took about 1.7 us to come within
       0.1 V of its settled value (a start-up study outside the project) and
       the first settled sample was read 2.28 us after `en` at tt
       (``signoff run`` at commit 2b1a538).
     - The regulator of B11, whose follower sinks 5.2 uA into one Miller
       unit of 0.1 pF.
     - `enable` at every corner, and ``make signoff``, which holds the
       figure at tt against a hand estimate: the read-out of the first
       sample taken after the P mirror's gates and the Miller capacitance
       have settled.
   * - B11
     - major
     - The two halves' P currents swing in opposite senses at the start of
       each sampling phase 1, not at once, and kicked `vmem` by about 17 mV.
       The follower loop crossed unity gain near 0.85 MHz (both from a
       settling study outside the project), so `vmem` and the
       gate of the half at minus m stayed outside 0.1 % of the step for
       118 ns at tt (``make benches`` at commit adc725b).
     - Sixteen follower units at 5.2 uA, a pass device of 6/2 um, one 8/4 um
       Miller unit, a shunt of 32 follower units that damps the loop, about
       0.8 pF of decoupling on the follower's reference and 0.3 pF on `vmem` put
       the loop near 20 MHz. The `vcn` stack is drawn four times over at its
       own current density. The bias cell draws 45.4 uA at tt instead of
       28.5 uA (``make bias`` at commits 7a2a76d and 1cce6ea).
     - `settle` at every corner, and the `settle` checks of ``make
       benches``: 34.51 ns at tt at commit 7a2a76d, against 25.1 ns from the
       settling relations.
   * - B12
     - minor
     - The `supply` bench read the power-down current with `clk` stopped
       only, while a disabled tap in the FIR keeps receiving the clock.
     - None needed in the tap. `sitap_clk` holds its phases at rest while
       `en` is low, so with `clk` running the tap draws no more than with it
       stopped. The bench now restarts `clk` after the stopped window with
       `en` still low, and `ipd_na` is the larger of the two cases. Both
       readings still fall slowly, because the tap's nodes discharge for
       microseconds after `en` falls, so the running case, read about
       0.8 us later, is the lower one at tt and ss_cold.
     - `supply` at every corner and
       ``tests/test_benches.py::test_supply_at_tt``. With `clk` stopped and
       running the tap draws 6.65 and 4.60 nA at tt, 51.90 and 51.85 nA at
       ff_hot, and 5.33 and 3.54 nA at ss_cold (``signoff sim
       signoff/sitap.toml supply --schematic`` at commit df6b408).
   * - B13
     - major
     - A bus current that jumps from minus to plus m = 0.5 between periods
       reaches the tap as the keeper releases the bus on the rise of `samp`,
       while the gate switches are only partly on, so the input nodes could
       be driven far from their quiescent voltage. The case was named in
       earlier notes and never benched. The `bus_step` bench shows that the
       closed keeper takes the step for about 5 ns before phase 1 starts
       (`inp` moves by 73 mV at ss_cold and 94 mV at ff_hot). The input
       switches and the gate switches then close together, and the keeper
       opens 0.15 to 0.2 ns after `samp` crosses half the supply, so the bus
       is never left open. The input nodes peak as `samp` rises, 1.83 V at
       ss_cold and 1.71 V at ff_hot, on a common bump that starts on `dump`
       about 1 ns earlier and that the closed keeper
       passes to both lines: `dump` rises by 0.38 V at ss_cold and 0.47 V
       at ff_hot. The bump does not come from the step, because the deck
       without the step of the next sentence peaks at 1.709 V against
       1.712 V at ff_hot. The error of the sample is -0.003 %
       at tt and -0.002 % at ss_cold, and +0.516 % at ff_hot, over the 0.5 %
       of one transfer. A copy of the deck with the input held at plus m
       throughout reads +0.515 % at ff_hot, so the step adds less than
       0.001 %, and the miss is the tap's own error of a sample taken after
       the first period. `single`, which reads the first sample taken from
       the operating point, gives a gain of 1.0036 at ff_hot. The waveforms and
       the deck without the step come from copies of the deck of commit
       1849b48 outside the project, which are not kept.
     - None for the step. The error at ff_hot is listed as
       ``dibtap:miss:bus_step`` in signoff/pending.
     - `bus_step` at tt, ss_cold and ff_hot, whose error row (within
       -0.5 to 0.5 %) and input rows (between 0 and 3.3 V) are gated by
       ``make signoff``. Peaks and troughs after the step: `inp` 1.778 and
       0.789 V, `inn` 1.627 and 0.763 V at tt, `inp` 1.826 and 0.875 V,
       `inn` 1.667 and 0.832 V at ss_cold, `inp` 1.712 and 0.671 V, `inn`
       1.552 and 0.662 V at ff_hot. The runs took 58.2, 60.4 and 56.8 s of
       CPU, over the plan's 40 s (``python -m dibtap.benches spec/tap.toml
       build/sizing/tap.json build bus_step tt ss_cold ff_hot`` at commit
       1849b48, and the same figures from ``signoff sim signoff/sitap.toml
       bus_step --corner CORNER --schematic``). `single` at ff_hot comes
       from ``python -m dibtap.benches spec/tap.toml build/sizing/tap.json
       build single ff_hot`` at the same commit.
       ``tests/test_benches.py::test_bus_step_deck_steps_at_the_edge_that_starts_the_second_sampling_phase``,
       ``test_judge_holds_the_bus_step_rows`` and ``test_bus_step_at_tt``.
   * - B14
     - major
     - The delay lines read the first transfer after the operating point
       that the run starts from. At ff_hot that transfer reads 0.1 % of
       two transfers low: the delay line reads 0.218 % with no lead-in,
       0.319 % with one period of sampling before the transfer it reads,
       0.323 % with two and 0.316 % with three. At ff_cold, the worst
       corner of the row, it reads 0.916 % with none and 0.917 % with two
       (``twocell_values`` with ``lead_periods`` 0 to 3, run through
       ``dibtap.benches.run_bench`` at commit 773386b). The `bus_step`
       probe of B13 saw the same at ff_hot for one tap: 0.365 % in its
       first sample, then 0.515 %.
     - `twocell` and both skewed delay lines sample one whole period
       (``LEAD_PERIODS``) before the transfer they read. `single`, `bus`,
       `latch` and `disabled` still read the first sample, at tt only,
       and are not changed.
     - The ``lead_periods`` rows of ``doc/settings_study.md``, which
       compare one period of lead-in with two.
   * - B15
     - major
     - The two-transfer error at ff_cold is -0.871 % against the 1 % limit,
       and it is a sum of parts of opposite sign that the layout will move.
       Taken apart on the schematic, the gate switch injection sets it: the
       ideal gate switches leave -0.302 % (the conductance part, almost all
       drain step), and the real switches add -0.569 %. At tt the injection
       is +0.208 % and cancels most of the conductance part of -0.347 %.
       One unit with ideal 1 ns gate phases gives -0.305 % of the injection
       at ff_cold. The tap's further -0.264 % is neither the keeper
       hand-over (+0.003 % for a keeper 0.4 ns later) nor the edge shape,
       and it is not yet assigned. The hold bench's dump-node part is
       0.000 % at both corners. Capacitance added from each half's memory
       gate moves the error, per fF, by -10.5 % (`gn` to `to_in`), +3.46 %
       (`gp` to `to_in`), -1.37 % (`gn` to the drains) and -0.59 % (`gp` to
       the drains) at ff_cold, and by -7.69, +3.14, -1.34 and -0.62 % at
       tt. The slopes at 1 and 2 fF agree within 4 %. The keeper's gates
       cross mid-supply 0.16 ns after `samp` at ff_cold, and gate switches
       that open about 0.2 ns later than drawn drop the error to -3.26 %.
     - None in the cells here, because others change them now. A gate
       switch dummy of 1.05 um instead of 1.0 um is predicted from the
       slopes against its width (+7.17, +3.99, +5.91 and +0.045 % per um at
       ff_cold, tt, tt_cold and ss_hot) to move ff_cold from -0.871 to
       -0.513 %, tt from -0.140 to +0.060 %, tt_cold from -0.457 to
       -0.162 % and ss_hot from +0.530 to +0.533 %, which leaves the worst
       of these four corners at 0.53 %. The other three corners were not
       run. A higher cascode gain alone would not help, because the hot
       corners rely on the conductance part against their positive
       injection. For the layout, the net coupling of `to_in` onto `gn`
       must stay near 20 aF a half (0.6 aF a unit) for the wiring budget of
       0.2 % over two transfers, unless it is balanced by equal coupling to
       `to_out<k>` and `to_dump<k>`, and the gate line's delay to the gate
       switches must stay well below 0.2 ns.
     - ``make breakdown`` at commit 94ed317 and ``python -m dibtap.breakdown
       spec/tap.toml build/sizing/tap.json build --dummy ss_hot tt_cold`` at
       the same commit, in the document Breakdown of the two-transfer
       error. The keeper timing comes from a probe outside the project on
       copies of its decks. ``tests/test_breakdown.py`` holds the part
       sums, the slopes and their linearity limit, and the netlist
       variants.
   * - B16
     - major
     - A fresh clone's CI pinned to 2 cores took 58.8 minutes when the
       repair issue was filed, and the layout adds the extracted tap and a
       fault. At tt one run of every bench takes 2,044 s of CPU with the
       settings below (``doc/bench_cpu.md``), and took 1,569 s with every
       bench at 1e-4 (``make bench-cpu`` at commit 76d4ad8). `fft` alone takes 609 s, five
       times its 120 s budget, and runs at 7 corners twice, once for its
       row and once for the P half-width fault. Every period of every tap
       costs about 17 s, because each clock edge ripples through the tap's
       own delay line, logic and gate drivers (about 190 time points an
       edge against 10 for 20 ns between edges, in a trace of the `fft`
       deck of commit b00b245 outside the project).
     - The study of ``make settings-study`` (``doc/settings_study.md`` at
       commit 57a49de) keeps reltol 1e-4 in `latch`, `disabled`, `hold8`,
       `settle` and `enable`, which halves their CPU, copies the load's
       bias from the driving tap in `twocell` and `fft` (-7 % on `fft`),
       and runs `enable` for 10 periods. The delay lines, `single` and
       `bus` keep 1e-5, because 1e-4 moves the two-transfer error by
       +0.054 % at ff_cold and `single` by 0.036 %. Further tries on copies
       of the decks outside the project did not hold the figures: reltol
       1e-3 in `fft` moved THD from -69.9 to -62.8 dB at tt and from -60.1
       to -57.0 dB at ff_hot (commit 76d4ad8), and on a short `fft` or the
       delay line at commit b00b245 ``chgtol=1e-13`` moved a held sample by
       0.26 %, ``trtol=14`` the error by 0.027 %, the trapezoidal rule by
       0.039 % and device bypass by 0.043 %, while a 5 ns step limit and a
       load of bare memory stacks saved no CPU. The specification stage is
       therefore not halved: one run of each signoff bench at 7 corners,
       40 code samples and the own rows come to about 9,800 s of CPU
       against about 10,200 s before, from the tt figures of both tables
       (the earlier one from ``dibtap.benches.run_bench`` on every bench
       at commit b00b245).
     - ``doc/bench_cpu.md`` and ``doc/settings_study.md``. The target of
       half the CPU and CI within 45 minutes on 2 cores is not met, and is
       listed as ``dibtap:miss:ci_time``.
   * - B17
     - minor
     - Every bench judges its input nodes from the start of the signal
       ramp, 13 ns, while the first sampling phase starts at the first
       clock edge, 5 ns after the operating point. At ss_cold `inp`
       reached 2.82 V near 10 ns, from an operating point with `dump` at
       1.76 V, in a probe of the `bus_step` deck of commit 1849b48 outside
       the project, which is not kept. It stays within the rails, but no
       bench judges that window.
     - None yet. The benches' comment now says from when they judge the
       rails.
     - Not covered. A bench that judged the inputs from the first clock
       edge would cover it.
   * - B18
     - minor
     - The model header of a corner set ``MC_MM_SWITCH=0`` whatever the
       run, so a `code` bench that reused it for a mismatch sample would
       draw no mismatch (third review).
     - ``model_header`` sets ``MC_MM_SWITCH=1`` and ``.option seed`` when
       it is given a seed, as signoff does for a sample.
     - ``tests/test_corners.py``, and the `code` bench's INL at 40 samples
       in signoff, which fails when every sample prints the same value.
   * - B19
     - major
     - With the FIR's bus load, `samp` wire and drawn units, copies of
       `enable`, `supply` and `settle` miss 2 us off tt, pass 80 uA at
       ff_hot and settle later.
     - None; the pending reasons say so.
     - Not covered.
