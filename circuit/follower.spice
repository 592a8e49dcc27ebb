* follower: two-stage Miller amplifier, joined as a unity-gain buffer by the level above
* vbn is the gate of a w = 2u, l = 1u diode at ibias; tail and sink are copies of it.
.subckt follower in fb out vbn vdd vss

* input pair, 5 uA each at gm/ID 26, WL = 24 um2 for offset
* The first-stage output is the drain on in, so out follows in.
xm1 n1 in tail vss sg13_lv_nmos w=24u l=1u ng=4
xm2 nd fb tail vss sg13_lv_nmos w=24u l=1u ng=4

* mirror load, gm/ID 13
* A short, small mirror keeps its pole-zero pair near 200 MHz and its Vsg low
* for the pair's headroom at ss and -40 C.
xm3 nd nd vdd vdd sg13_lv_pmos w=6u l=0.8u ng=2
xm4 n1 nd vdd vdd sg13_lv_pmos w=6u l=0.8u ng=2

* tail, one reference device (10 uA)
xmt tail vbn vss vss sg13_lv_nmos w=2u l=1u

* second stage, ten reference devices (110 uA at 0.7 V out)
* A short output device keeps the gate load on n1 small, which sets the
* second pole and most of the margin's spread over the cap corners.
xm5 out n1 vdd vdd sg13_lv_pmos w=100u l=0.15u ng=10
xms out vbn vss vss sg13_lv_nmos w=20u l=1u ng=10

* Miller compensation, 0.63 pF with a 1.5 kOhm nulling resistor
xcc n1 nc cap_cmim w=20.5u l=20.5u
xrz nc out vss rppd w=1u l=5.5u
.ends follower
