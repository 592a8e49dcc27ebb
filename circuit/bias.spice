* bias: cascode NMOS mirror from the PTAT input, PMOS mirror for vbp
* Every mirror device repeats the geometry of the device it serves (unit tail
* w = 3u l = 8u, unit load w = 0.6u l = 4u, follower w = 2u l = 1u), so that
* narrow-width effects cancel. 10 uA in gives 2.5 uA a unit tail.
.subckt bias ibias vbn vbp vbn_cmfb vbn_follower vdd vss

* input lead, about 150 Ohm, so that the input pin and vbn are two nets
xrin ibias vbn vss rppd w=2u l=1u

* reference, four unit tails in parallel
* The cascode holds their drains near 0.3 V, where the unit tails sit.
xref nref vbn vss vss sg13_lv_nmos w=3u l=8u m=4
xrefc vbn vcasc nref vss sg13_lv_nmos w=4u l=1u

* cascode gate, 2.5 uA into a narrow diode about 0.35 V above the reference's Vgs
xcasd vcasc vcasc vss vss sg13_lv_nmos w=0.3u l=8u
xcasp vcasc vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4

* PMOS diode, four unit loads at 0.625 uA each
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xpn n1 vbn vss vss sg13_lv_nmos w=3u l=8u
xpnc vbp vcasc n1 vss sg13_lv_nmos w=1u l=1u

* common-mode amplifiers' bias, one unit tail's current into its own diode
xcmp vbn_cmfb vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xcmd vbn_cmfb vbn_cmfb vss vss sg13_lv_nmos w=3u l=8u

* followers' bias, 10 uA into the diode they scale from
xfp vbn_follower vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=16
xfd vbn_follower vbn_follower vss vss sg13_lv_nmos w=2u l=1u
.ends bias
