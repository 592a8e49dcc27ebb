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
Icarus through ngspice's d_cosim, compiled by ``make logic`` from the Yosys
netlist with the kit's cell models. The 8 MHz clock is a digital source
inside the co-simulated controller, so the analog circuit sees only the
enable changes and the tester's input steps. The enables leave through
dac_bridges into kit buffers as transistors, and the deck's top is
circuit/torgm.spice with only the controller's card changed. Every other
whole-circuit deck keeps the controller as transistors. The deck now takes
ngspice's default reltol and a 100 ns maximum step; reltol 1e-4 read the
same gains within 3e-5 at tt.

The schematic runs (``signoff sim signoff/torgm.toml testmode --corner C``)
give these pair gains, each the worst and best of the eight pairs, and the
sequence check passes at every corner.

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
core, with ngspice's kit loading in it. The bench's limit is 2 minutes.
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
the larger one and Q rises. C1 and C2 are still those sized from the
schematic, before this extraction. The same bench with the drawn array reads
Q up to 0.788 at ff_1p32V_m40C (limit 0.813) and a code-0 cutoff of
0.396 MHz at ss_1p08V_85C (limit 0.375 MHz).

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
drains near 0.5 V. The node common-mode errors stay within 11 mV at every
point, so the loop still regulates at DC. Neither is mended yet.

No cascode gate can fix the first. At 0.37 V, vbp is below the 0.42 V of
Vdsat that xpn and xpnc need together there (0.25 and 0.16 V), so a lower
gate only moves the triode region down to xpn. A leg with lower Vdsat (wider
devices) or without the cascode is the likely fix. For the sense devices,
wider diodes xdx and xdy would raise their drains. Either change wants the
oppoint and cmfb benches at all five corners afterwards.

Crossings outside CI
--------------------
The locked corners pair slow transistors with high passives and fast with
low. Before the corners are closed, each block's shortest bench runs once
at three crossings that the specification's ranges allow. They are defined
in ``review/crossings.toml``, which includes the locked limits, so
``signoff sim`` judges the locked rows there too, and CI does not run it.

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

The figures below are from the schematic, made by ``make crossings``, which
runs ``signoff sim review/crossings.toml unit cmfb follower ac startup
--corner ff_1p08V_85C,ss_1p20V_85C_bcs,ff_1p32V_m40C_wcs -j 2 --out
build/signoff/crossings``. The cutoff ratio error is code k's cutoff over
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
     - 15.30, 14.50
     - 13.95, 13.81
     - 16.11, 16.11
     -
   * - unit
     - unit_gm_rel
     - 1.055
     - 1.011
     - 1.000
     -
   * - unit
     - unit_phase_4mhz_deg_c7
     - -1.57
     - -1.54
     - -1.33
     -
   * - unit
     - cin_ff_c0, go_us_c0
     - 438.1, 0.698
     - 409.9, 0.450
     - 410.7, 0.422
     -
   * - cmfb
     - pm_deg, node 1 and 2 at code 0, then at code 7
     - 71.6, 75.4, 90.1, 68.7
     - 71.6, 75.4, 86.2, 67.9
     - 70.2, 70.2, 80.7, 62.3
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
     - 0.516, 4.029
     - 0.492, 3.990
     - 0.480, 3.881
     - cutoff_c0 to c7, met
   * - ac
     - cutoff against its nominal, over codes
     - +0.2 to +3.3%
     - -1.8 to -0.2%
     - -4.1 to -3.0%
     -
   * - ac
     - q, over codes
     - 0.710 to 0.748
     - 0.732 to 0.763
     - 0.733 to 0.754
     - q, met
   * - ac
     - cutoff ratio error, worst code
     - +2.54% (code 0)
     - -1.51% (code 1)
     - -1.15% (code 0)
     -
   * - startup
     - settle_us: supply ramp at codes 0 and 7, then nodes from vss and
       vdd at code 0, then at code 7
     - 8.68, 8.37, 1.73, 2.71, 0.63, 0.68
     - 8.78, 7.34, 1.67, 3.71, 0.62, 0.80
     - 7.70, 7.31, 1.07, 8.15, 0.68, 1.32
     - startup, met

Every block works at the three crossings and every locked row that these
benches hold is met. Two figures are worth a look. At ff_1p08V_85C the unit
bench reads unit 0's gm at code 0 5.5% above its share at code 7, the
same as V5 at ff_1p32V_85C, so that effect follows process and temperature
and not the supply. The ac bench shows it as a +2.5% code-0 ratio error
there. The kit's rppd and rhigh models warn that the followers' nulling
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
