Controller layout flow
======================

The controller torgm_ctrl (rtl/torgm_ctrl.sv, 34 flops and one clock
gate) is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow of the
ihp-sg13g2 platform. ``make logic`` runs flow/run.sh, which calls the ORFS
Makefile with flow/config.mk and keeps all of the flow's work, results,
logs and reports under build/flow. Nothing is written into the ORFS
installation. The routed netlist then replaces the synthesised one in the
two places where the whole circuit uses the controller:

- build/torgm_ctrl.spice, the transistor-level subcircuit that the
  whole-circuit decks simulate, and
- build/torgm_ctrl_cosim.vvp, the Icarus model that the testmode deck
  co-simulates.

From RTL to the subcircuit
--------------------------
ORFS synthesises the RTL itself (slang front end), then floorplans, places,
builds the clock tree, routes, fills the rows and writes 6_final.odb and
6_final.gds. The flow's own 6_final.v leaves out every physical-only cell,
antenna diodes included, so run.sh writes the netlist again from
6_final.odb with every instance (build/flow/torgm_ctrl_routed.v).
scripts/torgm_ctrl_routed.tcl reads it into Yosys against the kit's Liberty
as black boxes and writes build/torgm_ctrl.json, and
scripts/finish_netlist.py turns that into the subcircuit in the kit's pin
order. The co-simulation is compiled from the same routed Verilog with the
kit's cell models.

Cells that carry no logic are handled as follows.

================  ==============================  =============================================
Cell              In the routed netlist           In SPICE and in Icarus
================  ==============================  =============================================
sg13g2_fill_N     767 instances                   Left out of the SPICE subcircuit, because the
                                                  kit's subcircuits hold no devices, and counted
                                                  in its header. Kept in Icarus (empty modules).
sg13g2_tiehi      24 instances                    Kept, with their transistors.
sg13g2_antennanp  none in this run                Would be kept (two diodes each).
sg13g2_decap_N    none, left out of FILL_CELLS    Would be kept (transistors).
================  ==============================  =============================================

finish_netlist.py finds the device-free cells by reading the kit's SPICE
file, so only the four fill cells qualify. An instance of such a cell with
a signal pin, or of any cell that the kit's SPICE file lacks, stops the
build. All cells in the routed netlist have both a SPICE subcircuit and a
Verilog model in the kit.

Constraints
-----------
flow/constraint.sdc is read by the flow and again by the flow bench.

=====================  ===============================================  ==========================================
Item                   Setting                                          Reason
=====================  ===============================================  ==========================================
clk                    125 ns (8 MHz), propagated once the tree is      The bench clock
                       built
Uncertainty            0.2 ns setup, 0.05 ns hold
code[2:0]              Input delay 25 ns max, 0 min, against clk        Set by configuration registers on clk and
                                                                        then held
decision               Input delay 62.5 ns max, no hold check           The comparator answers within a few ns of
                                                                        a strobe and is read one clock later
Every output           Output delay 25 ns max, 0 min, load 10 fF        Gate inputs of the analog switches, about
                                                                        one small buffer plus wiring
strobe                 As every output; the clock gate's enable has     clk through the kit clock gate
                       the Liberty's clock-gating check
test_en, cal_en        Input delay 0, max delay 10 ns to the clears     Asynchronous (see below)
                       without clock latency, no hold check
Drivers                sg13g2_buf_4 on every input
Derate                 0.95 early, 1.05 late
=====================  ===============================================  ==========================================

test_en and cal_en only drive asynchronous clears. Each release reaches
the controller through its two-flop synchroniser, and no flop that the pin
clears moves before that synchroniser's output rises, so a removal miss can
at most delay the sequence by one clock. We therefore do not check removal
on either pin and bound their recovery paths with a plain 10 ns maximum
delay from the pin.

decision changes only after a strobe, at a rising edge at which the vote
counter ignores it, and is taken one clock later. Its hold check would
time a change that no flop takes, so it is a false path for hold. strobe is
clk through the clock gate and leaves as a clock. We give it the output
delay of every other output, which OpenSTA times as a path from the clock
source through the gate, so that check_setup finds no unconstrained
endpoint.

Flow settings
-------------
=========================  ==========================  ====================================================
Variable                   Value                       Why
=========================  ==========================  ====================================================
CORNERS                    slow fast                   The flow repairs both corners, not only the typical
SLOW_LIB_FILES,            the kit's slow_1p08V_125C   Same Liberty as the flow bench times with
FAST_LIB_FILES             and fast_1p32V_m40C
HOLD_SLACK_MARGIN          0.1 ns                      Leaves room for the bench's own extraction
CORE_UTILIZATION           30 %                        A tiny block; room for the clock tree and buffers
PLACE_DENSITY              0.6
PLACE_PINS_ARGS            excludes left:* and         Pins on the top and bottom edges only (below)
                           right:*
CTS_CLUSTER_SIZE           8                           The Liberty's fanout limit of 8 holds on the clock
CTS_BUF_DISTANCE           100 um                      Lets the root of the tree meet the same limit
SKIP_CTS_REPAIR_TIMING     1                           The stock repair after the tree runs without the SDC
POST_CTS_TCL               flow/post_cts.tcl           Sets clock_tree_built, reads the SDC again (from
                                                       TORGM_FLOW_SDC, as SDC_FILE is cleared by then),
                                                       repairs timing and legalises
MAKE_TRACKS                flow/make_tracks.tcl        0.48 um in x and 0.42 um in y on Metal1 to Metal5,
                                                       the cells' own grid; the platform's tracks miss it
FASTROUTE_TCL              flow/fastroute.tcl          Layer adjustment 0.3 on Metal2 to Metal5
FILL_CELLS                 sg13g2_fill_1, 2, 4, 8      No decaps, so the subcircuit gains no devices
=========================  ==========================  ====================================================

The pins stay off the left and right edges because the power ring's via
stacks down to every Metal1 rail sit there. A Metal3 pin placed beside a
rail was left with one Metal3 spacing violation between clk and VDD,
which the detailed router had not cleared after 15 iterations when the
run was stopped. The top and bottom
edges carry no such stacks.

The flow runs on eight threads (NUM_CORES, from the Makefile's FLOW_JOBS),
before any simulation starts, and needs only an empty HOME. With two it took
196 s in a clean-clone CI and with eight 146 s alone, and the two routed
netlists were the same line for line. Every run starts from an empty build/flow, because ORFS
does not track changes to config.mk.

Flow bench
----------
``[[bench]] flow`` in signoff/torgm.toml runs benches/flow.py, which reads
the flow's results and measures them itself in $SIGNOFF_DIR:

- route_violations is the detailed router's count (its DRC report, checked
  against the last count in its log) plus the violations that the
  platform's KLayout deck (sg13g2_minimal.lydrc) finds in 6_final.gds.
- drc_density_violations counts the KLayout rules on the density of the
  whole chip or of 800 um windows. The block is 96 um square and part of a
  larger chip, so these rules can only be judged on the assembled chip. The
  figure is printed but has no limit.
- slack_slow_ns and slack_fast_ns are the worst of setup and hold slack
  (recovery included) at each corner. Each corner is timed in its own
  OpenROAD session (benches/flow_timing.tcl) with only that corner's
  Liberty, the committed SDC, a 5% derate and parasitics extracted from
  6_final.odb by OpenRCX. The session must report a clean check_setup.

Any missing file, failed tool or unparsed line makes the bench exit
non-zero without figures. tests/test_flow_bench.py covers its parsers.

Results
-------
The figures below come from one run of ``make logic`` on this branch with
two cores, followed by ``signoff sim signoff/torgm.toml flow --corner
tt_1p20V_27C`` on the routed layout with extracted parasitics. The
clean-clone CI of 2ceb507, with the flow on eight threads, read the same
slacks (0.308 ns slow, 0.100 ns fast) and no violation.

=========================  ============================================================
Figure                     Value
=========================  ============================================================
route_violations           0 (router 0 after four iterations, KLayout rules 0)
drc_density_violations     14 (global density of Activ, Metal1 to Metal5, TopMetal1
                           and TopMetal2, and the 800 um window coverage of Activ and
                           Metal1 to Metal5)
slack_slow_ns              0.308, hold from code[0] to loop_enable[7]; worst setup-side
                           slack 9.20 (cal_en recovery against its 10 ns bound), 36.8
                           on clk paths (the strobe's path from the clock's falling
                           edge)
slack_fast_ns              0.100, hold on the same path; worst setup-side slack 9.66
Cells                      342 with devices: 34 flops, 1 clock gate, 217 logic gates,
                           39 port buffers, 13 buffers on long nets, 12 clock-tree
                           buffers, 2 hold delay cells, 24 tie cells; and 767 fillers
Devices                    2734 transistors in build/torgm_ctrl.spice
Cell area                  4502 um2, 36% of the core
Core                       113.8 x 109.6 um
Die                        149.0 x 149.0 um, with the stock 17.5 um margin for the
                           platform's TopMetal power ring
Flow run time              114 s wall for ``make logic`` from an empty build on two
                           cores (detailed route 42 s, global route 12 s, clock tree
                           6 s, the rest mostly the ORFS Makefile starting each step)
Flow bench run time        about 8 s (KLayout DRC and both timing sessions)
=========================  ============================================================

The worst slack at both corners is a hold check from a code input straight
through the decoder to an enable output, with both external delays at 0.
The flow's hold repair inserted two delay cells. Each flop without a reset
of its own gets its RESET_B from a tie cell, one per flop, because the kit
has no flop without a reset.

The whole circuit with the routed controller
--------------------------------------------
Both runs below were made with the earlier controller, which had only the
two enable words and 89 cells, before the calibration was added. They use
the schematic of every analog block with the routed controller's netlist,
which carries no wiring parasitics. The Yosys netlist
of the previous build was run on the same commit for comparison.

=====================================  ==================  ==================
Figure (tt_1p20V_27C)                  Routed controller   Yosys controller
=====================================  ==================  ==================
function: passband_gain_db             -0.26714            -0.26714
function: stopband_rejection_db        24.932              24.928
testmode: pair_gain, eight pairs       0.96891 to 0.96895  0.96891 to 0.96895
testmode: sequence check               passes              passes
=====================================  ==================  ==================

The function bench takes longer with the routed controller, which has 89
cells against 61 and a buffered clock. Run side by side at tt, one core
each, it took 533 s against 358 s for the Yosys netlist (49% more). A
separate trial without the port buffers (DONT_BUFFER_PORTS = 1, 73 cells)
still took 495 s, so the port buffers are a small part of it and we kept
the stock setting.

Not done
--------
- LVS of the block. The flow's ``make lvs`` fails as installed and was not
  used, and signoff has no layout view of torgm_ctrl.
- Density fill. The 15 density violations are left to the chip assembly.
  The platform's fill configuration covers the metals only, so Activ and
  GatPoly density can't be met inside the block in any case.
- Wiring parasitics in the whole-circuit decks. The controller's
  subcircuit has the routed cells but none of the routed RC; only the flow
  bench times the extracted wiring.
- RC corners. The platform has one OpenRCX rule set, so both corners are
  extracted with nominal RC and the 5% derate is the only margin for the
  wiring's spread.
- The flow's IR-drop analysis and its report pictures run as part of the
  stock flow but were not read.
