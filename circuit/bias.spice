* bias: PTAT reference, untrimmed copy for the followers, trimmed lines for the units
* Every mirror device repeats the geometry of the device it serves (unit tail
* w = 3u l = 8u, unit load w = 0.6u l = 4u, cmfb slice sink w = 0.75u l = 8u,
* follower w = 2u l = 1u), so that narrow-width effects cancel. 10 uA in gives
* 2.5 uA a unit tail at trim code 12.
.subckt bias ibias trim0 trim1 trim2 trim3 trim4 cal vbn vbp vbn_cmfb vbn_follower vdd vss

* reference, four unit tails in parallel
* A diode cascoded at its own gate did not fit: at ff, 85 C its Vgs of 0.37 V
* is less than its Vdsat of 0.25 V plus a cascode's 0.18 V.
xref ibias ibias vss vss sg13_lv_nmos w=3u l=8u m=4

* untrimmed current, the cascoded quarter copy of the reference as before
* It feeds a weak-inversion PMOS diode (Vsg 0.42 V at tt) in place of the
* unit-load diode. At ss, 1.08 V, 85 C the unit-load diode left the cascode
* 19 mV of Vds, and this one leaves it its Vdsat and 57 mV.
xpn n1 ibias vss vss sg13_lv_nmos w=3u l=8u
xpnc vbu vcasc n1 vss sg13_lv_nmos w=8u l=1u
xpu vbu vbu vdd vdd sg13_lv_pmos w=12u l=8u m=4

* cascode gate, 2.5 uA from a copy of the reference into a quarter-width
* copy of a reference device
* The gate must come from neither vbu nor vbp. Mirrored from vbu, the branch
* biased its own cascode and after a supply ramp at ss, 1.08 V, -40 C crept
* towards a second state near zero current. Mirrored from vbp, it closed a
* loop through the DAC, and the operating points of the startup and mismatch
* decks fell back to a transient one.
* xcasu and xcasp are eight unit loads, at Vsg 0.60 V and Vdsat 0.24 V at
* ss, 1.08 V, 85 C (oppoint bench, trim 31). Four left xcasp 54 mV over its
* Vdsat there, and eight leave it 116 mV. More would raise vcasc and take
* margin from xpnc, which keeps 58 mV there.
xcasn vcasu ibias vss vss sg13_lv_nmos w=3u l=8u
xcasu vcasu vcasu vdd vdd sg13_lv_pmos w=0.6u l=4u m=8
xcasp vcasc vcasu vdd vdd sg13_lv_pmos w=0.6u l=4u m=8
xcasd vcasc vcasc vss vss sg13_lv_nmos w=0.75u l=8u

* followers' bias, 10 uA into the diode they scale from, before the trim
xfp vbn_follower vbu vdd vdd sg13_lv_pmos w=12u l=8u m=16
xfd vbn_follower vbn_follower vss vss sg13_lv_nmos w=2u l=1u

* trim DAC
* Legs of 1 to 16 LSB, always-on 26, nominal 38 (code 12), so the range is
* 0.68 to 1.50 times nominal. An LSB is an NMOS of w = 0.5u l = 8u in weak
* inversion at its 66 nA (Vdsat 0.13 V at tt, 0.16 V at 85 C), and a leg of
* k LSB is k such fingers behind k switch fingers. The legs are not
* cascoded, because vbp falls to 0.28 V at ss, 85 C and code 31.
* An off leg is steered to vdd rather than left on an open switch: in the
* operating point at ff, 85 C an off switch leaked 50 nA from vbp, 2% of the
* current.
xleg0 l0 vdac vss vss sg13_lv_nmos w=0.5u l=8u ng=1
xleg1 l1 vdac vss vss sg13_lv_nmos w=1u l=8u ng=2
xleg2 l2 vdac vss vss sg13_lv_nmos w=2u l=8u ng=4
xleg3 l3 vdac vss vss sg13_lv_nmos w=4u l=8u ng=8
xleg4 l4 vdac vss vss sg13_lv_nmos w=8u l=8u ng=16
xlegf lf vdac vss vss sg13_lv_nmos w=13u l=8u ng=26
xsw0 vbp trim0 l0 vss sg13_lv_nmos w=0.3u l=2u ng=1
xdump0 l0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsw1 vbp trim1 l1 vss sg13_lv_nmos w=0.6u l=2u ng=2
xdump1 l1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsw2 vbp trim2 l2 vss sg13_lv_nmos w=1.2u l=2u ng=4
xdump2 l2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsw3 vbp trim3 l3 vss sg13_lv_nmos w=2.4u l=2u ng=8
xdump3 l3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsw4 vbp trim4 l4 vss sg13_lv_nmos w=4.8u l=2u ng=16
xdump4 l4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xswf vbp vdd lf vss sg13_lv_nmos w=7.8u l=2u ng=26

* DAC gate from a replica of code 12
* An NMOS of this kit moves its current by 20 to 30% a volt of Vds, and vbp
* sits 0.4 V above the legs' Vgs at ff, -40 C, so a diode reference would
* miss by several percent. The replica takes the untrimmed current, and the
* amplifier holds its drain at vbp, so the legs carry exact fractions of it
* at every code. The 500 kOhm resistor lowers the replica drain's gain for a
* phase margin and carries only the amplifier's offset, a few nA.
xpm vrep vbu vdd vdd sg13_lv_pmos w=12u l=8u m=4
xrep vrepd vdac vss vss sg13_lv_nmos w=19u l=8u ng=38
xrsw vrep vdd vrepd vss sg13_lv_nmos w=11.4u l=2u ng=38
xrd vrep vbp vss rhigh w=0.5u l=184u

* error amplifier, PMOS pair on vrep and vbp, 0.1 uA
* vbp above vrep means the replica sinks too much, so vdac falls. vbp also
* moves with vdac, in the other sense and without the mirror's pole, so
* vdac carries 2 pF to hold the crossover well below that pole. Without it
* a transient of trim steps oscillated near 2.3 MHz at ss, 85 C and at
* ff, -40 C.
xat atail vbu vdd vdd sg13_lv_pmos w=2u l=8u
xa1 am vrep atail vdd sg13_lv_pmos w=8u l=2u
xa2 vdac vbp atail vdd sg13_lv_pmos w=8u l=2u
xam am am vss vss sg13_lv_nmos w=0.5u l=8u
xao vdac am vss vss sg13_lv_nmos w=0.5u l=8u
xcg vdac vss cap_cmim w=36.5u l=36.5u

* start-up
* With vdac too low for the replica to sink the untrimmed current, vrep rises
* towards vdd and the amplifier's pair starves, a second stable state. vrep
* then sources nothing through xst1, xst2 pulls st low and xst3 lifts vdac
* until the replica and the legs conduct. In operation vrep sits at vbp, xst1
* can carry about four times what xst2 sinks, so st sits near vdd and xst3 is
* off. xst1 sensed vbp before; in gmin stepping xrd held vbp near 0.58 V in
* that state, the start-up stayed half off, and the whole circuit's operating
* point at ss, -40 C took 878 Newton iterations against 511 with xst1 on
* vrep (mismatch sample 1, code 0, ngspice's 50 iterations a gmin step).
xst1 st vrep vdd vdd sg13_lv_pmos w=0.6u l=4u m=2
xst2 st ibias st2 vss sg13_lv_nmos w=0.5u l=8u
xst2b st2 ibias vss vss sg13_lv_nmos w=0.5u l=8u
xst3 vdac st vdd vdd sg13_lv_pmos w=0.5u l=4u

* PMOS diode, four unit loads at 0.625 uA each at code 12
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4

* harmonic correction
* While cal is high a slice of 1/24 of the diode's W/L (six unit loads in
* series) joins it, so every mirrored current is 1.042 times lower. When
* cal falls at the end of the search the currents rise by that ratio.
xcs1 cs1 vbp vdd vdd sg13_lv_pmos w=0.6u l=4u
xcs2 cs2 vbp cs1 vdd sg13_lv_pmos w=0.6u l=4u
xcs3 cs3 vbp cs2 vdd sg13_lv_pmos w=0.6u l=4u
xcs4 cs4 vbp cs3 vdd sg13_lv_pmos w=0.6u l=4u
xcs5 cs5 vbp cs4 vdd sg13_lv_pmos w=0.6u l=4u
xcs6 cs6 vbp cs5 vdd sg13_lv_pmos w=0.6u l=4u
xcsw vbp cal cs6 vss sg13_lv_nmos w=1u l=1u

* unit tail line, four unit tails' current into its own diode
* vbn has its own diode rather than a lead from the input pin: an rppd lead
* between the two stopped transients at ss with "timestep too small" on the
* pin, which the bench drives from an ideal current source. The diode runs
* at 10 uA because the 32 pass gates that are off at any code leak about
* 0.35 uA from vbn at ff, 85 C.
xtp vbn vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=16
xtd vbn vbn vss vss sg13_lv_nmos w=3u l=8u m=4

* common-mode amplifiers' bias, 2.5 uA into four cmfb slice sinks in parallel
* The sinks' drains sit on the cmfb outputs, 0.17 V above this diode at tt
* and 0.35 V at ff, 1.32 V, 85 C, which lifted their current 5.5% and 12%
* above the unit loads' share. The diode is 7.6 um long against their 8 um,
* so that the sinks' excess is taken out at tt.
xcmp vbn_cmfb vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=4
xcmd vbn_cmfb vbn_cmfb vss vss sg13_lv_nmos w=0.75u l=7.6u m=4
.ends bias
