supply bench: supply current at code 7 with the clock running
.param clocked=1 code=7
.include ../circuit/biquad.spice
.include ../circuit/torgm.spice
.include torgm_env.spice

vsp sp 0 dc 0.7
vsn sn 0 dc 0.7
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

vmeter vdd vddi 0
xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vddi 0 torgm

* The supply source also feeds the bench's bias current, so the current is
* taken at the circuit's own pin through a 0 V meter.
* Clock edges cost most of a transient's time points, so the transient
* decks take ngspice's default reltol and a looser truncation check.
.option reltol=1e-3 trtol=20
* Newton from zero never converges on the whole circuit, so the operating
* point starts with gmin stepping.
.option noopiter gminfactor=3 itl2=12

* The average takes eight clock periods after eight. In a 6 us run at
* tt_1p20V_27C each period from the third on read 458.60 uA within 0.01 uA,
* and a few of them 0.65 uA lower, so the 2 to 6 us average was 0.15 uA lower.
.control
save i(vmeter)
tran 1n 2u 0 5n
meas tran idd avg i(vmeter) from=1u to=2u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
