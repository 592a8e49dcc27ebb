* gm_unit: unit transconductor with its capacitance dummy pair
* Positive sense: the pair device on inp drains outn, so outp rises with inp - inn.
.subckt gm_unit inp inn outp outn vtail vdummy vload vcm vdd vss

* input pair, gm = 15.5 uS at 1.3 uA (gm/ID 12), WL = 6 um2 for offset
xmp outn inp tail vss sg13_lv_nmos w=1.5u l=4u
xmn outp inn tail vss sg13_lv_nmos w=1.5u l=4u

* tail, 2.5 uA at gm/ID about 7, WL = 24 um2 for the spread of unit gm
xmt tail vtail vss vss sg13_lv_nmos w=3u l=8u

* loads, half on vbp and half on vcmfb so the common-mode loop can slew a node
* 0.625 uA each at gm/ID about 8, L = 4 um for output resistance
xlbp outp vload vdd vdd sg13_lv_pmos w=0.6u l=4u
xlcp outp vcm vdd vdd sg13_lv_pmos w=0.6u l=4u
xlbn outn vload vdd vdd sg13_lv_pmos w=0.6u l=4u
xlcn outn vcm vdd vdd sg13_lv_pmos w=0.6u l=4u

* dummy pair, the same devices as the input pair with drains on vdd
* It conducts only while the unit is off, so the input capacitance holds.
xdp vdd inp dtail vss sg13_lv_nmos w=1.5u l=4u
xdn vdd inn dtail vss sg13_lv_nmos w=1.5u l=4u
xdt dtail vdummy vss vss sg13_lv_nmos w=3u l=8u
.ends gm_unit
