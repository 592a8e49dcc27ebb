* unit_enable: bias gates of one unit, passed when en is high, railed when low
.subckt unit_enable en vbn vbp vcmfb vtail vdummy vload vcm vdd vss

* enable inverter
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* Pass gates are L = 1 um: a short sg13_lv device has too high a threshold
* to pass a 0.3 to 0.6 V bias line at ss, -40 C.

* tail gate: vbn when on, vss when off
xtn vtail en vbn vss sg13_lv_nmos w=1u l=1u
xtp vtail enb vbn vdd sg13_lv_pmos w=1u l=1u
xtoff vtail enb vss vss sg13_lv_nmos w=0.5u l=1u

* dummy tail gate: vss when on, vbn when off
xdn vdummy enb vbn vss sg13_lv_nmos w=1u l=1u
xdp vdummy en vbn vdd sg13_lv_pmos w=1u l=1u
xdoff vdummy en vss vss sg13_lv_nmos w=0.5u l=1u

* fixed load gate: vbp when on, vdd when off
xln vload en vbp vss sg13_lv_nmos w=1u l=1u
xlp vload enb vbp vdd sg13_lv_pmos w=1u l=1u
xloff vload en vdd vdd sg13_lv_pmos w=0.5u l=1u

* common-mode load gate: vcmfb when on, vdd when off
xcn vcm en vcmfb vss sg13_lv_nmos w=1u l=1u
xcp vcm enb vcmfb vdd sg13_lv_pmos w=1u l=1u
xcoff vcm en vdd vdd sg13_lv_pmos w=0.5u l=1u
.ends unit_enable
