* torgm: programmable Gm-C anti-aliasing filter, top level
* The loops are closed here by joining ports: cmfb1 to load1, cmfb2 to load2,
* and each follower's fb to its out.
.subckt torgm inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd vss

* controller, standard cells
xctrl clk test_en cal_en code0 code1 code2 decision ie0 ie1 ie2 ie3 ie4 ie5 ie6 ie7 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
+ cal_enable stim_p stim_n strobe trim0 trim1 trim2 trim3 trim4 cal_done vdd vss torgm_ctrl

* bias, trimmed by the calibration
xbias ibias trim0 trim1 trim2 trim3 trim4 cal_enable vbn vbp vbn_cmfb vbn_follower vdd vss bias

* filter core
xcore inp inn n2p n2n vbn vbp vbn_cmfb ie0 ie1 ie2 ie3 ie4 ie5 ie6 ie7 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
+ cal_enable stim_p stim_n cm1 cm1 cm2 cm2 vdd vss biquad

* calibration comparator on node 2, clocked by the controller's strobe alone
xcmp n2p n2n strobe decision vdd vss comparator

* output followers
xfolp n2p outp outp vbn_follower vdd vss follower
xfoln n2n outn outn vbn_follower vdd vss follower

* estimated wiring of the enable buses and the output lines
xwo1 outp vss cparasitic c=20f
xwo2 outn vss cparasitic c=20f
.ends torgm
