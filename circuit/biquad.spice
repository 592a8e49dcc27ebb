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
* Totals a side, devices and wiring included: C2 = 6.26 pF, and C1 = 3.69 pF
* for C1/C2 = 0.5 (1 + 6/A0) at the measured unit A0 of 34, with devices
* taken as 0.55 pF on node 1 and 0.30 pF on node 2. The unit bench read the
* input capacitance at half then; the devices add about 0.97 and 0.51 pF,
* so C1/C2 is about 0.63 and Q about 4% high, within its window.
* The rppd leads (120 and 62 Ohm) cancel the units' excess phase. Set from
* the 1.3 degrees of lag at 4 MHz alone (295 and 154 Ohm) they overcorrected
* the cutoff at code 7 by 1.7% at ss, so they were trimmed to 0.4 of that
* on the ac bench at ss, where the cutoff ratio is judged.
xc1p n1p c1p cap_cmim w=45.7u l=45.7u
xc1n n1n c1n cap_cmim w=45.7u l=45.7u
xr1p c1p vss vss rppd w=4u l=1.55u
xr1n c1n vss vss rppd w=4u l=1.55u
xc2p outp c2p cap_cmim w=63u l=63u
xc2n outn c2n cap_cmim w=63u l=63u
xr2p c2p vss vss rppd w=8u l=1.64u
xr2n c2n vss vss rppd w=8u l=1.64u

* estimated wiring of the two nodes across four arrays
xw1p n1p vss cparasitic c=40f
xw1n n1n vss cparasitic c=40f
xw2p outp vss cparasitic c=30f
xw2n outn vss cparasitic c=30f
.ends biquad
