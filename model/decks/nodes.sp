model node run: fixed load of each integrating node, and the output followers' response and noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/biquad.spice
.param clocked=0 code=7
.include @ROOT@/benches/torgm_env.spice
* bias at the trim's reset code 12 (01100)
xbias ibias 0 0 vdd vdd 0 0 vbn vbp vbn_cmfb vbn_follower vdd 0 bias
vref vref 0 0.7

* node 1: C1 with its lead and wiring, and the common-mode sense
* The sense loop is open here, so its output is held by a source. The
* differential admittance of the sense gates does not depend on it.
vn1p n1p 0 dc 0.7 ac 0.5
vn1n n1n 0 dc 0.7 ac -0.5
xnode1p n1p 0 node1_cap
xnode1n n1n 0 node1_cap
* the calibration cell's outputs, off as in normal mode
xcal 0 0 vref n1p n1n vbn vbp vdd 0 vdd 0 cal_cell
xcm1 n1p n1n vref cm1 vbn_cmfb vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 cmfb sense=1 ratio=3
vcm1 cm1 0 {vdd-0.45}

* node 2: C2 with its lead and wiring, the sense, and the followers into
* their wiring and the 5 pF loads of torgm_env.spice
vn2p n2p 0 dc 0.7 ac 0.5
vn2n n2n 0 dc 0.7 ac -0.5
xnode2p n2p 0 node2_cap
xnode2n n2n 0 node2_cap
xcm2 n2p n2n vref cm2 vbn_cmfb vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 cmfb sense=6 ratio=2
vcm2 cm2 0 {vdd-0.45}
* the calibration comparator's gates, its strobe held low
xcmp n2p n2n 0 decision vdd 0 comparator
xfolp n2p outp outp vbn_follower vdd 0 follower
xfoln n2n outn outn vbn_follower vdd 0 follower
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

.control
set wr_singlescale
ac dec 50 100 40e6
let y1 = -(i(vn1p) - i(vn1n))
let y2 = -(i(vn2p) - i(vn2n))
let hf = (v(outp) - v(outn)) / (v(n2p) - v(n2n))
wrdata nodes_ac.txt y1 y2 hf
noise v(outp, outn) vn2p dec 50 100 4e6
setplot noise1
wrdata follower_noise.txt onoise_spectrum
.endc
.end
