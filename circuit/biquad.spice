* biquad: Gm-C biquad core, four programmable cells on two integrating nodes
* Signs are crossings of the output wires: q and g2 are crossed, in and g1 straight.
.subckt biquad inp inn outp outn vbn vbp vbn_cmfb input_en0 input_en1 input_en2 input_en3 input_en4 input_en5 input_en6 input_en7 pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 cal_en stim_p stim_n cmfb1 load1 cmfb2 load2 vdd vss

* input cell, node 1 += Gin vin
xin inp inn n1p n1n vbn vbp load1 input_en0 input_en1 input_en2 input_en3 input_en4 input_en5 input_en6 input_en7 vdd vss gm_array

* calibration cell, node 1 += Gcal vstim while cal_en is high
* Its four units stand in for the input cell at code 3, so node 1 carries
* the same number of on units in calibration as in normal mode.
xcal stim_p stim_n vref n1p n1n vbn vbp load1 cal_en vdd vss cal_cell

* damping cell, node 1 -= Gq v1
xq n1p n1n n1n n1p vbn vbp load1 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss gm_array

* first gyrator, node 2 += G1 v1
xg1 n1p n1n outp outn vbn vbp load2 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss gm_array

* second gyrator, node 1 -= G2 v2
xg2 outp outn n1n n1p vbn vbp load1 pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 vdd vss gm_array

* common-mode loops, node 1 on pair_enable (g2, and in or cal alike) and node 2
* on loop_enable (g1)
xcm1 n1p n1n vref cmfb1 vbn_cmfb pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 vdd vss cmfb sense=1 ratio=3
xcm2 outp outn vref cmfb2 vbn_cmfb loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss cmfb sense=6 ratio=2

* input common mode, 2 x 250 kOhm so the filter follows its source's 0.7 V
xrcp inp vref vss rhigh w=0.5u l=90u
xrcn inn vref vss rhigh w=0.5u l=90u

* integrating capacitors with their leads and wiring, one of each a side
xnode1p n1p vss node1_cap
xnode1n n1n vss node1_cap
xnode2p outp vss node2_cap
xnode2n outn vss node2_cap
.ends biquad

* Sized on the extracted array: C2 sets the cutoff, which spans -20% (ss,
* 1.08 V, 85 C) to +17% (ff, 1.32 V, -40 C) of nominal, and C1 centres Q on
* 0.707 over the five corners (0.68 to 0.74 on the ac bench).
* The rppd leads (about 140 and 170 Ohm) cancel the units' excess phase.
* The node-2 lead moves the code-7 cutoff and Q most, and was set on the ac
* bench at ss, -40 C for the cutoff ratio; the node-1 lead keeps its RC with C1.

* node 1: C1, its lead and the estimated wiring across four arrays
.subckt node1_cap node vss
xc node lead cap_cmim w=41.8u l=41.8u
xr lead vss vss rppd w=4u l=1.88u
xw node vss cparasitic c=40f
.ends node1_cap

* node 2: C2, its lead and the estimated wiring
.subckt node2_cap node vss
xc node lead cap_cmim w=62.4u l=62.4u
xr lead vss vss rppd w=8u l=5u
xw node vss cparasitic c=30f
.ends node2_cap
