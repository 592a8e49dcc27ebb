Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the locked limits and the plan, and who reported only faults
they could show with a worked case. The first cut was then read in the same
way, with its CI and some benches run under extra corners (rows V1 to V8),
and the changed plan for the corners, the drawn array, the model and the
logic went to one more reviewer who looked for faults between the parts
(rows C1 to C5). The review of the start-up calibration's plan gave rows
K1 to K5, which the first cut of the calibration answers. Rows A1 and A2
are faults found later by reading the landed design and its documents
against its own runs. The table keeps each finding, the fix and the run
that covers it.

Unless a row says otherwise, figures are from the full sign-off run
``signoff run signoff/torgm.toml`` that CI makes, over the five corners,
with the drawn array extracted in all four cells and every other block as
its schematic. ``make review`` runs the unit bench and the oppoint bench at
both slow corners, and ``make crossings`` the crossings outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - R1
     - Cutoff ratio at code 0 set by three single units against their
       eight-unit means, so sigma of the ratio is 1.62 sigma of unit gm and
       the plan's budget passes 40 samples only about half the time.
     - High (cutoff_ratio)
     - Unit tail w = 3u, l = 8u (24 um2), every unit device its own
       instance, the input pair at l = 4u and the pass gates at l = 1u.
     - Row cutoff_ratio (mismatch bench, 40 samples at ss_1p08V_m40C),
       clean-clone CIs of c3832b3 and 2ceb507: worst 2.50% against 5%,
       sample 14 (2.51% in that of cebe21c), every operating point by gmin
       stepping. Stretch row unit_gm_spread (unit bench, 40 samples there):
       sigma of unit 0's gm against its array's mean 0.612% against the
       0.6% budget in those runs (0.613% in cebe21c's), on the extracted
       array, where each input device is two fingers of 0.75 um; the same
       bench read 0.509% and 0.406% in runs whose bias block had other
       devices, which shifts every sample's draws (0.48% on the schematic
       in the first cut).
   * - R2
     - Excess phase of the units raises Q and the code-7 cutoff by 3 to 4%
       and spends the ratio window.
     - High (cutoff_ratio)
     - rppd lead in series with each integrating cap_cmim. The node-2 lead
       sets the residue and was set again on the extracted array (about
       170 Ohm, see the design notes).
     - unit bench (``signoff sim signoff/torgm.toml unit --samples 0``),
       phase of one unit at 4 MHz with all eight on: -1.38 to -1.60 deg over
       the five corners. Mismatch bench: systematic ratio error at
       ss_1p08V_m40C -0.25% at code 0 (ac bench).
   * - R3
     - A follower at the specification's 55 deg and 12 MHz peaks by 0.5 dB
       at 4 MHz and lifts the code-7 cutoff by 6%.
     - High (cutoff_ratio, model_cutoff)
     - Follower designed for 60 to 70 deg and at least 20 MHz, 110 uA in its
       second stage.
     - follower bench, five corners: gain at 4 MHz against DC -0.027 to
       +0.016 dB, phase margin 60.4 to 69.7 deg, UGF 21.9 to 29.0 MHz,
       bandwidth 33.4 to 48.4 MHz.
   * - R4
     - The common-mode loop's crossover and second pole move with the code,
       a spread of 64 between codes 0 and 7.
     - Medium (cmfb_pm, startup)
     - cmfb output diode in eight slices switched by the enables, three
       unit-load diodes a slice on node 1 and two on node 2; node 2's sense
       pairs six times node 1's.
     - cmfb bench by double injection, both nodes at codes 0 and 7: phase
       margin 62.1 to 92.5 deg over the five corners (least at
       ff_1p32V_m40C, node 1, code 0), crossovers 1.3 to 3.3 MHz.
   * - R5
     - cmfb sense pairs in triode at ss, -40 C with strong-inversion PMOS
       diodes on their drains.
     - Medium (blocks the loop)
     - Sense currents folded through weak-inversion PMOS diodes and an NMOS
       mirror, so the sense drains sit near vdd - 0.5 V.
     - oppoint bench at ss_1p08V_m40C (make review), codes 0 and 7, input
       common mode at 0.65 and 0.75 V and +-100 mV differential: worst
       saturation margin 59.8 mV, on node 2's sense device xcm2.xa1 at
       code 7 and 0.75 V, over every analog device that the netlist holds
       (row V3); 61.8 mV there with the cmfb slices of A1. The first runs found the reference's cascode in triode and
       the cmfb out of range; see the design notes.
   * - R6
     - Short-channel pass switches barely conduct a 0.5 V bias line at ss,
       -40 C, putting a pole of a few MHz in the common-mode loop.
     - Medium (cmfb_pm, every row at ss)
     - Pass gates of L = 1 um, NMOS and PMOS together.
     - oppoint bench at ss_1p08V_m40C: every switched node with its gate
       load, 118.6 MHz or more (a dummy-tail gate, 7.33 kOhm into 183 fF).
       The vcmfb and vbp gates of the loads, which sit in the common-mode
       loop, were at 417 and 437 MHz on the schematic array (row V3).
   * - R7
     - Node 2 at code 0 slews back from a rail at 33 mV/us, near the 20 us
       row at ss, -40 C.
     - Medium (startup)
     - Half of every unit load on the common-mode line.
     - startup bench, five corners: the output common mode is within 20 mV
       of the input's by 11.2 us at the latest (ss_1p08V_m40C, supply
       ramp at code 7, counted from the start of the 10 us ramp). With the
       calibration's bias block, after the untrimmed branch got a cascode
       bias of its own (design notes, Followers starved after a supply
       ramp), 10.15 us at the latest (ss_1p08V_85C) in the clean-clone CI
       of c3832b3, and 10.23 us in that of cebe21c.
   * - R8
     - Node capacitances were assumed; device capacitance is smaller than
       planned, so C1/C2 and Q drift low with the cap corner.
     - Medium (q)
     - C1 and C2 sized again on the extracted array (row V4).
     - unit bench, extracted array: input capacitance 445 to 489 fF a side
       at code 0 over the five corners. ac bench: Q 0.677 to 0.738 over
       codes and corners.
   * - R9
     - CI time left out the planted faults and the long testmode run.
     - Low (CI time)
     - Faults aimed at short benches. The testmode bench co-simulates the
       controller (row V1). Its limit of 3 minutes comes from a timed run
       of 36 s at ss_1p08V_m40C and about a minute in the loaded full run.
     - .ci/run prints CI's wall time (row V6).
   * - R10
     - vbn_cmfb had no port into the biquad.
     - High (first netlist)
     - vbn_cmfb is a biquad port.
     - Every whole-circuit deck; a floating bias would fail them.
   * - V1
     - With the controller's flops as transistors ngspice advanced the
       whole circuit about 3 us in ten minutes, so the testmode run never
       reached its 65 us and gave no figure.
     - High (testmode)
     - The testmode deck co-simulates the controller's gate-level netlist
       in Icarus through d_cosim, with the clock as a digital source, the
       pins through adc_bridges and the enables through dac_bridges into
       kit buffer cells as transistors. Its top is generated from
       circuit/torgm.spice with only the controller's card changed.
     - Row testmode at five corners: every pair gain 0.958 to 0.971 (least
       at ss_1p08V_85C), against 0.9 to 1.1. One run 36 s at ss_1p08V_m40C.
   * - V2
     - The cutoff's extremes lie at ss, 1.08 V, 85 C (-20%) and ff, 1.32 V,
       -40 C (+18%), which the first three corners did not include.
     - High (every cutoff row)
     - Both are corners of the lock. The spread is budgeted from the unit
       bench and the capacitor corner in the design notes, and C2 centres
       the cutoff between the two on the extracted array.
     - Rows cutoff_c0 to cutoff_c7: 0.402 and 3.196 MHz at codes 0 and 7 at
       ss_1p08V_85C (code 7 at -20.1%, 4.9 points inside the 25% window),
       0.578 and 4.694 MHz at ff_1p32V_m40C (+17.4%).
   * - V3
     - The oppoint bench named xbias.xrefc, which the bias rework removed,
       and left out the vbn leg (xtp, xtd) and every pass gate, so its
       59.9 mV was not a figure of the present bias block.
     - Medium (R5 and R6 figures unsupported)
     - The deck writes ngspice's expanded netlist and, at each point, the
       operating point of every MOS. benches/post/oppoint.py takes the
       device list from those files and leaves out the controller. Devices
       gated by an enable, directly or through an enable inverter, are
       switches and are judged by on-resistance and pole. Other devices
       under 50 nA are off by design, and the rest are judged by PSP's
       vsat. Tests in tests/test_oppoint.py.
     - Extracted array, ``signoff sim signoff/torgm.toml oppoint --corner
       ss_1p08V_m40C,ss_1p08V_85C`` (make review): 1154 analog devices, 512
       of them switches on 208 nodes. At ss_1p08V_m40C: sat_margin_mv 59.8
       (xcm2.xa1 at code 7 and 0.75 V), switch_pole_mhz 118.6 (a dummy-tail
       gate, 7.33 kOhm into 183 fF), against 50 mV and 50 MHz. At
       ss_1p08V_85C: sat_margin_mv -145.5 on the bias block's cascode
       xbias.xpnc (19 mV of Vds), then -35.6 on node 2's sense devices
       xcm2.xa2 and xcm2.xb2 at 0.75 V input common mode, and
       switch_pole_mhz 63.9 (a unit tail gate, 12.4 kOhm into 201 fF).
       Neither device at 85 C is mended; the mirror below the cascode keeps
       99 mV and the node common modes stay within 12 mV (design notes).
       On the schematic array at tt_1p20V_27C, ff_1p32V_85C and
       ff_1p32V_m40C the margins were 72.3, 61.2 and 97.6 mV and the
       poles 161.7, 163.1 and 314.2 MHz.
   * - V4
     - C1/C2 was sized from a capacitance read at half its value, so Q ran
       up to 9.5% high.
     - Medium (q)
     - C1 and C2 sized again on the extracted array, and the node-2 lead
       raised so that Q rises less across the codes (design notes).
     - Row q: 0.677 (ss_1p08V_85C, code 0) to 0.738 (ff_1p32V_m40C, code
       7), within 4.4% of 0.707 at every corner.
   * - V5
     - One unit's gm at code 0 sits 5.5% above its share at code 7 at ff,
       85 C, cause unknown.
     - Low (ratio away from ss)
     - Explained, not mended: the tails of the seven off units leak 8.3 nA
       each at zero Vgs at ff and 85 C, and the current flows through their
       input pairs, which add 0.80 uS to unit 0's 14.56 uS. A stacked
       switch under each tail would add a series device to every tail, and
       the rows that judge the ratio sit at ss_1p08V_m40C, where the leak
       is 0.01%.
     - unit bench at five corners: unit_gm_rel 1.055 (ff_1p32V_85C), 1.011
       (ss_1p08V_85C), 1.000 to 1.003 elsewhere. ac bench: code-0 cutoff
       times eight over code 7's from 0.984 (ff_1p32V_m40C) to 1.026
       (ff_1p32V_85C), table in the design notes.
   * - V6
     - The first cut's clean-clone CI took 2290 s, and five corners at its
       bench costs would not fit in 30 minutes.
     - Medium (landing)
     - Co-simulated test mode (V1), a held clock as a DC source (V8),
       shorter function and startup transients (design notes, bench
       times).
     - .ci/run on a clean clone: 1416 s on 8 cores, five corners, the
       drawn array and both planted faults.
   * - V7
     - The follower's and common-mode loops' phase margins are thinnest at
       ff, 1.32 V, -40 C.
     - Low (follower_pm, cmfb_pm)
     - None needed, as the corner is now locked and both rows hold there.
     - follower_pm 60.4 deg and cmfb_pm 62.1 deg at ff_1p32V_m40C, the least
       of the five corners.
   * - V8
     - A clock held low as a PULSE of zero amplitude still set breakpoints
       at its edges and the time step of every quiet transient.
     - Medium (CI time)
     - benches/torgm_env.spice holds the clock with a DC source when the
       deck's ``clocked`` is 0.
     - hd3 bench 0.7 to 0.9 minutes a corner, against 3 to 4.5 before.
   * - C1
     - A ratio row for the array alone would fail at ff, 85 C on the V5
       effect.
     - High (gm_array)
     - The lock judges gm_ratio at ss_1p08V_m40C, where the specification
       names the cutoff ratio.
     - ``signoff run signoff/gm_array.toml``: DRC clean, LVS match (212
       devices), gm_ratio_err_pct 0.021% on the extracted array (0.018%
       on the schematic).
   * - C2
     - Identical units read the same gain whichever unit is on, so the
       gain alone can't show that the test sequence works.
     - High (testmode)
     - The testmode deck saves the sixteen enables at the biquad's pins,
       and benches/post/testmode.py fails unless exactly pair_enable[k] and
       loop_enable[0] are high at the middle of step k.
     - Row testmode at five corners, and the post script's tests with a
       stuck and a reversed sequence, which fail as they must. A run with
       the output vector in the wrong bit order failed at step 1.
   * - C3
     - Five corners did not fit 30 minutes at the first cut's bench costs.
     - Medium (landing)
     - As V6, with the clock of the testmode deck as a digital source.
     - As V6.
   * - C4
     - The model follows a faulted netlist, so model_cutoff can't catch a
       unit tail drawn at half width.
     - Medium (fault not caught)
     - The fault tail_half_width names cutoff_c7, and the model bench
       prints its own code-7 cutoff (model.fc_c7), which moves with it.
     - Fault tail_half_width in ``signoff run signoff/torgm.toml`` (its
       cutoff_c7 row at the five corners), caught in the clean-clone CI
       run: fc_c7 1.09 MHz at ss_1p08V_85C, four corners of five below
       3.0 MHz (3.77 MHz at ff_1p32V_m40C). On a patched copy at
       tt_1p20V_27C, ``signoff sim`` of the ac bench read fc_c7 = 1.84 MHz
       against the 3.0 MHz floor (3.95 MHz without the fault), and the
       model bench printed model.fc_c7 = 2.43 MHz (3.95 MHz without it)
       with gu at code 7 down from 14.9 to 9.2 uS. The premise held only
       in part: the model also missed model_cutoff there (32% at code 7,
       9% below), because its array run holds the load gates at vbp, while
       in the filter the common-mode loops run out of range against the
       halved tail current.
   * - C5
     - Powering up with test_en high leaves the sequencer unknown.
     - Medium (logic_reset)
     - test_en must be low for at least two clock cycles after power-up,
       which the datasheet states. The testmode deck starts that way
       (test_en rises at 0.3 us).
     - Row logic_reset (benches/logic/run.py): the reset test in Icarus,
       on the RTL and on the routed gate-level netlist, starts with every
       flop unknown and counts no unknown output bit from the end of the
       two low cycles through test entry and the whole sequence. Started
       without the low cycles it counts 8800 unknown bits on the RTL, a
       case in tests/test_logic_bench.py.
   * - K1
     - A rail-to-rail stimulus steers each calibration unit's whole tail,
       about 160 mV of drive, and q and g1 compress at f0, so the search
       would lock the small-signal cutoff about 20% high at every corner.
     - Blocks the calibration
     - The calibration cell's four units take a square of about +-20 mV a
       side around vref from the taps of a current-fed rppd string,
       passed by transmission gates on stim_p and stim_n; the string is
       off outside calibration (circuit/cal_cell.spice).
     - Bias bench (schematic, five corners): taps at +-13 to +-26 mV from
       vref, vref moved by at most 3.4 mV with the cell on and 0.43 mV
       with it off. Calibration bench (extracted array, five corners):
       node 2 carries 17.9 to 51.8 mV of fundamental at 2 MHz, and the
       calibrated cutoff lands within 0.39 to 3.26% at four corners
       (ss_1p08V_85C in K2), in the clean-clone CI of c3832b3, and 0.39 to
       3.30% in that of cebe21c.
   * - K2
     - The quarter-point crossing hardly moves with Q while the -3 dB
       point does, and a fixed count of trim steps for the harmonics'
       -2.6% is worth 1.2 to 2 steps across the range, so the calibrated
       cutoff misses 5% at the cutoff's extremes.
     - High (cal_cutoff)
     - The harmonic correction is a ratio of the trimmed current: while
       cal_enable is high a slice of 1/24 of the vbp diode joins it, so
       every current is 1.042 times lower during the search and returns
       when it ends. Q at code 3 is not narrowed yet (the next step of
       the work order).
     - Bias bench: ratio 1.0419 to 1.0421 at five corners. Calibration
       bench, clean-clone CI of c3832b3: cal_cutoff 0.39% (ss, -40 C),
       1.44% (tt), 2.36% (ff, -40 C), 3.26% (ff, 85 C, code 0); at
       ss_1p08V_85C 9.25% (code 7,
       -8.49% at code 3), and 10.09% in the clean-clone CI of cebe21c
       with the cmfb slices of A1, on the pending list with its attempts: Q 0.68
       there, the harmonic ratio worth 1.7% of gm where gm goes as I^0.4,
       and the trim's reach short of the nominal cutoff (K3).
   * - K3
     - At ss, 1.08 V, 85 C the cascoded leg that feeds the vbp diode is in
       triode, and the trim needs 1.3 to 1.44 times the current there.
     - High (trim_reach)
     - Uncascoded DAC legs with drain-side switches, their common gate set
       by a small loop so that every leg carries an exact fraction of the
       untrimmed current whatever vbp; the untrimmed copy for the
       followers and the cascode keeps 57 mV of margin at ss, 85 C
       (circuit/bias.spice).
     - Bias bench: steps within 0.008 LSB, range 0.684 to 1.502 at five
       corners. Trim bench: reach 8.9 to 22.0% at four corners, -6.58%
       at ss_1p08V_85C (code 31 gives 1.868 MHz at code 3), -7.56% (1.849
       MHz) with the cmfb slices of A1. Oppoint bench
       at trim 31 there (``make review``): every bias amplifier device
       with 57 mV or more, but the unit tails 84 to 90 mV in triode at a
       0.65 V input, so gm follows the current as I^0.4; the bias's
       always-on switches (xswf, xrsw), its start-up detector and the
       comparator's latch sit in triode by design. trim_reach is on the
       pending list.
   * - K4
     - The CPU budget assumed a packing that the runs don't reach: the
       spec check's 12,400 CPU seconds took about 2,440 s of CI on eight
       cores, so 30 minutes holds about 150 CPU minutes, and the
       calibration's 45 left the benches about 100 over.
     - Medium (landing)
     - KLU in the whole-circuit AC and quiet transient decks, one
       operating point fewer in each AC deck, the function bench's clock
       held low (the supply bench runs the controller with it) and its
       record cut to 10 us with a two-tone fit, the held startup runs
       stopped at 14 us, and ``alter`` in place of ``alterparam`` and
       ``reset`` (design notes, CI back within 30 minutes). Seeding the
       operating points from the previous code was tried and does not
       converge.
     - .ci/run on a clean clone of 0f8cf61: 1,212 s on eight cores,
       against 2,405 to 2,472 s before, with the spec check at 6,308 CPU
       seconds (105 CPU minutes) in 830 s, every row met as before. Two
       later clean-clone runs of the same benches, on a slower machine,
       took 1,377 s (1d493f0) and 1,424 s (41b0786), their spec checks
       116 and 127 CPU minutes. With the calibration's 45 CPU minutes the
       slower speed leaves CI only just inside 1,800 s. With the
       calibration built, the clean-clone run of 5ee603f took 2,786 s,
       its spec check about 330 CPU minutes, over the aim: the routed
       controller (342 cells) was taken out of the AC and DC decks by a
       normal-mode stand-in, but the testmode runs (17 minutes each before
       their tolerances were set as the calibration's), the calibration
       transient (about 11 minutes a corner) and the heavier mismatch
       samples are not yet won back (design notes, CI time with the
       calibration). Then gmin stepping in steps of 3, no first Newton
       attempt in the transient decks, shorter startup, supply and hd3
       records, and a calibration transient that ends at cal_done: the
       clean-clone run of c3832b3 took 2,384 s with its spec check at
       1,888 s for 13,414 CPU seconds, against 15,136 in the run of
       5ee603f, whose model bench stopped at once (it takes about 1,500
       now). Still over the aim: the calibration's five
       runs (750 CPU s each) start only when the locked rows' benches are
       dispatched, 13 minutes into the check, and end it. A trim loop
       without its operating-point fold cut the mismatch samples by a
       quarter (2,041 s for the whole CI of 0b8f4ad) but stranded one
       operating point and was taken back (design notes, Operating points
       that fold at the trim loop). Then the trim loop's start-up sensing
       vrep, gmin steps of at most 12 iterations, 50 ns steps in the
       startup runs, one operating point for the model array deck's three
       AC points, and the flow and tests on eight cores: the clean-clone
       run of 2ceb507 took 2,065 s (spec check 1,673 s for about 11,400
       CPU seconds, faults 221 s), with every figure as before, on a
       machine that ran the unchanged benches 1.15 to 1.5 times slower
       than the day before, and the run of bffc2b2 an hour later 2,356 s
       with the same figures. The calibration's five runs still start 10.8
       minutes into the check and end it (design notes, CI time with the
       start-up on vrep). The clean-clone run of cebe21c took 1,045 s
       (spec check 796 s) on a host whose calibration transient at tt
       took 347 s of analysis against 621 to 840 s before, so the aim is
       met there but not yet on the slower host. Open.
   * - K5
     - With its own enable word, an input cell left at the thermometer
       code in test mode pairs input unit 0 with every g2 unit, every pair
       reads about 0.97, and the test-mode check passes while units 1 to
       7 go unmeasured.
     - Medium (testmode)
     - The testmode post script fails unless, at the middle of step k,
       exactly input_enable[k], pair_enable[k] and loop_enable[0] are high
       and cal_enable is low.
     - tests/test_post.py: the case input_thermometer (input unit 0 at
       every step, pair units walking) fails with the step and the units
       it saw, as do a calibration cell left on and an input word a step
       behind. Testmode bench at tt (extracted array, co-simulated
       controller): pair gain 0.96885 to 0.96888, sequence accepted.
   * - A1
     - A voltage injection alone read the common-mode loops 40 deg high;
       node 1 had 29 deg.
     - High (cmfb_pm)
     - Double injection; three and two diodes a cmfb slice.
     - cmfb bench, five corners: 62.1 to 92.5 deg; row cmfb_pm_budget.
   * - A2
     - The datasheet left Q's point unnamed, gave one mismatch set's worst
       as a bound, and had the calibrated cutoff follow supply and
       temperature.
     - Low (documents)
     - Q at node 2 named; the 5% row cited; calibrate again.
     - Datasheet, Normal operation and Calibration.
