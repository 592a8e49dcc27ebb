model filter run: the whole circuit's differential response at every code
.include @HEADER@
.include @NETLIST@
.param clocked=0 code=0
.include @ROOT@/circuit/biquad.spice
.include @ROOT@/build/torgm_static.spice
.include @ROOT@/benches/torgm_ctrl_static.spice
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @ROOT@/benches/torgm_env.spice

* differential input at 0.7 V from 1 kOhm a side
vsp sp 0 dc 0.7 ac 0.5
vsn sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* as in the ac bench: gmin stepping first in steps of 3 of at most 12
* iterations, KLU, code pins
* switched with alter
.option noopiter klu gminfactor=3 itl2=12
.control
set wr_singlescale
save v(outp) v(outn) v(xdut.n2p) v(xdut.n2n)
let vddv = @vdd[dc]
set vddval = $&vddv
foreach c 0 1 2 3 4 5 6 7
  let bits = vector(3)
  let bits[0] = $c % 2
  let bits[1] = floor($c / 2) % 2
  let bits[2] = floor($c / 4)
  foreach b 0 1 2
    if bits[$b] = 1
      alter vcode$b dc = $vddval
    else
      alter vcode$b dc = 0
    end
  end
  ac dec 40 10e3 12e6
  let h = v(outp) - v(outn)
  let h2 = v(xdut.n2p) - v(xdut.n2n)
  set file = "filter_c$c"
  wrdata $file h h2
end
.endc
.end
