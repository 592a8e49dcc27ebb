* biquad: Gm-C biquad core, four programmable cells on two integrating nodes
* Signs are crossings of the output wires: q and g2 are crossed, in and g1 straight.
.subckt biquad inp inn outp outn vbn vbp vbn_cmfb pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 cmfb1 load1 cmfb2 load2 vdd vss

* input cell, node 1 += Gin vin
xin inp inn n1p n1n vbn vbp load1 pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 vdd vss gm_array

* damping cell, node 1 -= Gq v1
xq n1p n1n n1n n1p vbn vbp load1 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss gm_array

* first gyrator, node 2 += G1 v1
xg1 n1p n1n outp outn vbn vbp load2 loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss gm_array

* second gyrator, node 1 -= G2 v2
xg2 outp outn n1n n1p vbn vbp load1 pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 vdd vss gm_array

* common-mode loops, node 1 on pair_enable (in, g2) and node 2 on loop_enable (g1)
xcm1 n1p n1n vref cmfb1 vbn_cmfb pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7 vdd vss cmfb sense=1
xcm2 outp outn vref cmfb2 vbn_cmfb loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7 vdd vss cmfb sense=6

* input common mode, 2 x 250 kOhm so the filter follows its source's 0.7 V
xrcp inp vref vss rhigh w=0.5u l=90u
xrcn inn vref vss rhigh w=0.5u l=90u

* integrating capacitors with their lead resistors
* Sized on the extracted array: C2 sets the cutoff, which spans -20% (ss,
* 1.08 V, 85 C) to +17% (ff, 1.32 V, -40 C) of nominal, and C1 centres Q on
* 0.707 over the five corners (0.68 to 0.74 on the ac bench).
* The rppd leads (about 140 and 170 Ohm) cancel the units' excess phase.
* The node-2 lead moves the code-7 cutoff and Q most, and was set on the ac
* bench at ss, -40 C for the cutoff ratio; the node-1 lead keeps its RC with C1.
xc1p n1p c1p cap_cmim w=41.8u l=41.8u
xc1n n1n c1n cap_cmim w=41.8u l=41.8u
xr1p c1p vss vss rppd w=4u l=1.88u
xr1n c1n vss vss rppd w=4u l=1.88u
xc2p outp c2p cap_cmim w=62.4u l=62.4u
xc2n outn c2n cap_cmim w=62.4u l=62.4u
xr2p c2p vss vss rppd w=8u l=5u
xr2n c2n vss vss rppd w=8u l=5u

* estimated wiring of the two nodes across four arrays
xw1p n1p vss cparasitic c=40f
xw1n n1n vss cparasitic c=40f
xw2p outp vss cparasitic c=30f
xw2n outn vss cparasitic c=30f
.ends biquad
