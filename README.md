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

Schematic figures from the full sign-off run `signoff run signoff/torgm.toml`
(the run CI makes), over the three corners of the locked limits:
tt (1.20 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs
passives). The figures predate the drawn unit array, so all of them are from
the schematic.

| Row | Limit | Worst figure | Corner of the worst | Status |
|---|---|---|---|---|
| Passband gain, code 3, 200 kHz (function_tt) | -0.5 to 0.5 dB | -0.27 dB | tt | met |
| Rejection of 8 MHz against 200 kHz, code 3 (function) | at least 18 dB | 24.7 dB | ff | met |
| Cutoff, code 0 | 0.375 to 0.625 MHz | 0.445 MHz (0.530 at ff) | ss | met, and within the 12% stretch |
| Cutoff, code 7 | 3.0 to 5.0 MHz | 3.60 MHz (4.15 at ff) | ss | met, and within the 12% stretch |
| Q, every code | 0.601 to 0.813 | 0.768 (least 0.728) | ff | met |
| Cutoff ratio error, codes 0 to 6, 40 samples | at most 5% | 3.19% | ss, sample 16 | met |
| Samples with offset within 15 mV | at least 95% | 100% (largest 12.5 mV) | ss | met |
| HD3, 200 mVpp, 100 kHz, code 7 | at most -30 dBc | -44.8 dBc | ss | met, and within the -36 dBc stretch |
| Follower phase margin | at least 55 deg | 62.1 deg | ff | met |
| Follower bandwidth | at least 12 MHz | 35.0 MHz | ss | met |
| Output noise, code 7, to 4 MHz (.noise estimate) | at most 300 uV | 108 uV | tt | met |
| Supply current, code 7 | at most 500 uA | 431 uA | tt | met |
| Test-mode pair gain | 0.9 to 1.1 | not measured | | open, see signoff/pending |
| Common-mode loop phase margin, codes 0 and 7 | at least 55 deg | 64.2 deg | ss | met |
| Start-up to output common mode within 20 mV | at most 20 us | 12.9 us | ss | met |
| Model, logic bench and flow rows | | not built | | open, see signoff/pending |

Rows still open, with their reasons, are listed in `signoff/pending`, which CI
prints.

## Setting up and running

The project needs `signoff`, the sign-off command installed on the design
machines, which judges every figure against the locked limits. It also needs
ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make and Python 3; the two commands below install the Python packages they use.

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
| scripts/ | synthesis of torgm_ctrl onto the kit cells and the script that finishes its SPICE netlist |
| benches/ | one ngspice deck a bench, and benches/post/ with the measurement scripts |
| sizing/ | the gm/ID sweep deck |
| signoff/ | the sign-off configuration, the locked limits copied from the lock, and the pending list |
| review/ | the crossings' configuration, which CI does not run |
| tests/ | pytest tests of the scripts, their cases, and the planted faults |
| doc/ | design review and design notes |

The sign-off verdict is the last line that `signoff run` prints. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.
