* torgm_ctrl in normal mode on a few kit cells, for the decks that hold the clock low
* With test_en and cal_en low and the clock stopped, the routed controller is
* a thermometer decode of the code pins into three equal enable words, the
* calibration outputs low and the trim at its reset code 12. This stand-in
* gives the same levels from the same kind of cells: the decode, then a kit
* buffer for every enable as the routed netlist's port buffers do. Its 2,734
* transistors cost three quarters of each operating point's time, which the
* whole-circuit AC and DC decks pay at every code and sample, so only the
* supply bench runs them. The logic bench checks the routed netlist's decode
* at every code, and tests/test_ctrl_static.py checks this one against it.
.subckt torgm_ctrl_static clk test_en cal_en code0 code1 code2 decision
+ input_en0 input_en1 input_en2 input_en3 input_en4 input_en5 input_en6 input_en7
+ pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7
+ loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7
+ cal_enable stim_p stim_n strobe trim0 trim1 trim2 trim3 trim4 cal_done vdd vss

* thermometer decode, unit k on when code >= k
xt0 unit0 vdd vss sg13g2_tiehi
xt1 unit1 code0 code1 code2 vdd vss sg13g2_or3_1
xt2 unit2 code1 code2 vdd vss sg13g2_or2_1
xt3 unit3 code0 code1 code2 vdd vss sg13g2_a21o_1
xt4 unit4 code2 vdd vss sg13g2_buf_1
xt5a low12 code0 code1 vdd vss sg13g2_or2_1
xt5 unit5 code2 low12 vdd vss sg13g2_and2_1
xt6 unit6 code1 code2 vdd vss sg13g2_and2_1
xt7 unit7 code0 code1 code2 vdd vss sg13g2_and3_1

* enable words
xin0 input_en0 unit0 vdd vss sg13g2_buf_1
xin1 input_en1 unit1 vdd vss sg13g2_buf_1
xin2 input_en2 unit2 vdd vss sg13g2_buf_1
xin3 input_en3 unit3 vdd vss sg13g2_buf_1
xin4 input_en4 unit4 vdd vss sg13g2_buf_1
xin5 input_en5 unit5 vdd vss sg13g2_buf_1
xin6 input_en6 unit6 vdd vss sg13g2_buf_1
xin7 input_en7 unit7 vdd vss sg13g2_buf_1
xpair0 pair_en0 unit0 vdd vss sg13g2_buf_1
xpair1 pair_en1 unit1 vdd vss sg13g2_buf_1
xpair2 pair_en2 unit2 vdd vss sg13g2_buf_1
xpair3 pair_en3 unit3 vdd vss sg13g2_buf_1
xpair4 pair_en4 unit4 vdd vss sg13g2_buf_1
xpair5 pair_en5 unit5 vdd vss sg13g2_buf_1
xpair6 pair_en6 unit6 vdd vss sg13g2_buf_1
xpair7 pair_en7 unit7 vdd vss sg13g2_buf_1
xloop0 loop_en0 unit0 vdd vss sg13g2_buf_1
xloop1 loop_en1 unit1 vdd vss sg13g2_buf_1
xloop2 loop_en2 unit2 vdd vss sg13g2_buf_1
xloop3 loop_en3 unit3 vdd vss sg13g2_buf_1
xloop4 loop_en4 unit4 vdd vss sg13g2_buf_1
xloop5 loop_en5 unit5 vdd vss sg13g2_buf_1
xloop6 loop_en6 unit6 vdd vss sg13g2_buf_1
xloop7 loop_en7 unit7 vdd vss sg13g2_buf_1

* calibration outputs idle, trim at its reset code 12 (01100)
xlow low vdd vss sg13g2_tielo
xhigh high vdd vss sg13g2_tiehi
xcal cal_enable low vdd vss sg13g2_buf_1
xstimp stim_p low vdd vss sg13g2_buf_1
xstimn stim_n low vdd vss sg13g2_buf_1
xstrobe strobe low vdd vss sg13g2_buf_1
xtrim0 trim0 low vdd vss sg13g2_buf_1
xtrim1 trim1 low vdd vss sg13g2_buf_1
xtrim2 trim2 high vdd vss sg13g2_buf_1
xtrim3 trim3 high vdd vss sg13g2_buf_1
xtrim4 trim4 low vdd vss sg13g2_buf_1
xdone cal_done low vdd vss sg13g2_buf_1
.ends torgm_ctrl_static
