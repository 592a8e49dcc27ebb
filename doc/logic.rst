Controller
==========

The controller (``rtl/torgm_ctrl.sv``) decides which unit transconductors of
the biquad are on and runs the start-up calibration of the cutoff. In
normal mode it decodes the 3-bit code into a thermometer word of code+1
units, without the clock, and drives the same word on all three enable
outputs. In test mode it steps the tester through the input units one at a
time, each against unit 0 of the loop cells. While cal_en is high it runs
one calibration: it sets the filter to code 3 with the calibration cell on
node 1, drives the cell's stimulus, strobes the comparator on node 2 and
searches the bias trim.

=================  =========  ====================================================
Port               Direction  Use
=================  =========  ====================================================
clk                in         8 MHz clock, for test mode and the calibration
test_en            in         test mode request, asynchronous
cal_en             in         calibration request, asynchronous
code[2:0]          in         cutoff code, (code+1) x 0.5 MHz
decision           in         comparator's SR-latch output, 1 when node 2 is
                              positive at the strobe
input_enable[7:0]  out        units of the in cell
pair_enable[7:0]   out        units of the g2 cell
loop_enable[7:0]   out        units of the q and g1 cells
cal_enable         out        calibration cell and its stimulus string on
stim_p, stim_n     out        stimulus taps of the calibration cell
strobe             out        comparator clock
trim[4:0]          out        bias trim, 12 (01100) untrimmed
cal_done           out        high from the end of the calibration until cal_en
                              falls
=================  =========  ====================================================

Normal mode
-----------
While test_en is low and no calibration runs, units 0 to code are on in
every cell. Code 3, for example, gives ``input_enable = pair_enable =
loop_enable = 8'b0000_1111``. A change of code reaches the outputs at once,
since the decode is combinational. trim holds the trim register: 12 after
power-up or whenever cal_en is low, the calibrated value once cal_done is
high.

Test mode
---------
test_en passes a two-flop synchroniser, so test mode starts at the second
rising clock edge with test_en high. From then on ``input_enable`` and
``pair_enable`` are one-hot on unit k and ``loop_enable`` is
``8'b0000_0001``. k starts at 0 and advances every 64 clock cycles (8 us at
8 MHz), and it wraps from 7 to 0. The code has no effect in test mode.
cal_enable, stim_p, stim_n and strobe stay low, and trim and cal_done hold.

Dropping test_en clears the synchroniser asynchronously, so the outputs
return to the thermometer word at once and the next entry starts again at
unit 0. A high pulse that covers fewer than two rising edges never reaches
test mode. test_en has priority over cal_en.

Calibration
-----------
cal_en passes its own two-flop synchroniser, and the search begins at the
third rising edge with cal_en high. From that edge until cal_done rises the
outputs are in the calibration state: ``input_enable = 0``, ``pair_enable =
loop_enable = 8'b0000_1111`` whatever the code, cal_enable high, and trim
showing the search value, which starts at mid-scale (16).

====================  =======  ==============================================
Phase                 Clocks   What happens
====================  =======  ==============================================
synchroniser          2        cal_en reaches the controller
entry                 1        calibration state, stimulus starts, trim 16
settle                32       the bias lines and the filter settle
bit, five per pass    16 + 16  the bit under test is set, 16 clocks to settle,
                               then 16 clocks with four strobes
done                           trim register takes the mean of both passes,
                               the code's enables return, cal_done rises
====================  =======  ==============================================

cal_done rises at the 355th rising edge after cal_en, about 44.4 us at 8 MHz.

The stimulus is a square at clk/4. In the first pass stim_p is high for two
clocks and then stim_n for two. The second pass inverts it, so there stim_n
leads each period, and where the passes meet stim_n stays high for four
clocks. Exactly one of the two is high while cal_enable is high. Both come
straight from flops.

The strobe is clk itself through the kit clock gate ``sg13g2_lgcp_1``. In
the second half of a bit the gate opens for the clock that follows each
leading stimulus edge, so the strobe is that clock's high phase, a quarter
of a stimulus period after the edge. The stimulus edges and the strobe come
from the same rising edges, so the clock's duty cycle drops out. decision
is read at the next rising edge.

In the first pass a decision of 1 means node 2 has already crossed at the
quarter point, so the filter is fast and the bit is cleared. The second
pass reads the decision inverted. A bit is kept when at least two of its
four decisions say slow. A larger trim means more current and a faster
filter. With the passes' results t1 and t2 the trim register takes
(t1 + t2 + 1) >> 1, so a comparator offset, which moves the two passes in
opposite directions, cancels.

cal_en low clears the synchroniser, the trim register (to 12) and cal_done
asynchronously, and stops the stimulus at once. A strobe already in its
high phase runs to the falling clock edge, because the clock gate holds it.
A code change during the search does nothing until cal_done.

test_en during the search holds the search at its entry from the edge at
which test mode starts, with the trim register untouched. When test_en
falls the outputs show normal mode until the next rising edge, at which the
search starts again from its entry. test_en after cal_done gives test mode
with the calibrated trim, and cal_done stays high.

Power-up
--------
test_en and cal_en are the controller's only resets. After power-up both
must be held low for at least two clock cycles. Without that, a flop keeps
its power-up state. In simulation that state stays unknown, and on silicon
test mode starts at a random unit or the trim takes a random value.

Implementation
--------------
The controller has 34 flops and the clock gate. A 9-bit counter serves test
mode (unit and the clocks of its step) and the calibration (phase, bit and
stimulus period), since the two never run together. The search keeps the
value under test, the first pass's result and a saturating count of slow
decisions, and the trim register is separate, so an interrupted search
leaves the trim as it was.

The search stops at the same edge at which test mode starts, so the
calibration reads the first stage of the test_en synchroniser one clock
ahead. If that stage resolves late from metastability, test mode and the
calibration outputs can disagree for one clock.

Yosys turns a case statement on the phase into a ROM and merges the
counter's phase bits into it as a registered read, which adds five flops
beside the counter. The bit under test is therefore decoded with a shift.

Testbenches
-----------
``python3 benches/logic/run.py`` (or ``make logic_bench``) builds and runs
five simulations and prints two figures. Sign-off runs the same command as
the ``logic`` bench, once at tt_1p20V_27C, because no analog corner bears
on it. The gate-level netlist is a parameter (``--netlist``, or
``LOGIC_NETLIST`` for make) and defaults to the routed netlist of the
stock OpenROAD flow, ``build/flow/torgm_ctrl_routed.v``, which the testmode
deck also co-simulates. Icarus runs that netlist with the kit's
standard-cell Verilog models and ignores their specify delays, so every
gate-level run is zero-delay. Verilator can't read the kit's UDP models, so
the RTL runs take a behavioural model of the clock gate
(``benches/logic/sg13g2_lgcp_1.sv``).

=====================  ===================  =========  =============================
Run                    Testbench            Simulator  Design
=====================  ===================  =========  =============================
bench_icarus_rtl       torgm_ctrl_tb        Icarus     RTL, behavioural clock gate
bench_verilator_rtl    torgm_ctrl_tb        Verilator  RTL, behavioural clock gate
bench_icarus_gates     torgm_ctrl_tb        Icarus     gate-level netlist
reset_icarus_rtl       torgm_ctrl_reset_tb  Icarus     RTL, behavioural clock gate
reset_icarus_gates     torgm_ctrl_reset_tb  Icarus     gate-level netlist
=====================  ===================  =========  =============================

The self-checking testbench compares all 34 output bits with a reference
model (``torgm_ctrl_model``) just after every clock edge and after every
input change. The model is written from the behaviour above rather than
from the RTL. It counts rising edges since test_en and since cal_en went
high, and it keeps the search as a clock count from its entry, with the
value under test as an integer.

A comparator model drives decision 5 ns after each strobe. It takes node 2
as the trim's distance from a true value, signed by the stimulus that led
(stim_p high at the strobe in the first pass), plus a comparator offset in
trim steps. A swapped chop or an uninverted decision therefore sends a pass
to the wrong end of the range. For each clean search the testbench checks
cal_done at the 355th edge, 40 strobes, each strobe exactly one clock after
its pass's leading stimulus edge, and the trim against the mean of the two
passes' own results:

==========  ======  =========  ==========  =====
True value  Offset  Pass 1     Pass 2      trim
==========  ======  =========  ==========  =====
0.4         0       0          0           0
0.4         1.3     0          1           1
31.4        0       31         31          31
31.4        -2.2    31         29          30
12.6        0       12         12          12
12.6        2.2     10         14          12
17.3        -3.1    20         14          17
5.5         0.8     4          6           5
24.8        1.9     22         26          24
8.2         -0.5    8          7           8
==========  ======  =========  ==========  =====

Two more searches force exactly two slow decisions of four in every bit
(trim 31) and exactly one (trim 0), and two add a deterministic dither near
the crossing so that the decisions of a bit disagree; those are judged
against the model alone.

The rest of the stimulus covers every code in normal mode, code changes
within one clock period, test mode entered in either clock phase and left
in the middle of a step, high pulses of test_en shorter than a clock
period, code changes and low pulses in test mode, and the whole test
sequence past the wrap with input_enable checked. For the calibration it
covers cal_en falling in the synchroniser, in the settle phase, during a
strobe of the first pass and in the second pass, a low pulse of cal_en
inside one period, code changes during the search, test_en in the first
and in the second pass, test_en pulses during the search that do and do not
reach test mode, test mode after cal_done, cal_en falling in test mode, and
cal_en rising in test mode with the search starting when test_en falls.
Inputs never move on a clock edge, so metastability of the synchronisers is
not exercised. The testbench ends with 19707 check points in every
simulator, and the runner fails if the runs disagree on that count.

The reset test gives no flop an initial value. It holds test_en and cal_en
low for two clock cycles and then counts every output bit that is X or Z,
just after both clock edges and after every input change. It runs normal
mode at codes 0, 3, 5 and 7, the whole test sequence past the wrap, and a
whole calibration followed by test mode, and ends with 1995 check points.
With the reset window left out (``+reset_clocks=0``, test_en and cal_en high
from power-up) the same test counts thousands of unknown bits, which the
project's tests use as the known answer for the counter.

================  ==================================================  ==========
Figure            Meaning                                             Clean run
================  ==================================================  ==========
failures          mismatches summed over the three bench runs         0
unknown_outputs   unknown output bits summed over both reset runs     0
================  ==================================================  ==========

The clean figures are from ``signoff sim signoff/torgm.toml logic --corner
tt_1p20V_27C`` on the RTL and the routed netlist. The command took 32 s,
almost all of it Verilator's C++ build. A simulator that fails to build or
run, a time-out, or a log line that the runner does not recognise makes
the command exit non-zero without printing any figure.

The planted fault ``tests/faults/thermometer_off_by_one.patch`` turns on
one unit too few at every code. Run on a patched copy with the built
netlist copied along, the command printed ``failures = 1532``, 766 from
each RTL run. The gate-level run kept the netlist built before the patch,
so it reported none.
