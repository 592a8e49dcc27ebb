# torgm

torgm is a programmable continuous-time anti-aliasing filter for the ADC input
of a low-power microcontroller, on IHP SG13G2 with 1.2 V sg13_lv devices. It is
a fully differential second-order Gm-C lowpass (Q = 0.707) whose cutoff is
(code+1) x 0.5 MHz for a 3-bit code, from 0.5 to 4 MHz. Each cell of the biquad
is eight unit transconductors, and code n switches n+1 of them on by their bias
gates alone, so no switch sits in the signal path. A test mode steps the tester
through every input and second-gyrator unit pair, and a start-up calibration
against the 8 MHz clock trims the units' bias current so that the cutoff
is (code+1) x f_clk/16 at the supply and temperature of the calibration.

## Block diagram

```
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
```

Each of in, q, g1 and g2 is a gm_array: eight gm_unit slices, each with its
unit_enable, and an edge dummy at each end. An off unit keeps its input
capacitance through a switched dummy pair. The calibration cell (cal) is
four more units on node 1 with a +-20 mV square stimulus at clk/4 from the
taps of a current-fed rppd string around vref. The comparator is a
StrongARM latch with a set-reset latch on node 2, clocked only by the
controller's strobe.

| test_en | cal_en | Mode |
|---|---|---|
| 0 | 0 | normal, untrimmed: every enable word is the thermometer code of code+1 units, trim at its reset code |
| 0 | 1 | calibration for about 355 clocks (44.4 us at 8 MHz) from cal_en rising, then normal with the trim held and cal_done high |
| 1 | any | test mode: input and second-gyrator unit k against unit 0 of the loop cells, k stepping every 64 clocks, trim held |

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | signal at 0.7 V common mode |
| outp, outn | output | follower outputs, 5 pF each |
| ibias | input | 10 uA PTAT at 27 C |
| clk | input | 8 MHz; test mode and calibration only |
| code0 to code2 | input | cutoff code |
| test_en | input | test mode, asynchronous; low for two clocks after power-up |
| cal_en | input | calibration, asynchronous; low clears the trim and cal_done |
| cal_done | output | high from the end of the search until cal_en falls |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Figures from the full sign-off run `signoff run signoff/torgm.toml` of a
clean-clone `.ci/run` of cebe21c, with the start-up calibration,
over the five corners of the locked limits: tt (1.20 V, 27 C), ss at 1.08 V
with wcs passives at -40 C and at 85 C, and ff at 1.32 V with bcs passives
at 85 C and at -40 C. Every whole-circuit row runs on the drawn unit array,
extracted by `signoff` in all four cells, with the other blocks as their
schematics ("extracted array" below). The decks that hold the clock pin low
run the controller's normal-mode stand-in on kit cells
(benches/torgm_ctrl_static.spice); the supply bench runs the transistors of
its routed netlist with the 8 MHz clock, and the testmode and calibration
benches clock its gate-level netlist co-simulated in Icarus. The follower
rows run the follower's schematic alone.
doc/datasheet.rst carries the same table with the curves and the long
sweeps.

| Row | Limit | Worst figure | Corner of the worst | Netlist | Status |
|---|---|---|---|---|---|
| Passband gain, code 3, 200 kHz (function_tt) | -0.5 to 0.5 dB | -0.27 dB | tt | extracted array | met |
| Rejection of 8 MHz against 200 kHz, code 3 (function) | at least 18 dB | 22.8 dB | ff, -40 C | extracted array | met |
| Cutoff, code 0, untrimmed | 0.375 to 0.625 MHz | 0.399 MHz (0.569 at ff, -40 C) | ss, 85 C | extracted array | met, outside the 12% stretch at ss, 85 C and ff, -40 C |
| Cutoff, code 7, untrimmed | 3.0 to 5.0 MHz | 3.171 MHz (4.630 at ff, -40 C) | ss, 85 C | extracted array | met, outside the 12% stretch at ss, 85 C and ff, -40 C |
| Q at node 2, \|H(f90)\|/\|H(0)\|, every code | 0.601 to 0.813 | 0.672 (greatest 0.731) | ss, 85 C | extracted array | met |
| Cutoff ratio error, codes 0 to 6, 40 samples | at most 5% | 2.51% (sample 14) | ss, -40 C | extracted array | met |
| Samples with offset within 15 mV | at least 95% | 100% | ss, -40 C | extracted array | met |
| HD3, 200 mVpp, 100 kHz, code 7 | at most -30 dBc | -45.2 dBc | ss, -40 C | extracted array | met, and within the -36 dBc stretch |
| Follower phase margin | at least 55 deg | 60.4 deg | ff, -40 C | schematic | met |
| Follower bandwidth | at least 12 MHz | 33.4 MHz | ss, 85 C | schematic | met |
| Output noise, code 7, to 4 MHz (.noise estimate) | at most 300 uV | 107 uV | tt | extracted array | met |
| Supply current, code 7 | at most 500 uA | 474 uA | tt | extracted array | met |
| Test-mode pair gain, controller co-simulated | 0.9 to 1.1 | 0.958 (greatest 0.971) | ss, 85 C | extracted array | met |
| Common-mode loop phase margin, codes 0 and 7, by double injection | at least 55 deg | 62.1 deg (node 1, code 0) | ff, -40 C | extracted array | met |
| Start-up to output common mode within 20 mV | at most 20 us | 10.2 us | ss, 85 C | extracted array | met |
| Model cutoff against the transistors, every code (model_cutoff) | at most 5% | 2.00% | ff, 85 C | model against extracted array | met |
| Model cutoff against the schematic, every code | at most 5% | 1.89% | ff, 85 C | model against schematic | met |
| Controller bench mismatches (logic_bench) | 0 | 0 | one run | RTL in Icarus and Verilator, routed netlist in Icarus | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | one run | RTL and routed netlist in Icarus | met |
| Controller route and DRC violations after the stock flow | 0 | 0 | one run | routed layout | met |
| Controller worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.308 ns slow, 0.100 ns fast | one run | routed layout, extracted by OpenRCX | met |
| Array transconductance ratio, gm_array alone (gm_ratio) | at most 5% | 0.021% | ss, -40 C | extracted array | met |

The project's own rows, judged the same way in the same run:

| Row | Limit | Worst figure | Corner of the worst | Netlist | Status |
|---|---|---|---|---|---|
| Calibrated cutoff, every code, against (code+1) x f_clk/16 (cal_cutoff) | at most 5% | 10.09% (code 7); 0.39 to 3.30% at the other corners | ss, 85 C | extracted array, controller co-simulated | pending |
| Calibration time, cal_en to cal_done (cal_time) | at most 60 us | 44.35 us | every corner | extracted array, controller co-simulated | met |
| Trim reach beyond 2 MHz at code 3 (trim_reach) | at least 5% | -7.56%; 8.9 to 22.0% at the other corners | ss, 85 C | extracted array | pending |
| Comparator decision at +-1 mV within one strobe (comparator_sign) | 1 | 1 | every corner | schematic | met |
| Comparator offset sigma, 40 samples (comparator_offset) | at most 1 mV | 0.606 mV | ss, -40 C | schematic | met |
| Common-mode loop phase margin against the budget (cmfb_pm_budget) | at least 60 deg | 62.1 deg | ff, -40 C | extracted array | met |

The stretch row unit_gm_spread (sigma of one unit's gm over its array's
mean, 40 samples at ss, -40 C) reads 0.613% against its 0.6% budget and
gates nothing. It moves with the samples' draws: 0.41% in the clean-clone
CI of 0b8f4ad, whose bias block had other devices. In the run of cebe21c all five planted faults were caught: a unit tail
at half width in the layout and the schematic (cutoff_c7), one dummy-pair
gate on the wrong input (lvs of gm_array), the damping cell's outputs
uncrossed (testmode), the thermometer decode one unit short (logic_bench)
and the comparator's inputs crossed (comparator_sign).
`signoff/pending`, which CI prints, lists every row above that is not met,
with what was seen and tried.

The drawn array passes the kit's KLayout DRC with no error and matches its
schematic in LVS (`signoff run signoff/gm_array.toml`). It measures 148 by
26.6 um (3953 um2). `make array_png` draws doc/gm_array.png from the built
GDS.

![gm_array](doc/gm_array.png)

## Setting up and running

The project needs `signoff`, the sign-off command installed on the design
machines, which judges every figure against the locked limits. It also needs
ngspice 45, Yosys with read_slang, OpenROAD with OpenSTA, the
OpenROAD-flow-scripts flow under `$FLOW_HOME` (default /opt/orfs/flow),
Icarus Verilog, KLayout, Magic and Netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3; the two
commands below install the Python packages they use.

    make filter    # the ac bench at the typical corner (CORNER=... for another),
                   # ending with a table of target and measured cutoff, error and Q
                   # at each code
    make check     # builds everything, runs the project's tests and the sign-off

`.ci/run` calls `make check` and prints its wall time: 1,045 s on eight
cores in the clean-clone run of cebe21c, of which the sign-off's spec check
took 796 s and the planted faults 134 s. The host sets most of that: the
calibration transient at tt, the longest single run, took 347 s of
analysis there against 621 to 840 s in the clean-clone runs of 2ceb507
(2,065 s) and bffc2b2 (2,356 s) on the days before, and the common-mode
bench's double injection adds about 18 CPU s a corner. A clean clone of
fdfc497 under a mktemp folder, beside a copy of the shared lock, took 890 s
with the same figures (design notes, Co-simulated controller lost in a
clone path with capitals). The design notes,
CI time with the start-up on vrep, break the earlier runs down. Longer
runs stay outside CI and record their results in doc/:

| Target | What it runs | Results |
|---|---|---|
| `make model_sweep` | the model over tt, ss and ff, 1.08 to 1.32 V, -40 to 85 C (27 points) | doc/model_sweep_table.rst |
| `make sweeps`, then `make plotdeps sweep_plots` | HD3 against amplitude, test-mode gains over 40 samples, the response at every code at five corners, the noise density | doc/sweeps.rst, doc/sweeps/ |
| `make crossings` | each block's shortest bench at the corners between the locked ones | doc/design_notes.rst |
| `make review` | the unit bench at five corners and 40 samples, the oppoint bench at both slow corners and at ss, 85 C with the largest trim code | doc/design_review.rst |
| `make logic_bench` | the controller's testbenches alone | doc/logic.rst |
| `make gmid` | the gm/ID tables used for sizing | build/gmid |

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; biquad and torgm are the two levels above |
| layout/ | the gdstk script that draws gm_array (`make gds`) and the script behind doc/gm_array.png (`make array_png`) |
| rtl/ | torgm_ctrl in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration for torgm_ctrl and the script that runs it (doc/flow.rst) |
| model/ | the Python model of the biquad and the model bench with its block-run decks |
| scripts/ | the scripts that read torgm_ctrl's routed netlist and finish it as a SPICE subcircuit, write the benches' tops (bench_tops.py), the model sweep's corners and tables, and the sweeps' tables and plots |
| benches/ | one ngspice deck a bench, benches/post/ with the measurement scripts, benches/logic/ with the controller's testbenches, the flow bench (flow.py), the calibration bench (calibration.py with its decks in benches/calibration/), the controller's co-simulated wrapper and its normal-mode stand-in |
| sizing/ | the gm/ID sweep deck |
| signoff/ | the sign-off configuration, the locked limits copied from the lock, and the pending list |
| review/ | the crossings' and the model sweep's configurations, which CI does not run |
| tests/ | pytest tests of the scripts, their cases, and the planted faults |
| doc/ | the datasheet, design review, design notes, the controller's logic and layout flow, the sweeps and the picture of the drawn array |

The sign-off verdict is the last line that `signoff run` prints. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.
