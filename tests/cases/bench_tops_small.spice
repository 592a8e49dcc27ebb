* toy top
.subckt torgm a b clk en vdd vss
xctrl clk en q0
+ q1 trim0 trim1 trim2 trim3 trim4 vdd vss torgm_ctrl
xbias a trim0 trim1 trim2 trim3 trim4
+ q0 vb vdd vss bias
xload q0 q1 a b vb vdd vss load
.ends torgm
