Design notes
============

Each entry is a failure met while building the first cut, with its cause
and the fix. Figures are from the schematic unless an entry says otherwise.

Bias input not on the reference
-------------------------------
The first unit bench read a unit gm of 64 nS, and vbn sat at 47 mV. The
bias subcircuit had an ``ibias`` pin that no device used, so the PTAT
current flowed nowhere. A 150 Ohm rppd lead then joined the pin to vbn,
until it stopped the testmode transient at ss (below). vbn now has a diode
of its own, fed from the PMOS mirror.

rppd lead on the bias pin
-------------------------
With that rppd lead, the testmode run at ss stopped at 3.3 us with
"timestep too small" on node ibias, and with an ideal resistor in its place
it ran on. The pin is now the reference diode itself, and vbn is a separate
diode at 10 uA fed from the PMOS mirror. The kit's Rparasitic wire
resistor was tried first, but the sign-off tool does not supply it. Later
runs showed that the testmode stops come from the controller's flops
(below), not from the lead; the separate vbn diode stays, as the pin then
needs no lead at all.

Reference cascode out of room at ff
-----------------------------------
The oppoint bench found the reference's cascode 164 mV into triode at ff,
85 C: a diode cascoded at its own gate needs Vgs above Vdsat of both
devices, and there the reference's Vgs of 0.37 V is less than its Vdsat of
0.25 V plus the cascode's 0.18 V. The reference and the vbn diode are now
plain diodes. The cascode stays on the mirror that feeds the vbp leg, whose
drain has room, and its gate comes from a quarter-width copy of a reference
device, which tracks over process and temperature.

Common-mode loop out of authority at code 7
-------------------------------------------
At ss the node-1 common mode sat 164 mV low at code 7, and at ff 75 mV high,
with the cmfb sense pairs fully unbalanced. The sliced output diode keeps
the loop gain constant with code, but it also means that at code 7 the
sense current must correct eight slices' worth of standing-current error.
The errors came from a slice sink four times narrower than its reference
diode (narrow-width effect), and at ff, 85 C from about 0.35 uA that the 32
off pass gates leak from vbn. The slice sinks now repeat the reference's
geometry, the vbn diode runs at 10 uA, and the sense current was raised
from a tenth to half of the eight slices' standing current. The worst
node error over the oppoint points is now 10 mV at ss and 27 mV at ff
(node 1, code 7), and the output common mode settles within 20 mV at every
corner.

Node 1 common mode 48 mV high
-----------------------------
At tt the node-1 common mode sat 48 mV above vref. The fixed load half,
mirrored from a PMOS diode drawn with two fingers, carried 0.70 uA instead
of 0.625 uA, and the cmfb had to unbalance its sense pairs to take the
difference out of the common-mode loads. Every mirror device in the bias
block now repeats the geometry of the device it serves (unit tail, unit
load, follower reference), with ``m`` for the ratio. Node 1 then sat 15 mV
high and node 2 9 mV high.

Unit A0 below its budget
------------------------
The unit bench reads an output conductance of 0.46 uS, an A0 of 34
(31 dB) against the 40 dB budget. The NMOS pair's gds dominates (0.35 uS
at 1.3 uA and 0.39 V of Vds); the PMOS loads add 0.05 uS. A pair at
w = 3u, l = 8u lowered it by only 12%, and a cascode has no headroom at
1.08 V with the common mode fixed at 0.7 V. The pair stays, and Q is centred
with C1/C2 = 0.5 (1 + 6/A0) = 0.59, which the Q window easily covers at
every corner.

Unit input capacitance read at half
-----------------------------------
The unit bench summed the two input currents of a 1 V differential drive
and halved them, which is half of one side's capacitance, and it printed
its gm, conductance and capacitances in siemens and farads under names in
uS and fF, with the output admittance's sign reversed. The cap_cmim were
sized from the halved reading (205.5 fF), so the devices on the two nodes
were taken as about 0.55 and 0.30 pF. The bench now prints one side's
capacitance in fF and the rest in the units its names give: 410.9 fF a
side at tt, code 0, which puts the devices at about 0.97 and 0.51 pF and
C1/C2 near 0.63 against the 0.59 aimed for. By the square root of that
ratio Q rises about 4%, to about 0.735, within the 0.728 to 0.768 the ac
bench measures; Q and every cutoff were measured with the real capacitances and
are met, so the capacitors are left as they are until the array is drawn
and its wiring is known.

Unit gm spread read with the bias block's error in it
-----------------------------------------------------
With a w = 2u, l = 8u tail (16 um2) the spread of one unit's gm from sample
to sample at ss, -40 C was 0.75% over 40 samples, and 0.70% with a
w = 3u, l = 8u tail (24 um2). After the bias block was rebuilt it read
1.0%. That figure carries the bias block's own mismatch, which moves every
unit together and leaves the cutoff ratios alone. The unit bench now
prints unit 0's gm over the mean of its array, the term the ratio budget
is about, and its spread is 0.48% against the 0.6% budget.

Lead resistors set from phase alone overcorrected
-------------------------------------------------
The rppd leads were first set from the unit's measured 1.3 degrees of lag
at 4 MHz (295 and 154 Ohm). At ss the code-7 cutoff then came out 1.7%
low against eight times the code-0 cutoff, because the lead's real part
damps the node as well. Without leads it was 1.0% high. The ac bench at
ss placed the zero near 0.4 of the phase-only value (120 and 62 Ohm),
which left every code within 0.3%.

Transient input at 0 V
----------------------
The first function run read a passband gain of -113 dB. The 200 kHz
source was written as ``dc 0.7 sin(0 ...)``, and a SIN source ignores its
DC value in a transient, so the inputs sat at 0 V. The SIN offset is now
0.7 V.

Transients with the clock running
---------------------------------
With the 8 MHz clock, a microsecond of the whole circuit took 43 s of
ngspice time (790 time points and 2,800 iterations), so the 65 us testmode
run would have taken most of an hour. Clock edges set the step. The
transient decks now take ngspice's default reltol of 1e-3 and a trtol of
20, which cut the iterations by 65% and moved the supply current by 0.1%.
Benches whose logic does nothing in normal mode (hd3, startup, and the
small-signal benches) hold the clock low; function and supply run it. The
testmode deck clocks a co-simulated controller instead (below).

Testmode transient stops at counter edges
-----------------------------------------
The testmode run stops with "timestep too small" within 2 to 17 us at every
corner, always on a rising clock edge where several counter bits toggle.
The node ngspice names (ibias or clk) is only the first node of the deck.
With the clock held low in test mode the same deck runs through, and the
controller alone in the same bench stops the same way, so the failure is
in the standard-cell netlist as transistors. Runs tried, each to 12 us or
to the stop: gear at reltol 1e-3 and 1e-4; trapezoidal; backward Euler;
a 1 pF and a 10 MOhm load on the bias pin; a 1e12 Ohm shunt on every node;
a 5 ns maximum step; 5 ns clock edges; 2 fF of wiring on every controller
net. None ran through at tt. Tight tolerances (reltol 1e-4, chgtol 1e-16,
abstol 1e-13) with the shunt and a 5 ns step took the controller alone
through 12 us in 7 minutes, but the whole circuit advances about 3 us in 10
minutes at tt, so the 65 us run would take over 3 hours a corner.

The testmode deck therefore runs the controller's gate-level netlist in
Icarus through ngspice's d_cosim, compiled by ``make logic`` from the
controller's routed netlist (doc/flow.rst) with the kit's cell models. The 8 MHz clock is a digital source
inside the co-simulated controller, so the analog circuit sees only the
enable changes and the tester's input steps. The enables leave through
dac_bridges into kit buffers as transistors, and the deck's top is
circuit/torgm.spice with only the controller's card changed. Every other
whole-circuit deck keeps the controller as transistors. The deck now takes
ngspice's default reltol and a 100 ns maximum step; reltol 1e-4 read the
same gains within 3e-5 at tt.

The schematic runs (``signoff sim signoff/torgm.toml testmode --corner C``,
before the array was drawn and C1 and C2 sized again) gave these pair
gains, each the worst and best of the eight pairs, and the sequence check
passed at every corner. On the extracted array with the routed controller
the pairs read 0.96891 to 0.96895 at tt.

==============  ============  ===========  ===========  ==========
Corner          Worst         Best         Time points  Run time
==============  ============  ===========  ===========  ==========
tt_1p20V_27C    0.96645       0.96650      1,367        45 s
ss_1p08V_m40C   0.96428       0.96434      1,328        36 s
ff_1p32V_85C    0.96028       0.96030      1,350        38 s
ss_1p08V_85C    0.95444       0.95444      1,326        42 s
ff_1p32V_m40C   0.96898       0.96900      1,358        44 s
==============  ============  ===========  ===========  ==========

The run times are the wall time of the whole ``signoff sim`` call on one
core, with ngspice's kit loading in it. The bench's limit is 3 minutes,
because a run took about a minute in the full sign-off run with eight runs
sharing eight cores.
Pair 0, the only step that starts without an enable change, reads up to
5e-5 above the others. A run at tt with test mode starting 3.5 us later, so
that pair 0 follows a full negative half step, read the same, so the
difference is not the input's history. The gains sit 3 to 5% below one,
about the 1/A0 loss expected from each unit's finite output resistance
(A0 about 34).

Enables low at the co-simulated operating point
-----------------------------------------------
The first co-simulated run started with every unit off. d_cosim holds each
output at 0 through the operating point and passes the controller's first
values only after the first time step, so the filter's outputs sat at 1.4 mV
at t = 0 and the whole circuit started up from there while step 0 was
already running. At tt pair 0 read 0.96658 against 0.96645 for the others.
The
co-simulation wrapper now sends bit 0 of each enable word inverted, and the
deck inverts it back at the d_cosim port. At the operating point unit 0 of
every cell is then on, as the controller gives at power-up with code 0,
and no enable moves at the first step. A run with the output vector taken
in the wrong bit order failed the sequence check at step 1, as it should.

Standard-cell pin order
-----------------------
Yosys's write_spice orders a known cell's pins by its own table, which is
neither the Liberty order nor the kit's, and scrambled 20 of the 84 cells.
The controller is now finished from Yosys's JSON netlist, where every pin
is named, and each pin is mapped to the kit's SPICE order.

Extra buffer on the tie net
---------------------------
hilomap with no cleanup after it left the tie output aliased to
loop_enable[0], and insbuf added a buffer. An opt_clean -purge after
hilomap removed it.

Follower phase margin over the passive corners
----------------------------------------------
Most of the follower's spread of phase margin (62 to 69 degrees) comes from
the cap_cmim and rppd corners. A short output device and a short mirror
keep the second pole high and cut the spread from about 9 to 6.6 degrees.

Operating points by gmin stepping
---------------------------------
Every operating point of the whole circuit fell back to gmin stepping
after its first 100 Newton iterations. The small-signal benches skip that
first attempt (``noopiter``), which cut the mismatch bench from 118 s to
88 s a sample.

Measurement scripts
-------------------
A uniform-grid resample before a tone fit read a 1 MHz tone 1.2e-4 low,
so the fits now weight ngspice's own points by the time each covers. An
ideal input step between two time points smeared into the testmode
averaging window (0.902 read for 0.900), so each bench edge starts on the
half-step boundary.

Drawn unit array
----------------
gm_array is drawn by ``layout/gm_array.py`` (``make gds``) as ten slices of
14.8 um in a row: an edge dummy, units 0 to 7 and an edge dummy, all in the
same orientation. Every device runs its channel along y with its gate
contact beside the channel. From the bottom, a slice holds the vss rail, the
two tails, the input pair (A B B A) beside the dummy pair (C D D C) in 0.75 um
fingers, the loads over the input pair, the vdd rail, the unit_enable PMOS
and NMOS rows and a second vss rail. The buses run along the row on Metal3,
and each en pin enters its slice from the top edge on Metal2. The edge dummies
have no enable rows, and their gates are tied to the rails in Metal1.

.. image:: gm_array.png

The figures below are from ``signoff run signoff/gm_array.toml``, with the
schematic figure from ``signoff sim signoff/gm_array.toml array --corner
ss_1p08V_m40C --schematic``.

=======================================  ===================================
Check or figure                          Result
=======================================  ===================================
DRC, kit KLayout deck                    no violation
LVS, Magic and netgen                    212 devices, 17 ports match
Area                                     3952.8 um²
Wiring capacitance, all nets             494.5 fF
gm_ratio_err_pct, ss_1p08V_m40C          0.021% extracted, 0.018% schematic
=======================================  ===================================

Estimated wire loads left in the drawn array
--------------------------------------------
The first LVS run refused the schematic, because its cparasitic wire
estimates are ideal elements with nothing drawn for them. They were removed
from ``circuit/gm_array.spice``, since the extracted layout now carries the
wiring, so a ``--schematic`` run no longer includes any bus wiring.

Coupling between the differential buses
---------------------------------------
The first extraction had the two input tracks and the two output tracks
0.3 um apart along the whole row, which gave 21.7 fF from inp to inn and
22.7 fF from outp to outn in each array. A differential signal sees twice
such a coupling. We moved inn and inp 2.2 um apart over the input fingers
and outp over the loads, away from outn. The output coupling fell to 5.0 fF.
The input coupling is still 15.1 fF, most of it between the gate poly of
neighbouring A and B fingers, which the interdigitation needs.

Extracted unit gm below the schematic's
---------------------------------------
The extracted array reads a transconductance 1.1% below the schematic's
at code 7, ss_1p08V_m40C (118.5 uS against 119.9 uS). The extracted
netlist simulates each 0.75 um finger on its own, so narrow-width effects
apply that a single 1.5 um device doesn't have. The shift is the same at
every code, and the ratio row moves by less than 0.01%.

With the drawn array in every cell of the filter, the ac bench at
tt_1p20V_27C (``signoff sim signoff/torgm.toml ac``) reads a code-7 cutoff
of 3.884 MHz against 3.952 MHz with the schematic array, and Q from 0.744 to
0.770 against 0.728 to 0.753. Node 1 carries the wiring of five array ports
on half of node 2's capacitance, so its share of the added capacitance is
the larger one and Q rises. With the capacitors sized on the schematic,
the same bench read Q up to 0.788 at ff_1p32V_m40C (limit 0.813) and a
code-0 cutoff of 0.396 MHz at ss_1p08V_85C (limit 0.375 MHz), so C1 and C2
were sized again on the extracted array (below).

Headroom at the slow and hot corner
-----------------------------------
The oppoint bench at ss_1p08V_85C finds two devices out of saturation that
hold at ss_1p08V_m40C. The cascode xpnc in the bias block's vbp leg has
19 mV of Vds. Its gate comes from xcasd, a narrow long device at 2.9 uA whose
Vgs rises to 0.71 V when hot, while the PMOS diode xpd takes 0.71 V from a
1.08 V supply, so vbp sits only just above the cascode's source. The mirror
device xpn below it keeps 99 mV of margin, so vbp still carries the right
current, but the cascode does nothing there. Node 2's sense devices
xcm2.xa2 and xcm2.xb2 are 36 mV into triode at 0.75 V input common mode,
because their sources follow the input up while the PMOS diodes hold their
drains near 0.5 V. The node common-mode errors stay within 12 mV at every
point, so the loop still regulates at DC. Neither is mended yet.

No cascode gate can fix the first. At 0.37 V, vbp is below the 0.42 V of
Vdsat that xpn and xpnc need together there (0.25 and 0.16 V), so a lower
gate only moves the triode region down to xpn. A leg with lower Vdsat (wider
devices) or without the cascode is the likely fix. For the sense devices,
wider diodes xdx and xdy would raise their drains. Either change wants the
oppoint and cmfb benches at all five corners afterwards.

Switches lost on the extracted array
------------------------------------
The first oppoint run on the extracted array read a switch pole of 0.024 MHz
at ss_1p08V_m40C, with 36 MOhm on a dummy-tail gate. Magic names a
device's two ends in either order, and the post script found an enable
inverter only where its rail was the end named source, so the inverters of
the drawn units were missed and the NMOS pass gates that they drive were
judged as amplifiers. Only the PMOS half of each pass gate was left on the
node. The script now takes either end, with a test whose inverters have
their ends swapped, and the run counts 512 switches again.

Crossings outside CI
--------------------
The locked corners pair slow transistors with high passives and fast with
low. Before the corners are closed, each block's shortest bench runs once
at three crossings that the specification's ranges allow. They are defined
in ``review/crossings.toml``, which includes signoff/torgm.toml and adds
only the three corners, so the benches, cells and locked rows are those of
the sign-off configuration, and CI does not run it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 20 18

   * - Corner
     - Process, supply, temperature
     - Passives
     - ibias (PTAT)
     - Why
   * - ff_1p08V_85C
     - ff, 1.08 V, 85 C
     - bcs
     - 11.932 uA
     - fast and hot at low supply
   * - ss_1p20V_85C_bcs
     - ss, 1.20 V, 85 C
     - bcs
     - 11.932 uA
     - the units' lag and the sense headroom are worst hot
   * - ff_1p32V_m40C_wcs
     - ff, 1.32 V, -40 C
     - wcs
     - 7.768 uA
     - the rppd leads over-correct the most on the fastest units

The figures below are from the extracted array with every other block as
its schematic, made by ``make crossings``, which runs ``signoff sim
review/crossings.toml unit cmfb follower ac startup --corner
ff_1p08V_85C,ss_1p20V_85C_bcs,ff_1p32V_m40C_wcs --out
build/signoff/crossings``. The cmfb, follower, ac and startup rows are from
its run on 5744377, with the sliced cmfb outputs; the unit rows are from an
earlier run on the final capacitors and leads, and the unit bench, which
has no cmfb, ran 40 mismatch samples in the later run. The cutoff ratio error is code k's cutoff over
code 7's against (k+1)/8, the worst of codes 0 to 6, from the ac bench's
figures of the same run.

.. list-table::
   :header-rows: 1
   :widths: 12 30 16 16 16 10

   * - Bench
     - Figure
     - ff_1p08V_85C
     - ss_1p20V_85C_bcs
     - ff_1p32V_m40C_wcs
     - Row
   * - unit
     - unit_gm_us_c0, unit_gm_us_c7 (uS)
     - 15.28, 14.48
     - 13.92, 13.77
     - 15.96, 15.95
     -
   * - unit
     - unit_gm_rel
     - 1.055
     - 1.011
     - 1.000
     -
   * - unit
     - unit_phase_4mhz_deg_c7
     - -1.61
     - -1.59
     - -1.38
     -
   * - unit
     - cin_ff_c0, go_us_c0
     - 491.1, 0.683
     - 462.7, 0.426
     - 463.2, 0.396
     -
   * - cmfb
     - pm_deg by double injection, node 1 and 2 at code 0, then at code 7
     - 66.8, 75.2, 86.2, 72.4
     - 66.8, 75.0, 83.4, 71.9
     - 65.5, 74.2, 77.6, 71.8
     - cmfb_pm, met
   * - follower
     - pm_deg
     - 62.5
     - 63.4
     - 67.1
     - follower_pm, met
   * - follower
     - bw_mhz, ugf_mhz
     - 44.4, 26.7
     - 43.0, 26.1
     - 39.1, 25.0
     - follower_bw, met
   * - follower
     - gain_4mhz_db
     - +0.010
     - +0.007
     - -0.008
     -
   * - ac
     - fc_c0, fc_c7 (MHz)
     - 0.508, 3.947
     - 0.488, 3.938
     - 0.475, 3.818
     - cutoff_c0 to c7, met
   * - ac
     - cutoff against its nominal, over codes
     - -1.5 to +1.6%
     - -2.6 to -1.5%
     - -4.9 to -4.5%
     -
   * - ac
     - q, over codes
     - 0.676 to 0.706
     - 0.700 to 0.722
     - 0.696 to 0.706
     - q, met
   * - ac
     - cutoff ratio error, worst code
     - +2.93% (code 0)
     - -1.07% (code 1)
     - -0.40% (code 0)
     -
   * - startup
     - settle_us: supply ramp at codes 0 and 7, then nodes from vss and
       vdd at code 0, then at code 7
     - 8.66, 7.93, 1.78, 2.71, 0.70, 0.69
     - 8.97, 7.58, 1.72, 3.70, 0.69, 0.80
     - 7.43, 6.69, 1.10, 8.07, 0.96, 1.29
     - startup, met

Every block works at the three crossings and every locked row that these
benches hold is met. Two figures are worth a look. At ff_1p08V_85C the unit
bench reads unit 0's gm at code 0 5.5% above its share at code 7, the
same as at ff_1p32V_85C, so that effect follows process and temperature
and not the supply (see below). The ac bench shows it as a +2.9% code-0
ratio error there. The kit's rppd and rhigh models warn that the followers' nulling
resistors and the input common-mode resistors exceed their vmax during the
operating point's gmin stepping at ss_1p20V_85C_bcs and ff_1p32V_m40C_wcs,
and during the start-up transients at all three crossings. The warnings are
not yet traced.

Unit gm at code 0 above its share at ff and 85 C
------------------------------------------------
The unit bench reads unit 0's gm at code 0 5.5% above an eighth of the
array's gm at code 7 at ff_1p32V_85C (unit_gm_rel 1.055), and 1.0% above it
at ss_1p08V_85C, while the cold corners read 1.000. The cause is the tails
of the seven off units. Their gates sit at vss, but at ff and 85 C a
w = 3u, l = 8u tail still leaks 8.3 nA at zero Vgs. The loads of an off unit
are railed off, so that current is drawn through the unit's own input pair
from the output nodes. Each pair device then runs in weak inversion at
4.2 nA with a gm of 0.114 uS. A hand-run operating point of the array at
ff_1p32V_85C (unit bench circuit, outputs held at 0.7 V) reads 14.56 uS for
unit 0 alone and 15.36 uS for the array at code 0, and the difference is
the seven off pairs (7 x 0.114 uS). With every unit on, the off pairs are
gone and each unit gives its own 14.56 uS.

The leak adds the same small gm and output conductance to every cell at
code 0, so the code-0 cutoff rises and Q falls. It is not mended in this
revision. A stacked switch under each tail would cut the leak by an order
of magnitude, but it puts a series device in every tail, and its
on-resistance mismatch degenerates the tail current that sets the ratio
at the mismatch corner, where the leak is 0.01%. The cutoff ratio row is
judged at ss_1p08V_m40C and the array's own row there too. The table gives
the code-0 cutoff times eight over the code-7 cutoff at every corner, from
the ac bench of the full sign-off run on the extracted array.

==============  ============  ====================  ==============
Corner          unit_gm_rel   fc_c0 x 8 / fc_c7     Worst ratio
                                                    error, code
==============  ============  ====================  ==============
tt_1p20V_27C    1.003         0.993                 -0.76%, 1
ss_1p08V_m40C   1.000         0.998                 -0.25%, 0
ff_1p32V_85C    1.055         1.026                 +2.58%, 0
ss_1p08V_85C    1.011         1.007                 +0.71%, 0
ff_1p32V_m40C   1.000         0.984                 -1.58%, 0
==============  ============  ====================  ==============

At the cold corners the off units are truly off, and what is left is the
excess-phase residue, largest at ff and -40 C, where the node-2 lead was not
set. unit_gm_rel is from the unit bench (``signoff sim signoff/torgm.toml
unit --samples 0``) at each corner.

Q and cutoff set again on the extracted array
---------------------------------------------
With the drawn array in every cell, Q rose to between 0.744 and 0.788 over
the corners, because node 1 carries the bus wiring of five array ports on
half of node 2's capacitance. We cut C1 first and then looked at Q across
the codes. It still rose from code 0 to code 7 by 3 to 4% at every corner,
and the code-0 cutoff ratio at ss_1p08V_m40C was -1.2%. Both come from the
units' excess phase that the leads leave. A node-1 lead 1.5 times longer
moved neither by more than 0.2%. The node-2 lead is the one that acts.
At two and three times its old 62 Ohm the code-0 ratio error at
ss_1p08V_m40C went to -0.70% and -0.22%, and Q's rise over the codes there
fell from 2.9% to 1.0%. The lead is now about 170 Ohm (three times), and
the node-1 lead keeps its RC product with C1.

C2 and C1 were then cut together by 1.7% to centre the cutoff between the
slow and hot corner and the fast and cold one, and C1 sets Q. The ac bench
(``signoff sim signoff/torgm.toml ac`` at each corner, extracted array) then
reads:

==============  ============  ============  ===============
Corner          fc_c0 (MHz)   fc_c7 (MHz)   Q over codes
==============  ============  ============  ===============
tt_1p20V_27C    0.488         3.936         0.703 to 0.718
ss_1p08V_m40C   0.446         3.576         0.699 to 0.707
ff_1p32V_85C    0.534         4.168         0.702 to 0.733
ss_1p08V_85C    0.402         3.196         0.677 to 0.688
ff_1p32V_m40C   0.578         4.694         0.717 to 0.738
==============  ============  ============  ===============

Q stays within 4.4% of 0.707 at every corner and code.

Cutoff spread over the corners
------------------------------
Near Q = 0.707 the cutoff goes as the unit gm over C2. The unit bench
(``signoff sim signoff/torgm.toml unit --samples 0``, extracted array) gives
one unit's gm with all eight on, and the kit's cap_cmim corner moves the
cap_cmim share of C2 (about nine tenths of it) by 10%. The supply enters
through gm alone. The table compares the product of the two with the ac
bench's code-7 cutoff, each against tt.

==============  ==========  ============  ==========  ===================
Corner          Unit gm     gm against    C2 factor   fc_c7 against tt
                (uS)        tt                        (predicted, ac)
==============  ==========  ============  ==========  ===================
tt_1p20V_27C    14.93       1.000         1.000       1.000, 1.000
ss_1p08V_m40C   14.81       0.992         0.917       0.910, 0.909
ff_1p32V_85C    14.54       0.974         1.099       1.071, 1.059
ss_1p08V_85C    13.66       0.915         0.917       0.839, 0.812
ff_1p32V_m40C   15.95       1.069         1.099       1.174, 1.193
==============  ==========  ============  ==========  ===================

The rest of the spread follows Q, which is lowest at ss and 85 C, and the
units' output conductance, which is highest there. The PTAT bias holds gm
only in weak inversion, and the pair runs at gm/ID about 12, so gm falls by
8% from -40 C to 85 C at the slow corner. Against the 25% window the
extracted array keeps 4.9 points at ss_1p08V_85C (code 7 at -20.1%) and 7.6
points at ff_1p32V_m40C (code 7 at +17.4%).

Start-up runs stopped at a longer time step
-------------------------------------------
To shorten the startup bench we raised its maximum time step from 20 ns to
100 ns. At tt the settling times stayed within 1 ns, but in the full
sign-off run the supply ramp at code 7 stopped with "timestep too small" at
ss_1p08V_m40C and ff_1p32V_m40C as vdd passed about 0.47 V, and also with a
50 ns step. With 20 ns kept for the two ramps, a later full run stopped the
release of the nodes held at vss at ss_1p08V_m40C, 0.24 us after the hold
ends. Every run now keeps 20 ns, and the bench is shorter only by its
24 us record.

Bench times
-----------
The first cut's CI took 2290 s at three corners, and five corners at its
bench costs would not have fitted in 30 minutes. Four changes cut the
long benches without dropping a figure or loosening a tolerance:

- A held clock is a DC source (``.if`` on the deck's ``clocked``
  parameter in benches/torgm_env.spice). A PULSE source of zero amplitude
  still put breakpoints at its edges every 125 ns, and they set the time
  step of every quiet transient. hd3 fell from 3 to 4.5 minutes to under one.
- The testmode deck co-simulates the controller, with the clock as a
  digital source inside the co-simulation, so the analog circuit sees only
  the enable changes and the input steps.
- The function bench starts its 8 MHz tone at 7 us instead of 10 us and
  ends at 13 us. The 200 kHz fit (2 to 7 us) still holds one whole period
  after the code-3 poles have decayed.
- The startup bench runs 24 us instead of 30 us. Its slowest run settles
  by 11.2 us, counted from the start of the 10 us ramp.

The mismatch sample was left as it is. Its time is nine operating points
(one for the offset, then one before each of the eight AC sweeps), each
about 375 Newton iterations of gmin stepping, and the AC points take
0.1 s of the whole. ngspice starts every operating point afresh. In a
hand-run sample KLU saved about 10%, fixed gmin steps took more iterations
and source stepping did not finish, so none was taken.

The times are the span of each run folder in the full sign-off run, with
eight runs sharing eight cores, in minutes a run, with the drawn array
extracted. The startup times are from its own run at the five corners
(``signoff sim signoff/torgm.toml startup -j 5``, beside a two-core oppoint
run) after its time step went back to 20 ns. The first cut's are from its
clean-clone CI at three corners.

=========  ==============  ==================
Bench      First cut       This revision
=========  ==============  ==================
function   6 to 8          3.6 to 4.7
startup    10 to 12        5.9 to 6.7
hd3        3 to 4.5        0.7 to 0.9
testmode   20 (no value)   1.0 to 1.1
ac         1.5             0.8 to 1.0
cmfb       1 to 2          0.6 to 0.8
supply     3.7             1.7
mismatch   1.7 to 2        0.9 to 1.4 a sample
=========  ==============  ==================

The figures moved by no more than their own spread: the passband gain at tt
read -0.2673 dB before the function bench was shortened and -0.2671 dB
after, and the startup bench's slowest run at tt 8.370 us against 8.340 us.

Model from block runs
---------------------
The model (``model/``) writes the biquad's two nodal equations for one side
of the differential half circuit. At a code every cell has the same n units
on, each of transconductance gu behind one parasitic pole, with the array's
output conductance and capacitance (on and off units) and its input
capacitance on the nodes it touches. Each node adds a capacitor with a
series lead, fitted at 4 MHz to the measured admittance of the integrating
capacitor, its wiring estimate and the common-mode sense (and, on node 2,
the followers' input). The output is node 2 times the followers' measured
closed-loop response. The model bench (``python3 -m model.bench``) makes
three block runs at the corner (array at every code, the two nodes with the
followers, and the whole circuit's AC at every code) on the configured
netlist, then repeats the array and the whole circuit with gm_array's
schematic.

In the model bench at the five corners (``signoff sim signoff/torgm.toml
model``, extracted array) the model's cutoff was within 0.46% of the
transistors at tt, 0.55% at ss, -40 C, 0.50% at ss, 85 C, 0.34% at ff,
-40 C and 1.59% at ff, 85 C, and within 1.50% of the schematic. The ff,
85 C figure is the largest because the array run holds the load gates at
vbp, while in the filter the common-mode loops correct the off units'
leakage there (V5). The model's output noise at code 7 and tt, 107.6 uV,
agrees with the noise bench's .noise figure of 107 uV.

Three faults of the first model run:

- ngspice numbers plots across analysis types, so after four AC analyses
  the noise spectrum was in ``noise2``, not ``noise1``. The array run now
  takes its noise first after clearing the last code's plots.
- ngspice's ``dec`` sweeps from 100 Hz and from 10 kHz share no points, so
  the follower's response did not line up with the filter's frequencies. It
  is interpolated in log frequency.
- ``echo`` prints six digits whatever ``numdgt`` says. That is enough for
  the model (gu to 1e-6), so the figures stay in the log.

The planted fault tail_half_width (a unit tail at half width in the layout
and the schematic) was expected to leave the model's agreement alone. On a
patched copy at tt the model's own code-7 cutoff fell from 3.95 to 2.43 MHz
(gu from 14.9 to 9.2 uS), while the whole circuit read 1.84 MHz: the
halved tails can no longer carry the loads' current, and the common-mode
loops run out of range, which the array run with its load gates held at
vbp does not see. The fault entry names cutoff_c7, which catches it at
every corner.

Controller through the stock flow
---------------------------------
Two faults met while the routed netlist replaced the Yosys one
(doc/flow.rst has the flow itself):

- OpenROAD names internal nets ``_09_`` and the like. Stripped to SPICE
  node names, ``09`` and ``9`` read as the same number and ``00`` as
  ground. finish_netlist.py now prefixes any name that starts with a digit.
- The flow's own 6_final.v leaves out every physical-only cell, so antenna
  diodes and decaps, which hold devices, would vanish from the decks.
  flow/run.sh writes the netlist again from 6_final.odb with every
  instance, and finish_netlist.py leaves out only the kit cells whose
  subcircuits hold no device (the four fillers), counted in its header.

CI time with the routed controller
----------------------------------
The first clean-clone CI with the model, the logic benches and the flow
took 2405 s on eight cores, against the 30 minutes aimed at. The flow adds
about 90 s to ``make logic``. In the sign-off run the spec check took
1692 s and the planted faults 564 s. The run folders' spans summed to
about 12,400 s: mismatch 4013 s (40 samples), function 2941 s, startup
2576 s, model 991 s, ac 493 s, testmode 393 s, hd3 323 s and the rest
under 300 s each. The function runs took 9 to 12 minutes each against 3.6
to 4.7 before, and the startup runs 8 to 10.5 against 5.9 to 6.7.

The routed controller is the cause. Its 89 cells (22 port buffers, three
clock buffers and a hold delay among them) are all transistors in the
whole-circuit decks. A function run at tt alone took 541 s for 4,918 time
points, about 110 ms a point. Run side by side on one core each, the
routed netlist took 533 s and the Yosys netlist 358 s. Loosening vntol
and abstol tenfold left the time at 549 s, and a 10 ns maximum step saved 8% but moved the rejection
figure from 24.93 to 25.60 dB, so neither was taken.

The damping fault was judged on function_tt, one function run of about
nine minutes after the spec check. It is now judged on the testmode row,
about a minute a corner: with the damping cell uncrossed the pair gains
read 5.2 to 12.0 at tt and 12.8 to 13.7 at ss, 85 C (``signoff sim`` on a
patched copy), and -13.8 to 16.7 over the five corners in the next CI run.
That run took 2267 s: 1739 s for the spec check and 355 s for the faults,
now bound by tail_half_width (the drawn array built and extracted again,
then the ac bench at five corners). It is still over the 30 minutes aimed
at, and the function, startup and mismatch benches, which hold the routed
controller as transistors, are where more time would come from.

CI back within 30 minutes
-------------------------
The clean-clone CI runs of the previous revision took 2,405 to 2,472 s on
eight cores, and the start-up calibration will add about 45 CPU minutes of
benches. The spec check therefore had to come down to about 105 CPU
minutes, without dropping a figure, skipping a bench at a corner or
loosening a tolerance.

We first tried to seed each code's operating point from the one before it.
ngspice starts every operating point afresh: a second ``op`` of the
unchanged circuit took the same 558 Newton iterations as the first, even
with the first one's solution in place. A ``.nodeset`` on all 755 nodes,
written from the converged point of code 0 at ss_1p08V_85C, brought the
same code to 5 iterations, but code 1 still took 456, as many as from
zero, and so did nodesets on the 355 analog nodes alone or on the 16 bias
and signal nodes, with the direct attempt allowed 1,000 iterations or not.
Only the code's own solution helps, and ngspice reads nodesets only when it
parses the netlist, which costs about 9 s, more than the operating point it
saves. Other gmin factors (30 to 1000), itl2 of 100 to 400, fixed spice3
gmin steps, source stepping, rshunt, gshunt and a looser reltol took the
same number of iterations or up to 2.8 times more. The operating points
stay, and these changes were taken instead:

- KLU instead of Sparse 1.3 in the ac, mismatch, function, hd3 and startup
  decks and the model's filter deck. The routed controller's 792
  transistors, next to 1,154 in the analog blocks, bring their PSP internal
  nodes into the matrix, and Sparse's factor time in a function run at tt
  grew from 3.9 s without them to 35 s with them. Every figure of these
  benches reads the same with KLU to the printed digit. The supply bench,
  whose clock runs, took over ten minutes with KLU against about three
  with Sparse (we did not find out why), and testmode and cmfb gained
  nothing (69 s against 58 to 68 s, and 40 to 59 s against 44 to 56 s a
  run), so those three keep Sparse.
- One operating point fewer in each AC deck. The ac deck and the model's
  filter deck read vdd from its source (``@vdd[dc]``) instead of from an
  operating point, and the mismatch deck reads the code-0 offset from the
  operating point that code 0's AC run keeps (``.option keepopinfo``).
- The function bench holds the clock pin low. In normal mode every flop of
  the controller is held in reset by test_en and the enables are the
  decode of the code pins, so the only cells that the clock moved were
  those on the clock net: the clock port buffer, the three clock buffers
  and the clock pins of the eleven flops. Their edges doubled the time
  points, 4,918 against 2,609 at tt. Held low, the controller still costs
  most of each point: with Sparse, the same 2,609 points took 212 s with
  it and 73 s with its enables driven by ideal sources instead (a run for
  this note only). The
  supply bench now names the controller in signoff/torgm.toml, because it
  runs the routed netlist with the clock and its current is in idd_ua.
- The function record ends at 10 us instead of 13 us. Its 8 MHz window (8
  to 10 us) holds under half a period of the 200 kHz tone, so the fit takes
  that tone alongside the 8 MHz one (benches/post/signals.py, ``others``).
- The startup bench's four held-node runs stop at 14 us instead of 24 us.
  They settle within 6.7 us at every corner (ff_1p32V_m40C, code 0 held at
  vdd), and a run still outside the band at its end fails the row. The two
  supply ramps keep 24 us, so they can show any settling up to the 20 us
  limit.
- The startup, cmfb and model array decks switch their sources with
  ``alter`` instead of ``alterparam`` and ``reset``, which parsed the whole
  netlist again for every run or code.

signoff's help does not say in which order it starts the runs. In every
run here it took the benches in the order of their first rows, the locked
file's rows first: function, ac, mismatch, hd3 and so on, with startup and
the model after the 40 mismatch samples. That order is the lock's, so the
long runs were shortened instead of moved.

Figures before and after, from the two full sign-off runs named below: at
ss_1p08V_m40C, where every changed bench is slowest (ac ties with
ff_1p32V_m40C), and at the other four corners too, the ac, hd3, cmfb,
startup and model figures are the same to the printed digit, and so are
the 40 mismatch samples' offsets. Their ratio errors moved by at most
1.4e-4 percentage points against the 5% limit. The
passband gain did not move (-0.2694 dB), and the 8 MHz rejection rose by
0.12 dB there, and by 0.14 dB at ff_1p32V_m40C (22.53 to 22.67 dB), its
worst corner, against a margin of 4.5 dB.

The table gives each bench's CPU time a run, the span of its run folders,
in the spec check of two full sign-off runs: before, ``signoff run
signoff/torgm.toml`` of 7aea12c on this machine, with up to four hand-run
decks beside it in its first 20 minutes; after, the clean-clone
``.ci/run`` of 0f8cf61. Times are means over the corners or samples, in
seconds.

=========  ====  ======  =====
Bench      Runs  Before  After
=========  ====  ======  =====
function   5     616     101
startup    5     502     251
model      5     171     128
mismatch   40    106     64
ac         5     98      59
testmode   5     62      61
hd3        5     54      38
cmfb       5     48      38
supply     1     189     195
unit       40    3.9     4.0
noise      1     11      10
logic      1     12      10
flow       1     9       6
follower   5     0.4     0.4
=========  ====  ======  =====

============================================  ==========  ==========
Full run                                      Before      After
============================================  ==========  ==========
CPU sum of the spec check                     12,362 s    6,308 s
Spec check wall time                          1,700 s     830 s
Packing (CPU sum over eight cores' time)      0.91        0.95
Planted faults                                240 s       264 s
CI wall time (``.ci/run``)                    2,405 to    1,212 s
                                              2,472 s
============================================  ==========  ==========

The CI wall time before is that of the previous revision's clean-clone
runs (section above); the run of 7aea12c here was the sign-off alone and
took 1,941 s. The spec check now holds 105 CPU minutes in 830 s. Its
tail is the long runs that the order puts last: the startup runs start
after the mismatch samples, at about 500 s, and take 244 to 269 s, and the
last model run ends the check at 830 s.

Two more clean-clone ``.ci/run`` runs used the same benches: 1d493f0 (two
tests folded into one) took 1,377 s, with the spec check at 6,979 CPU
seconds (116 CPU minutes) in 933 s, and 41b0786 (the startup deck's unused
parameters dropped, same figures) took 1,424 s, with 7,649 CPU seconds
(127 CPU minutes) in 1,013 s. Nothing else ran on the machine. In the third
run every bench took about a fifth longer than in the first, the unchanged
function and mismatch benches too, so the spread comes from the machine's
speed from one run to the next, not from the benches. With the
calibration's 45 CPU minutes on top, the spec check would take about 1,190
s at the first run's speed and 1,360 s at the third's, and CI about 1,600
and 1,770 s. That fits the 1,800 s only just at the slower speed, so the
calibration's benches must bring their own savings.

Routed controller in every operating point
------------------------------------------

With the calibration the routed controller grew from 89 cells and 11
flops to 342 cells and 34 flops, 2,734 transistors. The ac bench at the
typical corner then took 267 s against about 100 s before. One operating
point of the whole circuit at code 3, run by hand from the ac bench's own
netlist, took 28.7 s and 911 iterations of 31 ms; with the controller's
outputs tied to their levels through resistors it took 6.8 s and 615
iterations of 10 ms. The controller's PSP devices outnumber the analog
ones two to one and are evaluated at every iteration, although with the
clock held low none of them moves. The ac, mismatch, cmfb, trim and model
decks pay that at every code and sample, and the long transients at every
point. No setting of gmin stepping helped by more than a tenth
(``gminfactor`` 3 to 100, ``gminsteps``), source stepping alone did not
converge, and ``bypass`` changed nothing.

Fix: the decks that hold the clock low run a normal-mode stand-in of the
controller on kit cells (benches/torgm_ctrl_static.spice, through the top
that scripts/bench_tops.py writes): the thermometer decode of the code
pins, a kit buffer for every enable as the routed netlist's port buffers,
and tie cells for the idle calibration outputs and the trim's reset code.
tests/test_ctrl_static.py evaluates its cells at every code against the
thermometer decode and checks its ports against the routed subcircuit's.
The supply bench keeps the routed netlist with the clock running, and the
testmode and calibration benches co-simulate its gate-level netlist. The
ac bench at tt then took 105 s and printed the same cutoffs and Q to the
fifth digit (fc_c3 1.67521 MHz with either, on the first comparator cut).

Co-simulated controller stalled at the first clock edge
-------------------------------------------------------

The calibration's transient did not pass 0.25 us in five minutes. The
co-simulated controller alone, with no analog circuit, stalled the same
way with the clock running and ran with the clock held. Icarus ran the
same netlist and wrapper without fault, and a wrapper with a 32-bit output
port ran in ngspice at once, so ngspice 45's Icarus interface fails on an
output port wider than 32 bits (the wrapper's was 34).

Fix: benches/torgm_ctrl_cosim.v has two output ports, the 24 enables and
the 10 calibration bits, which the deck lists in one bracket. The
controller alone then ran the 46 us of the search in 1.5 s, and cal_done
rose at 44.6 us.

Co-simulation stepped back after clock edges
--------------------------------------------

The first whole calibration run at tt took 550 s and printed 92 lines
"Error: time reversal (...) in Icarus Shim VPI!". Each comes from an
analog step rejected after a clock edge at which Icarus had already run
ahead. Icarus can't go back, so the controller keeps its state and its
next events. The stimulus and strobe edges of that run all sat 1.11 to
1.27 ns after their clock edges, so none was moved. A charge tolerance of
0.1 fC (``chgtol=1e-13``, 14 uV on C2) with ``trtol=20`` cut the points of
the first 6 us from 862 to 507 and showed no reversal there.

Fix: the calibration bench counts the reversal lines (figure reversals)
and takes them out of its error check, and keeps the run only if every
stimulus and strobe edge lies within 0.5 ns of one fixed delay after its
clock edge (figure edge_spread_ns). Any other error line still fails it.

Comparator load on node 2
-------------------------

A first comparator cut carried, beside each input device, a dummy of the
same size whose channel formed while the strobe was low, to hold the gate
charge on node 2 constant. In the whole circuit at tt its inputs loaded
each side of node 2 with 1.08 pF (an AC current probe at its pins), and
the ac bench read fc_c3 1.675 MHz and Q 0.66 against 1.964 MHz and 0.710
with the comparator taken out. The comparator without the dummies loads
node 2 with its input pair's gates alone, about 0.13 pF a side: fc_c3
1.928 MHz and Q 0.697 to 0.713 (ac bench at tt). C2 was left as sized on
the extracted array, because the calibration takes up the 1.9% and Q at
code 3 stays within 1% of 0.707 at tt.

Trim DAC legs copied from a diode
---------------------------------

Uncascoded NMOS legs mirrored from a diode at about 0.3 V missed their
share by 5 to 10%, because an sg13_lv NMOS moves its current by 20 to 30%
a volt of Vds even at L = 8 um, and the legs' drains sit at vbp, 0.37 to
0.78 V over the corners. Fix: a 38-LSB replica of code 12 takes the
untrimmed current, and a 0.1 uA amplifier sets the legs' common gate so
that the replica's drain sits at vbp, so every leg is an exact fraction
of the untrimmed current at every code. Without its 2 pF capacitor the
loop oscillated near 2.3 MHz at ss, 85 C and ff, -40 C, and a three-device
start-up leaves its all-off state. The bias bench reads steps within 0.008
LSB and a range of 0.684 to 1.502 at five corners (schematic).

The untrimmed branch keeps the cascoded quarter copy of the reference, now
into a larger weak-inversion PMOS diode, so its cascode keeps 57 mV of
margin at ss, 1.08 V, 85 C where it had -146 mV. The reset code 12 there
gives 1.8% more current than the old bias, whose cascode was in triode,
and 0.5 to 0.6% more at the other corners (bias bench); the followers,
fed from the same branch, move alike.

Trim short of the cutoff at the slow and hot corner
---------------------------------------------------

The calibration bench at ss_1p08V_85C found trim 27 and a calibrated
cutoff 8.49% low at code 3 and 9.25% low at code 7, where the other four
corners land within 0.23 to 3.15%. The trim bench shows why: even code 31
gives only 1.868 MHz at code 3 there (1.5 times the current for 18% more
cutoff), so no search result can reach the nominal 2 MHz. The oppoint
bench at trim 31 at that corner puts the unit tails (3 by 8 um) 84 to 90 mV
into triode with the input at 0.65 V, so gm grows only as I^0.4 there. The
same exponent shrinks the harmonic correction's 4.2% of current to about
1.7% of gm, against the 2.6% it must give, and Q at code 3 is 0.68, which
puts the -3 dB point at about 0.954 of f0 (the error budget's Q term).

Tried: the DAC's top raised to 1.7 times the current (ibias 13% up at
trim 31 in the trim bench) gave 1.914 MHz, still 4.3% short. The fix lies
in the units, a tail with more headroom at 1.5 times its current, and in Q
at code 3 within 2% of 0.707, which are the next step of the work order
and change the drawn array. trim_reach and cal_cutoff stay on the pending
list with these attempts.

CI time with the calibration
----------------------------

The first clean-clone ``.ci/run`` with the calibration (5ee603f) took
2,786 s, its spec check 2,142 s for about 19,700 CPU seconds of run
folders, against 6,308 CPU seconds before. By bench, in CPU seconds a run
(run folders' spans):

===========  ====  ======  ==========================================
Bench        Runs  Mean    Note
===========  ====  ======  ==========================================
testmode     5     1,027   61 before; see below
calibration  5     807     transient about 650, then the ac analysis
supply       1     820     195 before; the routed controller, 342 cells
startup      5     289     251 before
mismatch     40    125     64 before
function     5     129     101 before
ac           5     123     59 before
comparator   45    13
unit         40    12
cmfb         5     67
hd3          5     55
trim         5     44
===========  ====  ======  ==========================================

The testmode runs took 17 minutes each, against one before. At ff, 85 C
the run printed two time-reversal errors of the co-simulation at the first
falling clock edge, so signoff dropped its figure, and with it the damping
fault's judgement. With the calibration deck's ``trtol=20 chgtol=1e-13``
the testmode run at ff, 85 C took 67 s and read 0.961 with no reversal
(``signoff sim ... testmode --corner ff_1p32V_85C``, after that CI). The
whole-circuit AC decks and mismatch samples grew with the bias block's
replica loop, the calibration cell and the comparator, although the
controller's stand-in took back what the routed controller had added; the
supply bench keeps the routed controller with its clock.

With testmode at about 70 s a run, the spec check would hold about 285 CPU
minutes, still about twice what thirty minutes fit. The calibration bench
alone is 67 CPU minutes, against the 35 of its budget, and its transient
cannot be split. What remains to win back: the mismatch samples' operating
points (now 125 s a sample), the calibration transient's time points at the
comparator's regeneration, and the supply bench's routed controller.

Followers starved after a supply ramp at ss, -40 C
--------------------------------------------------

In the first CI with the calibration the startup bench at ss_1p08V_m40C
never settled: after the supply ramp the output common mode crossed the
input's at about 14 us and crept on to 36 mV (code 0) and 77 mV (code 7)
above it by the end of the 24 us record. A probe of the same deck showed
node 2's common mode settled by 10 us, while vbn_follower sank from 0.244 V
at 10 us to 0.161 V at 24 us. The bias block's untrimmed branch takes its
cascode gate from xcasp, a mirror of its own diode vbu, so the branch
biases itself and drifts towards its state near zero current, taking the
followers' bias with it.

Tried: xcasp mirroring the vbp diode again (unit-load geometry, as before
the trim), so that the loop closes through the trimmed lines. The same
probe then settled the output within 0.5 mV by 12 us with vbn_follower at
0.459 V, and the startup bench read 6.4 to 9.9 us at the other four
corners. But the operating point of the startup run that holds node 2 at
the supply rail at code 0 then failed every stepping method at
ss_1p08V_m40C, and every mismatch sample of the next CI (stopped after 15
samples) fell back to a transient operating point in three of its codes,
which is how sample 12 had read 99% before. The change was taken back. The
branch needs a cascode bias of its own that neither comes from vbu nor
closes a loop through the DAC.

Fixed: the cascode gate has a chain of its own. xcasn, a plain copy of a
reference device, sinks a quarter of ibias from the diode xcasu (eight unit
loads), and xcasp mirrors it into xcasd, so vcasc follows the PTAT input
alone. Four unit loads left xcasp 54 mV over its Vdsat at ss, 1.08 V,
85 C and trim 31 in the oppoint bench, and eight leave it 116 mV while xpnc
keeps 58 mV. With the schematic bias and the extracted array, the startup
bench read 7.0 to 10.2 us at the five corners (9.61 us at ss_1p08V_m40C,
``signoff sim`` a corner at a time), every held-node operating point and
four mismatch samples' operating points came from gmin stepping, the
untrimmed current moved by at most 0.5% (ff, 1.32 V, -40 C) and the cutoffs
at tt and ss, 85 C by at most 0.12%. The chain costs one more quarter of
ibias from the supply.

Operating points that fold at the trim loop
-------------------------------------------

Mismatch sample 12 read a 99.4% ratio error at code 4 in the first CI with
the calibration: its operating point failed every stepping method and fell
back to a transient operating point, which left the untrimmed branch near
zero current and the cutoff at 13 kHz. The singular matrix that ngspice
named at the calibration cell's upper tap comes from true gmin stepping and
shows at its first step on every run, so it did not point at the cause.
A trace of the dynamic gmin steps (``set ngdebug``) did. While the
stepping conductance still outweighs the error amplifier's 0.1 uA, the
trim loop follows its starved state: vdac low, the legs and the replica
off, xpm's current through the 500 kOhm xrd holding vrep at vdd, the pair
starved. Near 2.4e-8 S the start-up wins and that branch ends, so Newton
must jump to the regulated state. Every operating point of the whole
circuit retries there, and in sample 12 at code 4 the step landed on the
fold. With vdac held by an ideal source, a probe only, the same operating
point took 480 Newton iterations instead of 959, so the fold also explains
why the mismatch samples doubled in time with the calibration.

The decks that start their operating point with gmin stepping now divide
gmin by 3 a step rather than ngspice's 10. Fewer steps fail: over the ac
bench's eight codes 3,550 Newton iterations in place of 6,010 at tt and
2,874 in place of 4,044 at ff, 1.32 V, 85 C, with the same cutoffs, and
6,592 in place of 7,812 over mismatch sample 1. Sample 12 then converged at
every code (worst ratio error 2.13%, code 4 0.70%). That is a different
path past the fold, not its removal: in the same deck a 1 GOhm probe on
the calibration cell's sink, its unit tails or the comparator's tail each
slipped past it as well. Variants of the loop tried
on the bias block alone (a pull-up on vdac in place of the start-up, a
follower start-up from vrep, a shorter xrd, a third pair input on vbu)
moved the fold or left the all-off state as a solution at zero gmin.

Tried in the loop: vdac as a diode-connected copy of the replica, fed
half the untrimmed current from vbu and the rest by a PMOS under the
amplifier's output g, with the start-up removed, both halves of the
amplifier mirrored to g, and the dominant pole on g (4 pF to vdd with
41 kOhm). On the bias block alone gmin stepping then followed one smooth
path, 270 to 452 iterations at the five corners against 435 to 1,006, and
mismatch sample 1 of the whole circuit took 4,692 iterations over its
eight codes against 6,480. The bias bench read the same range and steps,
the startup bench 10.4 us at ss_1p08V_m40C and 12 mismatch samples at most
1.96%. But in the clean-clone CI of 0b8f4ad the model bench's run on the
array schematic at ss_1p08V_m40C, code 1, failed every stepping method
with any gmin factor (2, 3, 5 or 10), and its transient operating point
left g at 0.92 V with vrep at 1.01 V and vbp at 0.553 V instead of
0.438 V, a 134% cutoff error. With the former loop the same deck
converged in 770 iterations. The loop was taken back. A loop without the
fold still needs an output stage that gmin stepping can't strand, checked
on every netlist variant the benches use. What was done instead is in
Start-up on vrep and shorter gmin steps, below.

Passband gain with the 8 MHz tone present
-----------------------------------------

The function bench adds its 8 MHz tone at 7 us, after the 200 kHz fit
window. In a trial deck with the 8 MHz tone (the same 100 mVpp
differential) from the start, the 200 kHz passband gain at code 3 read
-0.486 dB at tt and -0.680 dB at ff, 1.32 V, -40 C, against -0.269 and
-0.257 dB with the bench as it is. The locked row judges the passband
alone (function_tt, within 0.5 dB), so nothing fails, but an input that
carries its alias band at full level would take the passband gain outside
that window at ff, -40 C. Whether the filter itself compresses (the input
units' pair sees the whole 8 MHz swing) or the two-tone fit over 5 us
loses accuracy has not been separated yet. The same trial at two or three
8 MHz levels, and with a longer fit window, would tell.

CI time after the operating-point work
--------------------------------------

The clean-clone ``.ci/run`` of c3832b3 took 2,384 s, its spec check
1,888 s for 13,414 CPU seconds of run folders, with every locked row met
and only trim_reach and cal_cutoff open. By bench, in CPU seconds a run:

===========  ====  ======  ==========================================
Bench        Runs  Mean    Note
===========  ====  ======  ==========================================
calibration  5     749     transient to cal_done, then the ac analysis
model        5     305     stopped at once in the run of 5ee603f
startup      5     234     289 before; records of 21 and 10 us
supply       1     245     820 before; 2 us, averaged over the second
mismatch     40    99      125 before; gmin in steps of 3
function     5     94      129 before
ac           5     78      123 before
testmode     5     60      1,027 in the run of 5ee603f
cmfb         5     42      67 before; 20 points a decade
trim         5     32      44 before
hd3          5     23      55 before; 50 ns steps
comparator   45    13
unit         40    12
===========  ====  ======  ==========================================

Dividing gmin by 3 a step rather than 10 did most of it in the AC decks,
and skipping the first Newton attempt, which never converges on the whole
circuit, saved 100 iterations in every transient's operating point. The
calibration transient now stops once cal_done is high, which saved only
3% of its time points, because the quiet 5 us after it had taken few.
Its time points sit at the controller's output edges (see Where the
calibration transient spends its time points, below, which corrects an
earlier reading of 22 points for every clock). Ordering the benches in the configuration
did not help, because signoff dispatches them in the order of its rows,
the locked ones first, so the calibration's runs start 13 minutes into
the check and end it. What is left to win back: the trim loop's fold
(with it removed the whole CI took 2,041 s), and clock edges that cost the
calibration transient no analog step unless an output changes.

Start-up on vrep and shorter gmin steps
---------------------------------------

A gmin-shunt sweep of the bias block alone at ss, 1.08 V, -40 C (an
operating point at each fixed ``gshunt``) showed what the stepping follows
down to 2.4e-8 S: vdac at 0.28 V, vrep at 1.04 V, am within microvolts of
vss, and vbp at 0.58 V, held there by the replica's excess current through
the 500 kOhm xrd. The error amplifier's tail carries 81 nA there, so shunts
of a few 1e-8 S starve it. The start-up sensed vbp, which that state keeps
well below vdd, so it stayed half off (st at 0.5 to 0.76 V) and the state
ended in a near-fold with a nan at ibias on the failed steps.

xst1 now senses vrep, which sits at vbp in operation and rises towards vdd
only when the replica can't sink the untrimmed current, the state the
start-up is for. The operating points are unchanged: vbp within 1 uV, the
ac, trim and model benches' cutoffs within 0.1% at tt, ss, -40 C and ff,
-40 C, and the startup bench's settling times within 0.05 us (its ramps
run the start-up itself). The bias block alone took 197 to 453 Newton
iterations at the five corners in place of 346 to 701. With vdac held by an ideal source, as
a probe, it takes 104 to 148, so a transition is still there: the amplifier
wakes up from under the shunts near 2e-8 S. Ten times the amplifier's tail
current brought the bias block to 124 to 229 iterations but raises the
loop's gain tenfold against the 2 pF on vdac, so it was not taken.

Every deck that starts with gmin stepping (and now the unit and model array
decks) also gives up on a step after 12 Newton iterations (``itl2``) rather
than ngspice's 50, so a step that won't converge is retried smaller sooner.
Over mismatch samples 1 to 8 the eight codes' operating points took:

=========================  ===============  =========================
Deck                       Iterations       User time of a sample
=========================  ===============  =========================
before                     6,480 to 7,036   134 to 151 s
itl2 = 12                  4,049 to 4,729   87 to 103 s
start-up on vrep           4,501 to 5,091   95 to 114 s
both                       3,143 to 3,948   71 to 86 s
=========================  ===============  =========================

with every ratio error the same to three or four digits. Limits of 8, 10,
15, 25, 35 and 100 were also tried on one operating point of the former
circuit: 12 and 15 took the fewest (439 against 878 at 50) and 8 the most
(1,404); with the start-up on vrep, 20 took 5% more than 12 over the eight
samples. With itl2 alone the model bench's array deck at ss, 1.08 V,
-40 C took 20,952 iterations in place of 32,263, and with both changes
the ac deck at tt took 2,086 in place of 3,942 (52 s against 97 s, run
side by side).

Where the calibration transient spends its time points
------------------------------------------------------

The clean-clone CI of 362408e's calibration transient at tt took 10,534
time points (1,721 rejected) and 42,922 Newton iterations. By clock period:
6 or 7 points where nothing switches (the 20 ns step limit), about 27 where
the stimulus toggles (the kit buffer's and the transmission gates' edges
resolved at 0.03 to 0.1 ns), and 72 to 77 at a strobe (the comparator's
regeneration and its reset, which kicks node 2 by about 7 mV after the
decision). Trials over the first 10 us at tt, against the deck as it was:

================================  =============  ==================
Change                            Iterations     Node 2 at strobes
================================  =============  ==================
as it was (trtol=20 in .option)   8,196
trtol 7, 40 or 50; itl4 20 or 30  8,196          the same
bridge edges of 0.5 or 1 ns       8,529 at most
step limit 40 ns                  7,801          1.0 mV apart
step limit 62 ns                  6,932          1.1 mV apart
trapezoidal integration           7,182          0.8 mV apart
chgtol 3e-13                      6,403          stopped at 7.78 us
================================  =============  ==================

That trtol changed nothing has a cause in ngspice: a deck with XSPICE
devices (here the co-simulated controller, its clock and its bridges) runs
with trtol set to 1, and the log says "Reducing trtol to 1 for xspice 'A'
devices", unless ``set xtrtol`` gives another value. The calibration and
testmode decks' ``trtol=20`` had therefore never applied. Over the same
10 us, on the circuit with the start-up on vrep (7,723 iterations and 15
time reversals as it was):

==========  ==========  =========  =================
xtrtol      Iterations  Reversals  Node 2 at strobes
==========  ==========  =========  =================
1 (as was)  7,723       15
7           5,420       0          within 0.12 mV
20          4,436       0          within 0.27 mV
==========  ==========  =========  =================

On the first 10 us alone xtrtol=7 looked safe, but the whole calibration
bench at the five corners (``signoff sim ... calibration testmode``) did
not hold: at ff, 85 C the search ended at trim 7, at ff, -40 C at 9 and
at ss, -40 C at 22, against 11, 5 and 21 with trtol 1 (clean-clone CI of
cdba86c), for calibrated errors of 6.5%, 10.1% and 1.6% against 3.3%, 2.4%
and 0.4%, and at tt and ss, 85 C a trim bit sat at half the supply when
the run ended, which the bench's script rejects. The testmode
gains were unchanged. So the decks keep ngspice's trtol of 1 for XSPICE
decks; a looser truncation check costs the co-simulation its accuracy at
the edges where the decisions are made. The charge tolerance stays at
1e-13 C: at 3e-13 the full run stopped with "timestep too small" at
7.78 us, and 1e-12 had changed a decision. The step limit and the
integration method stay, since they move node 2 by more than what the
search resolves near its end. The transient's cost is in its edges, and
the 10 us trials above are not enough to judge a change of tolerance.

CI time with the start-up on vrep
---------------------------------

Clean-clone ``.ci/run`` runs, each green with only trim_reach and
cal_cutoff open and all five planted faults caught:

* cdba86c (start-up on vrep, itl2=12, the calibration's rows before
  trim_reach): 2,320 s, of which 288 s to build and test, 1,732 s for the
  spec check and 300 s for the faults.
* 2ceb507 (and the startup runs at 50 ns, the model's array deck at one
  operating point a code for its three AC points, the flow on eight threads
  and the tests on eight workers): 2,065 s, of which 170 s to build and
  test, 1,673 s for the spec check and 221 s for the faults. Every figure
  of the results table is the same as in the run of c3832b3 but the
  startup row's, 10.147 us against 10.15 us.
* bffc2b2 (comments and documents only since 2ceb507), an hour later:
  2,356 s, of which 223 s to build and test, 1,836 s for the spec check
  and 298 s for the faults, with the same table line for line. Its
  calibration transients took 814 to 959 s against 793 to 904 s, for the
  same iterations, and the calibration's runs started 12.2 minutes into
  the check.

Mean CPU seconds a run, from the run folders, against the run of 362408e
the day before:

===========  ====  =======  =======  ===========================================
Bench        Runs  362408e  2ceb507  Note
===========  ====  =======  =======  ===========================================
calibration  5     725      899      42,922 and 42,847 iterations, tt
mismatch     40    103      68       start-up on vrep, itl2=12
model        5     280      145      and one operating point for three AC points
startup      5     187      110      and a 50 ns step limit
function     5     90       94
testmode     5     59       74       unchanged deck
ac           5     74       48
supply       1     210      243      unchanged deck
comparator   45    11       17       unchanged deck
unit         40    9.5      8.6
hd3          5     21       26       unchanged deck
===========  ====  =======  =======  ===========================================

The machine was slower on the second day: the benches whose decks did not
change took 1.15 to 1.5 times as long, and the calibration transient
needed about the same iterations at tt (42,847 against 42,922) in 840 s
against 621 s. The spec check's
end is set by the calibration: its five runs start once the locked rows'
benches have all started, 10.8 minutes into the check in the run of
2ceb507 against 13.4 in that of cdba86c, and then take 15 minutes at that
speed. So the CI is still over the 30-minute aim on this machine, and the
calibration transient itself is what is left: its time points are in its
stimulus and strobe edges, and the tolerance trials above found no cheaper
setting that kept its decisions.

Also tried, and not taken:

* A 200 or 400 ns step limit in the testmode deck (the limit is 100 ns by
  ngspice's default): 24 to 46 s a run, eight at a time, against 74 s in
  the CI run of 2ceb507, but the
  post script rejected the 200 ns run at tt at once ("step 1: input units
  [0] ... are on"), so the enables as saved no longer showed the sequence.
* Nodesets for the mismatch samples' operating points. From sample 1's
  solution at code 0, sample 2 and sample 5 converged at code 0 in 7 Newton
  iterations with plain Newton, against about 450 in gmin stepping, and to
  the same node voltages within 1e-9 V. But a nodeset holds for one circuit
  load and the deck switches the codes with ``alter``: code 0's nodesets
  at code 1 ended in a singular matrix and gmin stepping (562 iterations),
  and nodesets on the bias nodes alone or on all but the arrays' nodes did
  not help either. A deck that loads the circuit once for each code, with
  that code's nodesets from a committed generator, is the lead; it is not
  built, and each load costs about 4.5 s of parsing.
* In one trial, three of ten testmode runs started at the same moment hung
  at their start with "mismatched XSPICE/co-simulator input counts: 7/0",
  the Icarus side never starting; started again one by one they ran. No CI
  run has shown it; signoff's three-minute limit on the testmode bench
  would fail such a run rather than wait.


Common-mode loops read by a voltage injection alone
---------------------------------------------------
The cmfb bench opened each common-mode loop between the cmfb output and the
loads it drives with a series voltage source, and read the loop gain as
-v(cmfb)/v(load). That holds only where the driving side's impedance is far
below the driven side's. Here the driving side is the slices' PMOS diode,
4.95 uS with 77 fF of its own at code 0 on node 1 (ff, 1.32 V, -40 C), and
the driven side is the vcm gates and pass gates of three units plus the
off units' pass gates, 370 fF. The two are equal near 2 MHz, under the
loop's 3 MHz crossover, so the pole they make was driven from an ideal
source in the bench and dropped out. That loop read 72.5 deg where it had
29.2 deg (the bench's worst reading was 69.3 deg), and node 1 missed the
locked 55 deg at every corner, node 2 at code 7 at tt and both ff corners
(45.3 deg at ff, -40 C).

The bench now measures each loop by Middlebrook's double injection at the
same cut: a voltage run gives Tv, a current run with a shunt source gives Ti
from the current into the cmfb side, and T = (Tv Ti - 1)/(Tv + Ti + 2). It
also prints \|Zcmfb/Zload\| at the crossover (load_ratio), the error a
voltage injection alone would make. A test runs the bench's control block
on a linear stand-in of each loop with a known margin, where a voltage
injection alone reads 30 deg too high.

The fix is at the cmfb output. A slice of node 1 had one unit-load diode
for the six unit-load gates it mirrors to, so the pole sat near a seventh
of the load device's fT, plus the fixed parasitics at code 0. A slice is now ratio
unit-load diodes (with ratio sinks), three on node 1 and two on node 2: the
slice conductance rises by the ratio, the driven capacitance by much less,
and the loop's gain, which goes as the sense current over the slice
current, falls by the ratio. On node 1 at code 0, ff, -40 C the driving
side is now 13.2 uS with 170 fF (the off slices' diodes add about 6 fF
each), and the crossover falls from 3.0 to 1.9 MHz. Trials on the double
injection at ff_1p32V_m40C (node 1 and 2 at code 0, then at code 7), with
sense as in the biquad unless given:

===========================================  ==========================
Slices (node 1, node 2), node 2's sense      Phase margin (deg)
===========================================  ==========================
1, 1, sense 6 (before)                       29.2, 62.5, 34.6, 45.3
2, 2, sense 3                                48.6, 76.1, 60.5, 78.6
3, 1, sense 3                                61.5, 65.1, 75.2, 61.1
3, 2, sense 3                                61.6, 76.1, 75.3, 78.6
4, 2, sense 3                                69.6, 76.1, 82.9, 78.7
3, 2, sense 6, reference 7.6 um (taken)      62.1, 70.9, 75.4, 68.0
===========================================  ==========================

Lowering the loop gain by the ratio also lowers its DC gain, and the
common-mode error of each node at code 7 grows with it. The slice sinks
sit with their drains on the cmfb output, 0.17 V above their reference
diode at tt and 0.35 V at ff, 1.32 V, 85 C, and carried 5.5% and 12% more
than the unit loads' share, which the loop had to take out. The
reference diode is now 7.6 um long against the sinks' 8 um, which centres
that excess at tt. Node 1's common-mode error at code 7 (operating points
of the cmfb deck, mV):

============================  =====  ==========  ==========  ==========  ==========
Slices on node 1 and 2        tt     ss, -40 C   ff, 85 C    ss, 85 C    ff, -40 C
============================  =====  ==========  ==========  ==========  ==========
1, 1 (before)                 10.8   6.4         25.4        4.3         14.6
3, 1                          27.1   20.7        61.8        19.4        28.9
3, 2, reference 7.6 um        12.4   11.3        42.0        2.8         18.0
============================  =====  ==========  ==========  ==========  ==========

The oppoint bench (codes 0 and 7, input common mode at 0.65 and 0.75 V
and +-100 mV differential) reads node 1 within 20.6 mV of vref at ss,
1.08 V, -40 C against 9.7 mV before, and within -13.6 to +23.4 mV at ss,
1.08 V, 85 C against -2.5 to +12.3 mV. The cmfb devices' worst saturation
margin is 61.8 mV at -40 C against 59.4 mV, and at 85 C node 2's vref-side
sense devices stay in triode as before (by 34.4 mV against 37.0).
Node 2 keeps its sense of 6, so its error stays within 1 mV of what it was
(11.8 mV at ff, 1.32 V, 85 C against 11.2). Halving node 2's sense instead
saves 30 uA but put its error at 19 mV there, too close to the start-up
row's 20 mV on the output common mode. The slices add 11 uA at code 7
(supply bench at tt, 473.5 against 462.2 uA). In the clean-clone CI of
cebe21c every locked row was met. Besides the supply, the start-up moved
from 10.15 to 10.23 us (ss, 1.08 V, 85 C) and the model's agreement from
2.04 to 2.00% (1.93 to 1.89% against the schematic), and every other
locked figure stayed within 0.5% of the run of 2ceb507. Two pending
figures move at ss, 1.08 V, 85 C. At the largest trim code node 1 sits
10.4 mV above vref against 3.4 mV, its loads lose that much of their
little headroom, and the trim bench's code-3 cutoff at trim 31 falls from
1.8685 to 1.8488 MHz
(trim_reach -7.56% against -6.58%). The search still ends at trim 27, and
the calibrated cutoff's worst code reads 10.09% against 9.25%
(cal_cutoff).

Co-simulated controller lost in a clone path with capitals
----------------------------------------------------------
A clean-clone CI under a mktemp folder (/tmp/tmp.dthVBtuAbc) failed cal_time
and cal_cutoff at every corner: each calibration transient ran to the bench's
20-minute limit. Its log read "/tmp/tmp.dthvbtuabc/torgm/build/
torgm_ctrl_cosim.vvp: Unable to open input file" and "mismatched
XSPICE/co-simulator input counts: 7/0". ngspice lowercases the d_cosim
model's sim_args, and the calibration bench wrote the project's absolute
root into it, so the controller never started and the analog circuit ran on
with no clock edges to end the search. Earlier clean clones sat under
lowercase paths. The testmode deck was not hit, because signoff copies the
compiled netlist into its run folder under a relative name. The calibration
bench now does the same: it copies build/torgm_ctrl_cosim.vvp into its
transient's folder as controller.vvp and names it ./controller.vvp.
