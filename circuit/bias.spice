* bias: cascode NMOS mirror from the PTAT input, PMOS mirror for vbp
* Every mirror device repeats the geometry of the device it serves (unit tail
* w = 3u l = 8u, unit load w = 0.6u l = 4u, cmfb slice sink w = 0.75u l = 8u,
* follower w = 2u l = 1u), so that narrow-width effects cancel. 10 uA in gives 2.5 uA a unit tail.
.subckt bias ibias vbn vbp vbn_cmfb vbn_follower vdd vss

* reference, four unit tails in parallel, diode-connected through a cascode
* The cascode holds their drains near the unit tails' 0.28 to 0.3 V.
xref nref ibias vss vss sg13_lv_nmos w=3u l=8u m=4
xrefc ibias vcasc nref vss sg13_lv_nmos w=8u l=1u

* cascode gate, 2.5 uA into a narrow diode, setting the cascoded drains near
* 0.26 V so the cascodes keep 70 mV of margin at ss, -40 C
xcasd vcasc vcasc vss vss sg13_lv_nmos w=0.6u l=8u
xcasp vcasc vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4

* PMOS diode, four unit loads at 0.625 uA each
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xpn n1 ibias vss vss sg13_lv_nmos w=3u l=8u
xpnc vbp vcasc n1 vss sg13_lv_nmos w=4u l=1u

* unit tail line, one unit tail's current into its own cascoded diode
* vbn has its own diode rather than a lead from the input pin: an rppd lead
* between the two stopped transients at ss with "timestep too small" on the
* pin, which the bench drives from an ideal current source.
xtp vbn vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xtc vbn vcasc ntail vss sg13_lv_nmos w=2u l=1u
xtd ntail vbn vss vss sg13_lv_nmos w=3u l=8u

* common-mode amplifiers' bias, 2.5 uA into four cmfb slice sinks in parallel
xcmp vbn_cmfb vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xcmd vbn_cmfb vbn_cmfb vss vss sg13_lv_nmos w=0.75u l=8u m=4

* followers' bias, 10 uA into the diode they scale from
xfp vbn_follower vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=16
xfd vbn_follower vbn_follower vss vss sg13_lv_nmos w=2u l=1u
.ends bias
