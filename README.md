# torgm

torgm is a programmable continuous-time anti-aliasing filter for the ADC input
of a low-power microcontroller, on IHP SG13G2 with 1.2 V sg13_lv devices. It is
a fully differential second-order Gm-C lowpass (Q = 0.707) whose cutoff is
(code+1) x 0.5 MHz for a 3-bit code, from 0.5 to 4 MHz. Each cell of the biquad
is eight unit transconductors, and code n switches n+1 of them on by their bias
gates alone, so no switch sits in the signal path. A test mode steps the tester
through every input and second-gyrator unit pair.

## Block diagram

```
                 +------------------------------ biquad ------------------------------+
                 |                                                                     |
 inp, inn ------>+--> [in] --> node 1 (C1 + lead) --> [g1] --> node 2 (C2 + lead) --+--+--> [follower] x2 --> outp, outn
 (0.7 V CM,      |     ^         |      ^                                           |  |     (5 pF each)
  1 kOhm)        |     |         +-[q]--+  damping                                  |  |
                 |     +------------------------------- [g2] <----------------------+  |
                 |   [cmfb 1] on node 1, [cmfb 2] on node 2, vref from inp and inn      |
                 +---------------------------------------------------------------------+
 ibias (10 uA PTAT) --> [bias] --> vbn, vbp, vbn_cmfb, vbn_follower
 clk, test_en, code[2:0] --> [torgm_ctrl] --> pair_enable (in, g2), loop_enable (q, g1)
```

Each of in, q, g1 and g2 is a gm_array: eight gm_unit slices, each with its
unit_enable, and an edge dummy at each end. An off unit keeps its input
capacitance through a switched dummy pair.

## Results

Figures from the full sign-off run `signoff run signoff/torgm.toml` (the run
CI makes) over the five corners of the locked limits: tt (1.20 V, 27 C), ss
at 1.08 V with wcs passives at -40 C and at 85 C, and ff at 1.32 V with bcs
passives at 85 C and at -40 C. Every whole-circuit row runs on the drawn
unit array, extracted by `signoff` in all four cells, with the other blocks
as their schematics ("extracted array" below). The follower rows run the
follower's schematic alone.

| Row | Limit | Worst figure | Corner of the worst | Netlist | Status |
|---|---|---|---|---|---|
| Passband gain, code 3, 200 kHz (function_tt) | -0.5 to 0.5 dB | -0.27 dB | tt | extracted array | met |
| Rejection of 8 MHz against 200 kHz, code 3 (function) | at least 18 dB | 22.5 dB | ff, -40 C | extracted array | met |
| Cutoff, code 0 | 0.375 to 0.625 MHz | 0.402 MHz (0.578 at ff, -40 C) | ss, 85 C | extracted array | met, outside the 12% stretch at ss, 85 C and ff, -40 C |
| Cutoff, code 7 | 3.0 to 5.0 MHz | 3.196 MHz (4.694 at ff, -40 C) | ss, 85 C | extracted array | met, outside the 12% stretch at ss, 85 C and ff, -40 C |
| Q, every code | 0.601 to 0.813 | 0.738 (least 0.677) | ff, -40 C | extracted array | met |
| Cutoff ratio error, codes 0 to 6, 40 samples | at most 5% | 2.59% | ss, -40 C, sample 33 | extracted array | met |
| Samples with offset within 15 mV | at least 95% | 100% (largest 12.6 mV) | ss, -40 C | extracted array | met |
| HD3, 200 mVpp, 100 kHz, code 7 | at most -30 dBc | -45.2 dBc | ss, -40 C | extracted array | met, and within the -36 dBc stretch |
| Follower phase margin | at least 55 deg | 60.4 deg | ff, -40 C | schematic | met |
| Follower bandwidth | at least 12 MHz | 33.4 MHz | ss, 85 C | schematic | met |
| Output noise, code 7, to 4 MHz (.noise estimate) | at most 300 uV | 107 uV | tt | extracted array | met |
| Supply current, code 7 | at most 500 uA | 431 uA | tt | extracted array | met |
| Test-mode pair gain, controller co-simulated | 0.9 to 1.1 | 0.958 (greatest 0.971) | ss, 85 C | extracted array | met |
| Common-mode loop phase margin, codes 0 and 7 | at least 55 deg | 62.8 deg | ff, -40 C | extracted array | met |
| Start-up to output common mode within 20 mV | at most 20 us | 11.2 us | ss, -40 C | extracted array | met |
| Array transconductance ratio, gm_array alone (gm_ratio) | at most 5% | 0.021% | ss, -40 C | extracted array | met |
| Controller after the stock flow: route violations, slack slow, slack fast | 0; at least 0 ns | 0; 0.280 ns; 0.090 ns | slow and fast Liberty | routed layout, extracted | met in `signoff sim`, see doc/flow.rst |
| Model and logic bench rows | | not built | | | open, see signoff/pending |

The drawn array passes the kit's KLayout DRC with no error and matches its
schematic in LVS (`signoff run signoff/gm_array.toml`). It measures 148 by
26.6 um (3953 um2). `make array_png` draws doc/gm_array.png from the built
GDS.

![gm_array](doc/gm_array.png)

Rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints.

## Setting up and running

The project needs `signoff`, the sign-off command installed on the design
machines, which judges every figure against the locked limits. It also needs
ngspice 45, Yosys with read_slang, OpenROAD with OpenSTA, the
OpenROAD-flow-scripts flow under `$FLOW_HOME` (default /opt/orfs/flow),
Icarus Verilog, KLayout, Magic and Netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3; the two
commands below install the Python packages they use.

    make filter    # the filter at the typical corner: cutoff and Q at each code
    make check     # builds everything, runs the project's tests and the sign-off

`.ci/run` calls `make check`. `make review` runs the design-review benches
(unit and oppoint), `make crossings` runs each block's shortest bench at the
corners between the locked ones, and `make gmid` writes the gm/ID tables used
for sizing.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; biquad and torgm are the two levels above |
| layout/ | the gdstk script that draws gm_array (`make gds`) and the script behind doc/gm_array.png (`make array_png`) |
| rtl/ | torgm_ctrl in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration for torgm_ctrl and the script that runs it (doc/flow.rst) |
| scripts/ | the scripts that read torgm_ctrl's routed netlist and finish it as a SPICE subcircuit |
| benches/ | one ngspice deck a bench, benches/post/ with the measurement scripts, and the flow bench (flow.py) |
| sizing/ | the gm/ID sweep deck |
| signoff/ | the sign-off configuration, the locked limits copied from the lock, and the pending list |
| review/ | the crossings' configuration, which CI does not run |
| tests/ | pytest tests of the scripts, their cases, and the planted faults |
| doc/ | design review, design notes, the controller's layout flow and the picture of the drawn array |

The sign-off verdict is the last line that `signoff run` prints. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.
