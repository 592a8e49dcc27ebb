* torgm_ctrl co-simulated: the gate-level netlist in Icarus with the kit's cell models
* Used by the testmode and calibration decks in place of the transistor
* netlist, through the top that make logic writes (build/torgm_cosim.spice).
.subckt torgm_ctrl_cosim clk test_en cal_en code0 code1 code2 decision ie0 ie1
+ ie2 ie3 ie4 ie5 ie6 ie7 pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4
+ le5 le6 le7 cal_enable stim_p stim_n strobe trim0 trim1 trim2 trim3 trim4
+ cal_done vdd vss

* The bench's 8 MHz clock is a digital source that feeds the co-simulated
* controller alone, so its 2,000 edges a run cost no analog time points. The
* clk pin is held low by the bench and goes nowhere here. Rising edges fall
* at 20 ns + k 125 ns.
aclock 0 clock_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5
+ init_phase=122.4 rise_delay=0.1n fall_delay=0.1n

apins [test_en cal_en code2 code1 code0 decision]
+ [test_en_d cal_en_d code2_d code1_d code0_d decision_d] pin
.model pin adc_bridge in_low={vdd/2} in_high={vdd/2}

* The first node of each port vector is the Verilog vector's MSB. The bits
* that are 1 in the reset state (unit 0 of each enable word, trim bits 2 and
* 3 of the reset code 12) leave the wrapper inverted, so that the operating
* point, where d_cosim holds its outputs at 0, has them set, and ~ restores
* them.
actrl [clock_d test_en_d cal_en_d code2_d code1_d code0_d decision_d]
+ [ ie7_d ie6_d ie5_d ie4_d ie3_d ie2_d ie1_d ~ie0_d pe7_d pe6_d pe5_d pe4_d
+ pe3_d pe2_d pe1_d ~pe0_d le7_d le6_d le5_d le4_d le3_d le2_d le1_d ~le0_d
+ cal_enable_d stim_p_d stim_n_d strobe_d trim4_d ~trim3_d ~trim2_d trim1_d
+ trim0_d cal_done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/torgm_ctrl_cosim.vvp"]

* outputs through kit buffers, so no bridge drives an analog block
aoutputs [ie0_d ie1_d ie2_d ie3_d
+ ie4_d ie5_d ie6_d ie7_d pe0_d pe1_d pe2_d pe3_d pe4_d pe5_d pe6_d pe7_d
+ le0_d le1_d le2_d le3_d le4_d le5_d le6_d le7_d cal_enable_d stim_p_d
+ stim_n_d strobe_d trim0_d trim1_d trim2_d trim3_d trim4_d cal_done_d]
+ [ie0_a ie1_a ie2_a ie3_a
+ ie4_a ie5_a ie6_a ie7_a pe0_a pe1_a pe2_a pe3_a pe4_a pe5_a pe6_a pe7_a
+ le0_a le1_a le2_a le3_a le4_a le5_a le6_a le7_a cal_enable_a stim_p_a
+ stim_n_a strobe_a trim0_a trim1_a trim2_a trim3_a trim4_a cal_done_a] output
.model output dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xbie0 ie0 ie0_a vdd vss sg13g2_buf_1
xbie1 ie1 ie1_a vdd vss sg13g2_buf_1
xbie2 ie2 ie2_a vdd vss sg13g2_buf_1
xbie3 ie3 ie3_a vdd vss sg13g2_buf_1
xbie4 ie4 ie4_a vdd vss sg13g2_buf_1
xbie5 ie5 ie5_a vdd vss sg13g2_buf_1
xbie6 ie6 ie6_a vdd vss sg13g2_buf_1
xbie7 ie7 ie7_a vdd vss sg13g2_buf_1
xbpe0 pe0 pe0_a vdd vss sg13g2_buf_1
xbpe1 pe1 pe1_a vdd vss sg13g2_buf_1
xbpe2 pe2 pe2_a vdd vss sg13g2_buf_1
xbpe3 pe3 pe3_a vdd vss sg13g2_buf_1
xbpe4 pe4 pe4_a vdd vss sg13g2_buf_1
xbpe5 pe5 pe5_a vdd vss sg13g2_buf_1
xbpe6 pe6 pe6_a vdd vss sg13g2_buf_1
xbpe7 pe7 pe7_a vdd vss sg13g2_buf_1
xble0 le0 le0_a vdd vss sg13g2_buf_1
xble1 le1 le1_a vdd vss sg13g2_buf_1
xble2 le2 le2_a vdd vss sg13g2_buf_1
xble3 le3 le3_a vdd vss sg13g2_buf_1
xble4 le4 le4_a vdd vss sg13g2_buf_1
xble5 le5 le5_a vdd vss sg13g2_buf_1
xble6 le6 le6_a vdd vss sg13g2_buf_1
xble7 le7 le7_a vdd vss sg13g2_buf_1
xbcal_enable cal_enable cal_enable_a vdd vss sg13g2_buf_1
xbstim_p stim_p stim_p_a vdd vss sg13g2_buf_1
xbstim_n stim_n stim_n_a vdd vss sg13g2_buf_1
xbstrobe strobe strobe_a vdd vss sg13g2_buf_1
xbtrim0 trim0 trim0_a vdd vss sg13g2_buf_1
xbtrim1 trim1 trim1_a vdd vss sg13g2_buf_1
xbtrim2 trim2 trim2_a vdd vss sg13g2_buf_1
xbtrim3 trim3 trim3_a vdd vss sg13g2_buf_1
xbtrim4 trim4 trim4_a vdd vss sg13g2_buf_1
xbcal_done cal_done cal_done_a vdd vss sg13g2_buf_1
.ends torgm_ctrl_cosim
