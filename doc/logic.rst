Enable controller
=================

The controller (``rtl/torgm_ctrl.sv``) decides which unit transconductors of
the biquad are on. In normal mode it decodes the 3-bit code into a
thermometer word of code+1 units, without the clock, and drives the same
word on both enable outputs. In test mode it steps the tester through the
input units one at a time, each against unit 0 of the loop cells.

=================  =========  ===============================================
Port               Direction  Use
=================  =========  ===============================================
clk                in         8 MHz clock, used only in test mode
test_en            in         test mode request, asynchronous, and the reset
code[2:0]          in         cutoff code, (code+1) x 0.5 MHz
pair_enable[7:0]   out        units of the in and g2 cells
loop_enable[7:0]   out        units of the q and g1 cells
=================  =========  ===============================================

Normal mode
-----------
While test_en is low, units 0 to code are on in every cell. Code 3, for
example, gives ``pair_enable = loop_enable = 8'b0000_1111``. A change of
code reaches the outputs at once, since the decode is combinational.

Test mode
---------
test_en passes a two-flop synchroniser, so test mode starts at the second
rising clock edge with test_en high. From then on ``pair_enable`` is
one-hot on unit k and ``loop_enable`` is ``8'b0000_0001``. k starts at 0 and
advances every 64 clock cycles (8 us at 8 MHz), and it wraps from 7 to 0.
The code has no effect in test mode.

While test_en is low it clears the synchroniser and the step counter
asynchronously. Dropping test_en therefore returns the outputs to the
thermometer word at once, and the next entry starts again at unit 0. A
high pulse that covers fewer than two rising edges never reaches test mode.

Power-up
--------
test_en is the controller's only reset. After power-up it must be held low
for at least two clock cycles. Without that, a flop keeps its power-up
state. In simulation that state stays unknown, and on silicon the sequence
starts at a random unit.

Testbenches
-----------
``python3 benches/logic/run.py`` (or ``make logic_bench``) builds and runs
five simulations and prints two figures. Sign-off runs the same command as
the ``logic`` bench, once at tt_1p20V_27C, because no analog corner bears
on it. The gate-level netlist is a parameter (``--netlist``, or
``LOGIC_NETLIST`` for make) and defaults to the routed netlist of the
stock OpenROAD flow, ``build/flow/torgm_ctrl_routed.v``, which the testmode
deck also co-simulates. Icarus runs
that netlist with the kit's standard-cell Verilog models and ignores
their specify delays, so every gate-level run is zero-delay.

=====================  ===================  =========  ====================
Run                    Testbench            Simulator  Design
=====================  ===================  =========  ====================
bench_icarus_rtl       torgm_ctrl_tb        Icarus     RTL
bench_verilator_rtl    torgm_ctrl_tb        Verilator  RTL
bench_icarus_gates     torgm_ctrl_tb        Icarus     gate-level netlist
reset_icarus_rtl       torgm_ctrl_reset_tb  Icarus     RTL
reset_icarus_gates     torgm_ctrl_reset_tb  Icarus     gate-level netlist
=====================  ===================  =========  ====================

The self-checking testbench compares both outputs with a reference model
(``torgm_ctrl_model``) after every rising clock edge, at every falling
edge and after every input change. The model is written from the
behaviour above rather than from the RTL. It counts the rising edges since
test_en last went high, and from the second edge on it selects unit
(edges - 2) / 64 modulo 8. The stimulus covers every code in normal mode,
code changes within one clock period, test mode entered in either clock
phase and left in the middle of a step, high pulses of test_en shorter
than a clock period (within one phase, around one rising edge, and two in a
row around consecutive edges), code changes in test mode, low pulses in
test mode with and without a rising edge inside, and the whole sequence
from a fresh entry past the wrap to unit 1. Inputs never move on a clock
edge, so metastability of the synchroniser is not exercised. The testbench
ends with 2303 check points in every simulator, and the runner fails if
the runs disagree on that count.

The reset test gives no flop an initial value. It holds test_en low for
two clock cycles and then counts every output bit that is X or Z, at both
clock edges and after every input change. It runs normal mode at codes 0,
3, 5 and 7, enters test mode and runs the whole sequence past the wrap, and
ends with 1111 check points. With the reset window left out
(``+reset_clocks=0``) the same test counts thousands of unknown bits, which
the project's tests use as the known answer for the counter.

================  ==================================================  ==========
Figure            Meaning                                             Clean run
================  ==================================================  ==========
failures          mismatches summed over the three bench runs         0
unknown_outputs   unknown output bits summed over both reset runs     0
================  ==================================================  ==========

The clean figures are from ``signoff sim signoff/torgm.toml logic --corner
tt_1p20V_27C`` on the RTL and the routed netlist.
The command takes about 13 s, almost all of it Verilator's C++ build. A
simulator that fails to build or run, a time-out, or a log line that the
runner does not recognise makes the command exit non-zero without
printing any figure.

The planted fault ``tests/faults/thermometer_off_by_one.patch`` turns on
one unit too few at every code. Run on a patched copy with the built
netlist copied along, the command printed ``failures = 398``, 199 from each
RTL run. The gate-level run kept the netlist built before the patch, so it
reported none.
