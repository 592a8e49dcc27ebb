* gm_array: one programmable cell, eight units and an edge dummy at each end
* Drawn by layout/gm_array.py; the extracted layout carries its wiring.
.include gm_unit.spice
.include unit_enable.spice
.subckt gm_array inp inn outp outn vbn vbp vcmfb en0 en1 en2 en3 en4 en5 en6 en7 vdd vss

* edge dummies, every bias gate railed off
xedge0 vss vss vss vss vss vss vdd vdd vdd vss gm_unit

* unit 0
xen0 en0 vbn vbp vcmfb vtail0 vdummy0 vload0 vcm0 vdd vss unit_enable
xu0 inp inn outp outn vtail0 vdummy0 vload0 vcm0 vdd vss gm_unit

* unit 1
xen1 en1 vbn vbp vcmfb vtail1 vdummy1 vload1 vcm1 vdd vss unit_enable
xu1 inp inn outp outn vtail1 vdummy1 vload1 vcm1 vdd vss gm_unit

* unit 2
xen2 en2 vbn vbp vcmfb vtail2 vdummy2 vload2 vcm2 vdd vss unit_enable
xu2 inp inn outp outn vtail2 vdummy2 vload2 vcm2 vdd vss gm_unit

* unit 3
xen3 en3 vbn vbp vcmfb vtail3 vdummy3 vload3 vcm3 vdd vss unit_enable
xu3 inp inn outp outn vtail3 vdummy3 vload3 vcm3 vdd vss gm_unit

* unit 4
xen4 en4 vbn vbp vcmfb vtail4 vdummy4 vload4 vcm4 vdd vss unit_enable
xu4 inp inn outp outn vtail4 vdummy4 vload4 vcm4 vdd vss gm_unit

* unit 5
xen5 en5 vbn vbp vcmfb vtail5 vdummy5 vload5 vcm5 vdd vss unit_enable
xu5 inp inn outp outn vtail5 vdummy5 vload5 vcm5 vdd vss gm_unit

* unit 6
xen6 en6 vbn vbp vcmfb vtail6 vdummy6 vload6 vcm6 vdd vss unit_enable
xu6 inp inn outp outn vtail6 vdummy6 vload6 vcm6 vdd vss gm_unit

* unit 7
xen7 en7 vbn vbp vcmfb vtail7 vdummy7 vload7 vcm7 vdd vss unit_enable
xu7 inp inn outp outn vtail7 vdummy7 vload7 vcm7 vdd vss gm_unit

* edge dummy
xedge1 vss vss vss vss vss vss vdd vdd vdd vss gm_unit

.ends gm_array
