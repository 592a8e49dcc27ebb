* cmfb: continuous-time common-mode feedback of one integrating node
* sense scales the sense pairs and ratio the output slices (node 1: 1 and 3,
* node 2: 6 and 2, with a third of the units and twice the capacitance).
.subckt cmfb outp outn vref cmfb vbn en0 en1 en2 en3 en4 en5 en6 en7 vdd vss sense=1 ratio=1

* differential-difference sense, 1.25 uA a device per unit of sense (gm/ID about 14)
* The sense current moves the standing current of eight slices by a third on
* node 1 and three times over on node 2, more than the 10 to 20% load error
* seen at ff, 85 C at code 7.
xtaila ta vbn vss vss sg13_lv_nmos w={0.75u*sense} l=8u m=4
xtailb tb vbn vss vss sg13_lv_nmos w={0.75u*sense} l=8u m=4
xa1 sx outp ta vss sg13_lv_nmos w={1u*sense} l=1u
xa2 sy vref ta vss sg13_lv_nmos w={1u*sense} l=1u
xb1 sx outn tb vss sg13_lv_nmos w={1u*sense} l=1u
xb2 sy vref tb vss sg13_lv_nmos w={1u*sense} l=1u

* weak-inversion PMOS diodes keep the sense drains near vdd - 0.5 V, well clear
* of the sense sources at 0.3 V; the currents are folded onto cmfb from there
xdx sx sx vdd vdd sg13_lv_pmos w={2u*sense} l=1u
xdy sy sy vdd vdd sg13_lv_pmos w={2u*sense} l=1u
xmx cmfb sx vdd vdd sg13_lv_pmos w={2u*sense} l=1u
xmy fy sy vdd vdd sg13_lv_pmos w={2u*sense} l=1u
xfd fy fy vss vss sg13_lv_nmos w={1u*sense} l=2u
xfm cmfb fy vss vss sg13_lv_nmos w={1u*sense} l=2u

* output diode in eight slices, one for each unit enable
* A slice is ratio unit-load devices at 0.625 uA each, so the mirror ratio
* and the pole on cmfb stay the same at every code. A slice drives the vcm
* gates and pass gates of three units on node 1, and at code 0 the off
* units' pass gates too (370 fF), so a single diode would put that pole near
* 1.8 MHz, under the loop's 3 MHz crossover at ff, -40 C. ratio diodes a
* slice raise the pole and lower the crossover by about that factor.

* slice 0
xinvn0 enb0 en0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp0 enb0 en0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw0 s0 enb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd0 cmfb cmfb s0 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk0 cmfb en0 k0 vss sg13_lv_nmos w=2u l=0.5u
xs0 k0 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 1
xinvn1 enb1 en1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp1 enb1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw1 s1 enb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1 cmfb cmfb s1 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk1 cmfb en1 k1 vss sg13_lv_nmos w=2u l=0.5u
xs1 k1 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 2
xinvn2 enb2 en2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp2 enb2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw2 s2 enb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2 cmfb cmfb s2 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk2 cmfb en2 k2 vss sg13_lv_nmos w=2u l=0.5u
xs2 k2 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 3
xinvn3 enb3 en3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp3 enb3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw3 s3 enb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3 cmfb cmfb s3 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk3 cmfb en3 k3 vss sg13_lv_nmos w=2u l=0.5u
xs3 k3 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 4
xinvn4 enb4 en4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp4 enb4 en4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw4 s4 enb4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd4 cmfb cmfb s4 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk4 cmfb en4 k4 vss sg13_lv_nmos w=2u l=0.5u
xs4 k4 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 5
xinvn5 enb5 en5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp5 enb5 en5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw5 s5 enb5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd5 cmfb cmfb s5 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk5 cmfb en5 k5 vss sg13_lv_nmos w=2u l=0.5u
xs5 k5 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 6
xinvn6 enb6 en6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp6 enb6 en6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw6 s6 enb6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd6 cmfb cmfb s6 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk6 cmfb en6 k6 vss sg13_lv_nmos w=2u l=0.5u
xs6 k6 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

* slice 7
xinvn7 enb7 en7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp7 enb7 en7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw7 s7 enb7 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd7 cmfb cmfb s7 vdd sg13_lv_pmos w=0.6u l=4u m={ratio}
xk7 cmfb en7 k7 vss sg13_lv_nmos w=2u l=0.5u
xs7 k7 vbn vss vss sg13_lv_nmos w=0.75u l=8u m={ratio}

.ends cmfb
