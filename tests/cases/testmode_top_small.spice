* toy top
.subckt toy a b clk en vdd vss
xctrl clk en q0
+ q1 vdd vss torgm_ctrl
xload q0 q1 a b vdd vss load
.ends toy
