torgm datasheet
===============

torgm is a programmable continuous-time anti-aliasing filter for the ADC
input of a low-power microcontroller, on IHP SG13G2 with 1.2 V sg13_lv
devices. It is a fully differential second-order Gm-C lowpass with Q =
0.707, whose cutoff is (code+1) x 0.5 MHz for a 3-bit code, from 0.5 to
4 MHz. Each of its four cells (input, damping and two gyrators) is eight
unit transconductors, and a code enables code+1 units in every cell through
their bias gates, so that Gm/C follows the code while Q stays put and no
switch sits in the signal path. Two Miller followers drive the 5 pF
sampling loads. A test mode lets a production tester read the DC gain of
every input and second-gyrator unit pair in turn, and a start-up
calibration against the clock trims the units' bias current.

::

                     +------------------------------ biquad ------------------------------+
                     |                                                                     |
     inp, inn ------>+--> [in] --> node 1 (C1 + lead) --> [g1] --> node 2 (C2 + lead) --+--+--> [follower] x2 --> outp, outn
     (0.7 V CM,      |            ^  |      ^                                           |  |     (5 pF each)
      1 kOhm)        |   [cal] ---+  +-[q]--+  damping                                  |  |
                     |     ^   +----------------------------- [g2] <--------------------+  |
                     |     |   [cmfb 1] on node 1, [cmfb 2] on node 2, vref from inp, inn   |
                     +-----|---------------------------------------------------------------+
                           | stim_p, stim_n                             node 2 --> [comparator] --> decision
     ibias (10 uA PTAT) --> [bias, 5-bit trim DAC] --> vbn, vbp, vbn_cmfb (trimmed), vbn_follower (untrimmed)
     clk, test_en, cal_en, code[2:0], decision --> [torgm_ctrl] --> input_enable (in), pair_enable (g2),
         loop_enable (q, g1), cal_enable and stim_p, stim_n (cal), strobe (comparator), trim[4:0] (bias), cal_done

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - Differential signal at 0.7 V common mode. The filter's input common
       mode follows the source's through two 250 kOhm resistors.
   * - outp, outn
     - output
     - Follower outputs, each for a 5 pF sampling load.
   * - ibias
     - input
     - 10 uA PTAT bias current at 27 C, sunk by the IP's reference diode.
   * - clk
     - input
     - 8 MHz clock. It runs the test-mode sequencer and the calibration,
       and is not used in normal mode.
   * - code0, code1, code2
     - input
     - Cutoff code, (code+1) x 0.5 MHz. Static in normal mode.
   * - test_en
     - input
     - Test mode when high. Asynchronous, and it clears the test-mode
       sequencer while low. It has priority over cal_en.
   * - cal_en
     - input
     - Start-up calibration when high. Asynchronous; while low the search
       is cleared and the trim returns to its reset code.
   * - cal_done
     - output
     - High from the end of the search until cal_en falls.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Input common mode
     - 0.7 V
     - from a 1 kOhm source a side
   * - Input amplitude
     - 200 mVpp differential
     - HD3 rated there, see the sweep below
   * - Load
     - 5 pF a side
     -
   * - Bias current
     - 10 uA at 27 C, PTAT
     - 7.77 uA at -40 C, 11.93 uA at 85 C
   * - Clock
     - 8 MHz
     - test mode and calibration
   * - Supply current
     - 474 uA at code 7, tt
     - sign-off run, extracted array

Power-up. test_en and cal_en must be held low for at least two clock
cycles, with the clock running, after the supply is up. While test_en is
low its synchroniser and the sequencer are cleared, and while cal_en is low
the search is cleared and the trim and cal_done are reset; a controller
powered up with test_en high starts its sequence at an unknown unit. In normal mode the
enables are a decode of the code pins alone and need no clock. The filter's
own start-up, from the supply ramp to the output common mode within 20 mV
of the input's, takes at most 20 us at every corner (startup bench).

Normal operation
----------------

Every enable word is the thermometer code of code+1 units, so every cell
has code+1 units on and the cutoff scales with the code. With cal_en low
the cutoff is not trimmed. Over the five sign-off corners it spans -20% (ss, 1.08 V, 85 C)
to +17% (ff, 1.32 V, -40 C) of its nominal value, inside the 25% window,
and its ratio from code to code stays within the 5% row over 40 mismatch
samples at ss, 1.08 V, -40 C. Q is \|H(f90)\|/\|H(0)\| at node 2, the
followers' input, with f90 the frequency of -90 deg phase (ac bench),
because the followers' pole adds phase at the output, where a
second-order fit of outp - outn reads a higher Q although the output shows
no peaking.

Calibration
-----------

Raise cal_en with the clock running, after test_en and cal_en have been
low for two clock cycles. The controller takes cal_en through its own
two-flop synchroniser and then sets code 3 in the damping and gyrator
cells, turns the input cell off and switches on the calibration cell on
node 1. Its four units take a square at clk/4 of about +-20 mV a side
around vref, and the comparator on node 2 samples the sign of node 2 one
clock after each leading stimulus edge, where a second-order lowpass at its
cutoff crosses zero. A successive-approximation search sets the 5-bit trim
of the units' bias current, twice, the second time with the stimulus and
the decision inverted so that the comparator's offset cancels, and the
trim is the rounded mean of the two. While the search runs every current
is 1.042 times lower, which moves the lock from the quarter-point crossing
(0.974 of the stimulus frequency for Q = 0.707) to the cutoff. cal_done
rises 355 clocks after cal_en (44.35 us at 8 MHz, calibration bench at five
corners), and the code's own enables return with the trim held. The input
is ignored during the search. The calibrated cutoff is (code+1) x
f_clk/16 at the supply and temperature where the calibration ran. The trim
is then held, so the cutoff moves with supply and temperature as the
untrimmed one does (after a calibration at tt, 1.20 V, 27 C, the model
sweep puts it 6.5 to 8% lower at 1.08 V, 85 C), and the calibration must run
again after either changes. With cal_en low the trim is at its
reset code 12, within 1.8% of the untrimmed current (bias bench, five
corners), and the filter keeps the untrimmed cutoff of the results below.
test_en has priority, and test mode runs with the trim held.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10

   * - Calibration bench, extracted array
     - tt
     - ss, -40 C
     - ff, 85 C
     - ss, 85 C
     - ff, -40 C
   * - Trim found
     - 15
     - 21
     - 11
     - 27
     - 5
   * - Worst cutoff error over the codes
     - 1.45%
     - 0.39%
     - 3.30% (code 0)
     - 10.09% (code 7)
     - 2.38%
   * - Node 2 at 2 MHz
     - 34.4 mV
     - 31.8 mV
     - 33.4 mV
     - 51.7 mV
     - 18.1 mV

At ss, 1.08 V, 85 C the calibrated cutoff stays 6.8 to 10.1% low, outside
the 5% row, because even the largest trim code leaves the code-3 cutoff at
1.849 MHz there: the unit tails run out of headroom at 1.5 times their
current, and Q at code 3 is 0.68. Both rows (cal_cutoff, trim_reach) are on
the pending list.

Test mode
---------

Raising test_en starts the sequencer after a two-flop synchroniser. Unit k
of the input and second-gyrator cells is then on, with unit 0 of the
damping and first-gyrator cells, for 64 clocks (8 us at 8 MHz), k running
from 0 to 7 and wrapping. The tester applies +50 mV differential in the
first half of each step and -50 mV in the second, and reads the output at
the end of each half. The difference over 100 mV is the pair's DC gain
Gm_in/Gm_g2, free of offset. Every pair must read within 10% of 1. The
controller and its benches are described in doc/logic.rst.

Results
-------

The table holds the figures of the full sign-off run of the clean-clone
``.ci/run`` of cebe21c, with the start-up calibration, over the
five corners of the locked limits (tt at 1.20 V and 27 C; ss at 1.08 V with
wcs passives at -40 C and 85 C; ff at 1.32 V with bcs passives at 85 C and
-40 C). "Extracted array" means that the four gm_array instances are the
drawn array, extracted with capacitance by signoff, while the other blocks
are their schematics. The decks that hold the clock pin low run the
controller's normal-mode stand-in on kit cells; the supply bench runs the
transistors of its routed netlist with the 8 MHz clock, and the testmode
and calibration benches clock its gate-level netlist co-simulated in
Icarus. "Schematic" means schematics throughout, and "model" marks figures
of the Python model.

.. list-table::
   :header-rows: 1
   :widths: 26 12 20 12 18 12

   * - Row
     - Limit
     - Worst figure
     - Corner of the worst
     - Netlist
     - Status
   * - Passband gain, code 3, 200 kHz (function_tt)
     - -0.5 to 0.5 dB
     - -0.27 dB
     - tt
     - extracted array
     - met
   * - Rejection of 8 MHz against 200 kHz, code 3 (function)
     - at least 18 dB
     - 22.8 dB
     - ff, -40 C
     - extracted array
     - met
   * - Cutoff, code 0, untrimmed
     - 0.375 to 0.625 MHz
     - 0.399 MHz (0.569 at ff, -40 C)
     - ss, 85 C
     - extracted array
     - met, outside the 12% stretch at ss, 85 C and ff, -40 C
   * - Cutoff, code 7, untrimmed
     - 3.0 to 5.0 MHz
     - 3.171 MHz (4.630 at ff, -40 C)
     - ss, 85 C
     - extracted array
     - met, outside the 12% stretch at ss, 85 C and ff, -40 C
   * - Q at node 2, \|H(f90)\|/\|H(0)\|, every code
     - 0.601 to 0.813
     - 0.672 (greatest 0.731)
     - ss, 85 C
     - extracted array
     - met
   * - Cutoff ratio error, codes 0 to 6, 40 samples
     - at most 5%
     - 2.51% (sample 14)
     - ss, -40 C
     - extracted array
     - met
   * - Samples with offset within 15 mV
     - at least 95%
     - 100%
     - ss, -40 C
     - extracted array
     - met
   * - HD3, 200 mVpp, 100 kHz, code 7
     - at most -30 dBc
     - -45.2 dBc
     - ss, -40 C
     - extracted array
     - met, and within the -36 dBc stretch
   * - Follower phase margin
     - at least 55 deg
     - 60.4 deg
     - ff, -40 C
     - schematic
     - met
   * - Follower bandwidth
     - at least 12 MHz
     - 33.4 MHz
     - ss, 85 C
     - schematic
     - met
   * - Output noise, code 7, to 4 MHz (.noise estimate)
     - at most 300 uV
     - 107 uV
     - tt
     - extracted array
     - met
   * - Supply current, code 7
     - at most 500 uA
     - 474 uA
     - tt
     - extracted array
     - met
   * - Test-mode pair gain, controller co-simulated
     - 0.9 to 1.1
     - 0.958 (greatest 0.971)
     - ss, 85 C
     - extracted array
     - met
   * - Common-mode loop phase margin, codes 0 and 7, by double injection
     - at least 55 deg
     - 62.1 deg (node 1, code 0)
     - ff, -40 C
     - extracted array
     - met
   * - Start-up to output common mode within 20 mV
     - at most 20 us
     - 10.2 us
     - ss, 85 C
     - extracted array
     - met
   * - Model cutoff against the transistors, every code (model_cutoff)
     - at most 5%
     - 2.00%
     - ff, 85 C
     - model against extracted array
     - met
   * - Model cutoff against the schematic, every code
     - at most 5%
     - 1.89%
     - ff, 85 C
     - model against schematic
     - met
   * - Controller bench mismatches (logic_bench)
     - 0
     - 0
     - one run
     - RTL in Icarus and Verilator, routed netlist in Icarus
     - met
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - one run
     - RTL and routed netlist in Icarus
     - met
   * - Controller route and DRC violations after the stock flow
     - 0
     - 0
     - one run
     - routed layout
     - met
   * - Controller worst slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.308 ns slow, 0.100 ns fast
     - one run
     - routed layout, extracted by OpenRCX
     - met
   * - Array transconductance ratio, gm_array alone (gm_ratio)
     - at most 5%
     - 0.021%
     - ss, -40 C
     - extracted array
     - met

The project's own rows, in the same run:

.. list-table::
   :header-rows: 1
   :widths: 26 12 20 12 18 12

   * - Row
     - Limit
     - Worst figure
     - Corner of the worst
     - Netlist
     - Status
   * - Calibrated cutoff, every code, against (code+1) x f_clk/16 (cal_cutoff)
     - at most 5%
     - 10.09% (code 7); 0.39 to 3.30% at the other corners
     - ss, 85 C
     - extracted array, controller co-simulated
     - pending
   * - Calibration time, cal_en to cal_done (cal_time)
     - at most 60 us
     - 44.35 us
     - every corner
     - extracted array, controller co-simulated
     - met
   * - Trim reach beyond 2 MHz at code 3 (trim_reach)
     - at least 5%
     - -7.56%; 8.9 to 22.0% at the other corners
     - ss, 85 C
     - extracted array
     - pending
   * - Comparator decision at +-1 mV within one strobe (comparator_sign)
     - 1
     - 1
     - every corner
     - schematic
     - met
   * - Comparator offset sigma, 40 samples (comparator_offset)
     - at most 1 mV
     - 0.606 mV
     - ss, -40 C
     - schematic
     - met
   * - Common-mode loop phase margin against the budget (cmfb_pm_budget)
     - at least 60 deg
     - 62.1 deg
     - ff, -40 C
     - extracted array
     - met

The stretch row unit_gm_spread reads 0.613% against its 0.6% budget, and
the 12% stretch rows of the cutoff are missed at ss, 85 C and ff, -40 C;
stretch rows gate nothing. All five planted faults were caught in that run
(unit tail at half width by cutoff_c7, dummy-pair gate on the wrong input
by the array's LVS, damping cell uncrossed by testmode, thermometer decode
one unit short by logic_bench, comparator inputs crossed by
comparator_sign). The flow bench
also counts 14 violations of the KLayout density rules for the whole chip
and for 800 um windows, which a block of this size can't meet alone. They are
printed as flow.drc_density_violations with no limit and are left to the
chip's fill.

Model
-----

The model (``model/``) is the biquad's two nodal equations, with n units of
gu behind one parasitic pole in every cell, each node's capacitance and
lead, and the followers' measured response after node 2. Its parameters
come from block runs that the model bench makes at each corner. Over 27
points of process (tt, ss with wcs passives, ff with bcs), supply (1.08,
1.20, 1.32 V) and temperature (-40, 27, 85 C), on the extracted array, the
model's cutoff spans -19.7% to +17.6% of nominal and its Q 0.679 to 0.742.
The table was made by ``make model_sweep``::

    signoff sim review/model_sweep.toml model_sweep --corner <27 points> -j 2 --out build/signoff/model_sweep

.. include:: model_sweep_table.rst

Curves
------

Each plot is made by a Make target from the run it names, and the runs are
recorded in doc/sweeps.rst with their commands and tables.

.. image:: sweeps/ac.png

Response at every code at the five corners, extracted array
(``make ac_sweep ac_plot``).

.. image:: sweeps/noise.png

Output noise density at code 7 and tt, from .noise, extracted array
(``make noise_sweep noise_plot``). Integrated from 100 Hz to 4 MHz it is
107 uV.

.. image:: sweeps/hd3.png

HD3 against input amplitude at code 7, 100 kHz and tt, extracted array
(``make hd3_sweep hd3_plot``): -52.0 dBc at 200 mVpp and -34.8 dBc at
400 mVpp.

.. image:: sweeps/testmode.png

Test-mode pair gains over 40 mismatch samples at ss, 1.08 V, -40 C,
extracted array (``make testmode_sweep testmode_plot``): 0.933 to 0.994,
all within 10% of 1.

Crossings
---------

Each block's shortest bench was run once, outside CI, at three corners
between the locked ones (``make crossings``): ff at 1.08 V and 85 C, ss at
1.20 V and 85 C with bcs passives, and ff at 1.32 V and -40 C with wcs
passives. Every block worked and every row those benches hold was met.
The figures are in doc/design_notes.rst.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - gm_array, one cell (148 x 26.6 um)
     - 3953 um2
     - drawn, DRC clean and LVS matched
   * - four cells
     - 15812 um2
     - from the drawn array
   * - C1 and C2, two of each (cap_cmim)
     - 11282 um2
     - device area of the schematic
   * - follower Miller capacitors, two
     - 841 um2
     - device area of the schematic
   * - torgm_ctrl
     - 9120 um2 (95.5 x 95.5 um, 1261 um2 of cells)
     - placed and routed by the stock OpenROAD flow (doc/flow.rst)

Bias, cmfb, followers and the top level are not drawn, so the IP's area is
not given. The parts above come to about 0.037 mm2.
