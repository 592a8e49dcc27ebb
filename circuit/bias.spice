* bias: cascode NMOS mirror from the PTAT input, PMOS mirror for vbp
* Every mirror device repeats the geometry of the device it serves (unit tail
* w = 3u l = 8u, unit load w = 0.6u l = 4u, cmfb slice sink w = 0.75u l = 8u,
* follower w = 2u l = 1u), so that narrow-width effects cancel. 10 uA in gives 2.5 uA a unit tail.
.subckt bias ibias vbn vbp vbn_cmfb vbn_follower vdd vss

* reference, four unit tails in parallel
* A diode cascoded at its own gate did not fit: at ff, 85 C its Vgs of 0.37 V
* is less than its Vdsat of 0.25 V plus a cascode's 0.18 V.
xref ibias ibias vss vss sg13_lv_nmos w=3u l=8u m=4

* cascode gate, 2.5 uA into a quarter-width copy of a reference device
* It holds the drain of the mirror below near the reference's own drain
* voltage, and being the same device it tracks over process and temperature.
xcasd vcasc vcasc vss vss sg13_lv_nmos w=0.75u l=8u
xcasp vcasc vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4

* PMOS diode, four unit loads at 0.625 uA each, fed by a cascoded mirror
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xpn n1 ibias vss vss sg13_lv_nmos w=3u l=8u
xpnc vbp vcasc n1 vss sg13_lv_nmos w=8u l=1u

* unit tail line, four unit tails' current into its own diode
* vbn has its own diode rather than a lead from the input pin: an rppd lead
* between the two stopped transients at ss with "timestep too small" on the
* pin, which the bench drives from an ideal current source. The diode runs
* at 10 uA because the 32 pass gates that are off at any code leak about
* 0.35 uA from vbn at ff, 85 C.
xtp vbn vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=16
xtd vbn vbn vss vss sg13_lv_nmos w=3u l=8u m=4

* common-mode amplifiers' bias, 2.5 uA into four cmfb slice sinks in parallel
xcmp vbn_cmfb vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xcmd vbn_cmfb vbn_cmfb vss vss sg13_lv_nmos w=0.75u l=8u m=4

* followers' bias, 10 uA into the diode they scale from
xfp vbn_follower vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=16
xfd vbn_follower vbn_follower vss vss sg13_lv_nmos w=2u l=1u
.ends bias
