Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the locked limits and the plan, and who reported only faults
they could show with a worked case. The table keeps each finding, the fix
carried into the first cut, and the run that covers it. Figures are from
the schematic, in the runs named in the last column (``signoff run
signoff/torgm.toml`` is the full sign-off run that CI makes; ``make review``
runs the unit bench and, with ``signoff sim signoff/torgm.toml oppoint
--corner ss_1p08V_m40C,ss_1p08V_85C``, the oppoint bench at both slow
corners). The review of the first cut added the rows V1 to V8, of which the
table carries those that have been worked.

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
     - Stretch row unit_gm_spread (unit bench, 40 samples at
       ss_1p08V_m40C): sigma of unit 0's gm against its array's mean,
       0.48% against the 0.6% budget. Row cutoff_ratio: worst of 40
       samples 3.19% against 5% (mismatch bench).
   * - R2
     - Excess phase of the units raises Q and the code-7 cutoff by 3 to 4%
       and spends the ratio window.
     - High (cutoff_ratio)
     - rppd lead in series with each integrating cap_cmim. Set first from
       the measured lag, then trimmed to 0.4 of that value on the ac bench
       at ss, because the lead's real part also damps the node (see the
       design notes).
     - unit bench, phase of one unit at 4 MHz with all eight on: -1.42 deg
       (tt), -1.33 deg (ss), -1.56 deg (ff). ac bench at every code and
       corner; mismatch bench.
   * - R3
     - A follower at the specification's 55 deg and 12 MHz peaks by 0.5 dB
       at 4 MHz and lifts the code-7 cutoff by 6%.
     - High (cutoff_ratio, model_cutoff)
     - Follower designed for 60 to 70 deg and at least 20 MHz, 110 uA in its
       second stage.
     - follower bench: gain at 4 MHz against DC -0.002 dB (tt), -0.020 dB
       (ss), +0.011 dB (ff); phase margin 65.5, 68.7 and 62.1 deg; UGF 25.2,
       22.7 and 27.7 MHz.
   * - R4
     - The common-mode loop's crossover and second pole move with the code,
       a spread of 64 between codes 0 and 7.
     - Medium (cmfb_pm, startup)
     - cmfb output diode in eight slices switched by the enables; node 2's
       sense pairs six times node 1's.
     - cmfb bench, both nodes at codes 0 and 7: phase margin 64.2 to 82.7
       deg over the three corners, crossovers 2.1 to 4.1 MHz.
   * - R5
     - cmfb sense pairs in triode at ss, -40 C with strong-inversion PMOS
       diodes on their drains.
     - Medium (blocks the loop)
     - Sense currents folded through weak-inversion PMOS diodes and an NMOS
       mirror, so the sense drains sit near vdd - 0.5 V.
     - oppoint bench at ss_1p08V_m40C (make review), codes 0 and 7, input
       common mode at 0.65 and 0.75 V and +-100 mV differential: worst
       saturation margin 59.9 mV, on node 2's sense device xcm2.xa1 at
       code 7 and 0.75 V, over every analog device that the netlist holds
       (row V3). The first runs found the reference's cascode in triode and
       the cmfb out of range; see the design notes.
   * - R6
     - Short-channel pass switches barely conduct a 0.5 V bias line at ss,
       -40 C, putting a pole of a few MHz in the common-mode loop.
     - Medium (cmfb_pm, every row at ss)
     - Pass gates of L = 1 um, NMOS and PMOS together.
     - oppoint bench at ss_1p08V_m40C: every switched node with its gate
       load, 126.1 MHz or more (a unit tail gate, 7.33 kOhm into 172 fF).
       The vcmfb and vbp gates of the loads, which sit in the common-mode
       loop, are at 417 and 437 MHz (row V3).
   * - R7
     - Node 2 at code 0 slews back from a rail at 33 mV/us, near the 20 us
       row at ss, -40 C.
     - Medium (startup)
     - Half of every unit load on the common-mode line.
     - startup bench, every corner: after the 10 us supply ramp the output
       common mode is within 20 mV by 12.9 us (ss, counted from the start
       of the ramp); node 2 at code 0 back from vdd in 5.3 us at ss.
   * - R8
     - Node capacitances were assumed; device capacitance is smaller than
       planned, so C1/C2 and Q drift low with the cap corner.
     - Medium (q)
     - cap_cmim sized by difference from the unit bench's measured array
       capacitances, C1/C2 centred for the measured A0.
     - unit bench at tt (make review): array input capacitance 410.9 fF a
       side at code 0 and 417.4 fF at code 7, output 30.7 and 31.6 fF. The
       cap_cmim were sized from a reading at half the input capacitance, so
       C1/C2 is about 0.63, not 0.59 (see the design notes). ac bench: Q 0.728 to
       0.768 over codes and corners.
   * - R9
     - CI time left out the planted faults and the long testmode run.
     - Low (CI time)
     - Faults aimed at short benches. No testmode run reaches its end (see
       the design notes), so its minutes are a 20-minute limit, not a timed
       run at ss.
     - .ci/run prints CI's wall time: 2290 s on 8 cores, of which the
       testmode bench takes its 20-minute limit at each corner.
   * - R10
     - vbn_cmfb had no port into the biquad.
     - High (first netlist)
     - vbn_cmfb is a biquad port.
     - Every whole-circuit deck; a floating bias would fail them.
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
     - Schematic, ``signoff sim signoff/torgm.toml oppoint --corner
       ss_1p08V_m40C,ss_1p08V_85C`` (make review), 994 analog devices, 512
       of them switches on 208 nodes. At ss_1p08V_m40C: sat_margin_mv 59.9
       (xcm2.xa1), switch_pole_mhz 126.1, against 50 mV and 50 MHz. At
       ss_1p08V_85C: sat_margin_mv -145.5 on the bias block's cascode
       xbias.xpnc (19 mV of Vds), then -35.6 on node 2's sense devices
       xcm2.xa2 and xcm2.xb2 at 0.75 V input common mode. Its
       switch_pole_mhz is 67.7 (a unit tail gate, 12.4 kOhm into 190 fF).
       Open, see the design notes. For reference at tt_1p20V_27C
       (``--corner tt_1p20V_27C``): 72.3 mV (xin.xu0.xmt at 0.65 V) and
       161.7 MHz. At ff_1p32V_85C and ff_1p32V_m40C (``--corner
       ff_1p32V_85C,ff_1p32V_m40C``): 61.2 and 97.6 mV, 163.1 and 314.2 MHz.
