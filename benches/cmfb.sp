cmfb bench: loop gain of both common-mode loops at codes 0 and 7
.param clocked=0 code=0
.include ../circuit/biquad.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice

vsp sp 0 dc 0.7
vsn sn 0 dc 0.7
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

* the top level rebuilt from its blocks, each common-mode loop cut between
* the cmfb output and the loads it drives, with a series voltage source and a
* shunt current source at the cut
xctrl clk test_en cal_en code0 code1 code2 decision ie0 ie1 ie2 ie3 ie4 ie5 ie6 ie7 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
+ cal_enable stim_p stim_n strobe trim0 trim1 trim2 trim3 trim4 cal_done vdd 0 torgm_ctrl_static
xbias ibias trim0 trim1 trim2 trim3 trim4 cal_enable vbn vbp vbn_cmfb vbnf vdd 0 bias
xcore inp inn n2p n2n vbn vbp vbn_cmfb ie0 ie1 ie2 ie3 ie4 ie5 ie6 ie7 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
+ cal_enable stim_p stim_n cmfb1 load1 cmfb2 load2 vdd 0 biquad
xcmp n2p n2n strobe decision vdd 0 comparator
xfolp n2p outp outp vbnf vdd 0 follower
xfoln n2n outn outn vbnf vdd 0 follower
vinj1 load1 cmfb1 dc 0 ac 0
vinj2 load2 cmfb2 dc 0 ac 0
iinj1 0 load1 dc 0 ac 0
iinj2 0 load2 dc 0 ac 0

* Middlebrook's double injection. The cmfb output is a diode and the loads
* are gates whose capacitance is comparable with it near the crossover, so
* neither injection alone reads the loop gain: the voltage run gives
* Tv = -v(cmfb)/v(load), the current run Ti = i(cmfb)/i(load) with the
* current into the cmfb side read in the series source, and
* T = (Tv Ti - 1)/(Tv + Ti + 2). load_ratio is |Zcmfb/Zload| at the
* crossover, where a voltage injection alone would be off by that much.
* The first Newton attempt from zero never converged on this circuit, so the
* operating point starts with gmin stepping as in the ac deck.
.option noopiter gminfactor=3 itl2=12
.control
save v(cmfb1) v(load1) v(cmfb2) v(load2) i(vinj1) i(vinj2)
* The code pins are switched with alter, as in the ac bench, rather than
* with alterparam and reset, which read the whole netlist again.
let vddv = @vdd[dc]
foreach c 0 7
  foreach b 0 1 2
    if $c = 7
      alter vcode$b dc = $&vddv
    else
      alter vcode$b dc = 0
    end
  end
  foreach node 1 2
    * voltage injection
    alter vinj$node ac = 1
    alter iinj$node ac = 0
    * 20 points a decade read every phase margin within 0.03 deg of 40 a
    * decade at tt_1p20V_27C and ff_1p32V_m40C.
    ac dec 20 1e3 1e9
    let tv = -v(cmfb$node) / v(load$node)
    set vplot = $curplot

    * current injection
    alter vinj$node ac = 0
    alter iinj$node ac = 1
    ac dec 20 1e3 1e9
    let tv = {$vplot}.tv
    let ti = i(vinj$node) / (1 - i(vinj$node))
    let loop = (tv * ti - 1) / (tv + ti + 2)
    alter iinj$node ac = 0

    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    let ratio = abs((1 + tv) / (1 + ti))
    meas ac ugf when loopdb=0
    meas ac phase find loopph at=ugf
    meas ac zratio find ratio at=ugf
    let pm = 180 + phase
    let ugfm = ugf / 1e6
    echo "pm_deg = $&pm"
    echo "pm_deg_c{$c}_node{$node} = $&pm"
    echo "ugf_mhz_c{$c}_node{$node} = $&ugfm"
    echo "load_ratio_c{$c}_node{$node} = $&zratio"
  end
end
.endc
.end
