* cal_cell: four calibration units on node 1 and their +-20 mV square stimulus
.include gm_unit.spice
.include unit_enable.spice
.subckt cal_cell stim_p stim_n vref outp outn vbn vbp vcmfb en vdd vss

* units, the same devices as an array unit, wired like the input cell
xen0 en vbn vbp vcmfb vtail0 vdummy0 vload0 vcm0 vdd vss unit_enable
xu0 gp gn outp outn vtail0 vdummy0 vload0 vcm0 vdd vss gm_unit
xen1 en vbn vbp vcmfb vtail1 vdummy1 vload1 vcm1 vdd vss unit_enable
xu1 gp gn outp outn vtail1 vdummy1 vload1 vcm1 vdd vss gm_unit
xen2 en vbn vbp vcmfb vtail2 vdummy2 vload2 vcm2 vdd vss unit_enable
xu2 gp gn outp outn vtail2 vdummy2 vload2 vcm2 vdd vss gm_unit
xen3 en vbn vbp vcmfb vtail3 vdummy3 vload3 vcm3 vdd vss unit_enable
xu3 gp gn outp outn vtail3 vdummy3 vload3 vcm3 vdd vss gm_unit

* string bias gates, vbn and vbp when en is high, railed off when low
xsen en vbn vbp vcmfb vsink vsinkd vsource vsourcecm vdd vss unit_enable

* stimulus string, 3.75 uA through two 5.3 kOhm halves centred on vref
* Six unit loads source the current. The sink is three pairs of stacked unit
* tails, a little narrower. In operating points at the five corners a single
* tail at the string's 0.68 V carried 5 to 8% more than a unit load's share,
* a stacked pair 3.0 to 4.3%. What the two miss by flows into vref's
* 125 kOhm. xskoff opens the sink's source when en is low, because with its
* gates at vss alone the sink leaked about 8 nA into vref at ff, 85 C (1 mV
* on the bias bench).
xsrc tapp vsource vdd vdd sg13_lv_pmos w=0.6u l=4u m=6
xrp tapp vref vss rppd w=1u l=20u
xrn vref tapn vss rppd w=1u l=20u
xsk1a tapn vsink sk1 vss sg13_lv_nmos w=2.92u l=8u
xsk1b sk1 vsink skoff vss sg13_lv_nmos w=2.92u l=8u
xsk2a tapn vsink sk2 vss sg13_lv_nmos w=2.92u l=8u
xsk2b sk2 vsink skoff vss sg13_lv_nmos w=2.92u l=8u
xsk3a tapn vsink sk3 vss sg13_lv_nmos w=2.92u l=8u
xsk3b sk3 vsink skoff vss sg13_lv_nmos w=2.92u l=8u
xskoff skoff en vss vss sg13_lv_nmos w=10u l=0.13u

* gate complements
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xipn stim_pb stim_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xipp stim_pb stim_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn stim_nb stim_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp stim_nb stim_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* stim_p: upper tap to gp, lower tap to gn
xt1n gp stim_p tapp vss sg13_lv_nmos w=8u l=0.13u
xt1p gp stim_pb tapp vdd sg13_lv_pmos w=8u l=0.13u
xt2n gn stim_p tapn vss sg13_lv_nmos w=8u l=0.13u
xt2p gn stim_pb tapn vdd sg13_lv_pmos w=8u l=0.13u

* stim_n: crossed
xt3n gp stim_n tapn vss sg13_lv_nmos w=8u l=0.13u
xt3p gp stim_nb tapn vdd sg13_lv_pmos w=8u l=0.13u
xt4n gn stim_n tapp vss sg13_lv_nmos w=8u l=0.13u
xt4p gn stim_nb tapp vdd sg13_lv_pmos w=8u l=0.13u

* en low: both lines on the centre tap
xt5n gp enb vref vss sg13_lv_nmos w=1u l=0.13u
xt5p gp en vref vdd sg13_lv_pmos w=1u l=0.13u
xt6n gn enb vref vss sg13_lv_nmos w=1u l=0.13u
xt6p gn en vref vdd sg13_lv_pmos w=1u l=0.13u
.ends cal_cell
