* comparator: StrongARM latch and set-reset latch, decision = 1 when inp > inn at the strobe
.subckt comparator inp inn strobe decision vdd vss

* input pair, WL = 80 um2 each: sigma Vth 0.44 mV a device, 0.62 mV for the pair
* L = 2u holds the kit's length mismatch to 0.1% of the current.
xip sp inp tail vss sg13_lv_nmos w=40u l=2u ng=8
xin sn inn tail vss sg13_lv_nmos w=40u l=2u ng=8

* tail switch, weak on purpose
* With a strong tail (w = 10u, l = 0.5u) the pair's channel formed at once,
* and the drains' share of its charge lifted sp and sn above vdd. The pair
* then left saturation early, and a threshold step on one latch NMOS reached
* the input at 0.56 of its size. With this tail the pair integrates first and
* that share is 0.13, at the cost of a slower decision (5 mV steps on one
* gate at ss_1p08V_m40C).
xtail tail strobe vss vss sg13_lv_nmos w=0.5u l=2u

* cross-coupled pairs
xlnp lp ln sp vss sg13_lv_nmos w=8u l=1u
xlnn ln lp sn vss sg13_lv_nmos w=8u l=1u
xlpp lp ln vdd vdd sg13_lv_pmos w=4u l=1u
xlpn ln lp vdd vdd sg13_lv_pmos w=4u l=1u

* precharge
xrsp sp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsn sn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xrlp lp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xrln ln strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* output inverters, the first switching well below mid-supply
* lp and ln fall together far below mid-supply before they part. Inverters
* at mid-supply began to switch there, so the set-reset latch's state loaded
* the two sides unequally and the offset moved with the previous decision.
* The second inverter gives the latch sharp edges. Fed straight from the slow
* first one, a NOR latch stopped ngspice with "timestep too small" as it
* flipped, in four of the 40 samples of the comparator bench at ss_1p08V_m40C.
xisn lpb lp vss vss sg13_lv_nmos w=1u l=0.13u
xisp lpb lp vdd vdd sg13_lv_pmos w=0.22u l=1u
xirn lnb ln vss vss sg13_lv_nmos w=1u l=0.13u
xirp lnb ln vdd vdd sg13_lv_pmos w=0.22u l=1u
xs2n set_b lpb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p set_b lpb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2n reset_b lnb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2p reset_b lnb vdd vdd sg13_lv_pmos w=1u l=0.13u

* set-reset latch, two NAND gates on active-low set and reset
* Each NAND's own input drives the NMOS at vss, so the node between the two
* NMOS sits at vss while set_b and reset_b are high.
xnq1 nq set_b vss vss sg13_lv_nmos w=1u l=0.13u
xnq2 decision decision_b nq vss sg13_lv_nmos w=1u l=0.13u
xpq1 decision set_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq2 decision decision_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb1 nb reset_b vss vss sg13_lv_nmos w=1u l=0.13u
xnb2 decision_b decision nb vss sg13_lv_nmos w=1u l=0.13u
xpb1 decision_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb2 decision_b decision vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comparator
