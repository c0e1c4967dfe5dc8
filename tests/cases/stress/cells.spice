.subckt bootswitch in out ck vdd vss
XM1 in gate out bulk sg13_lv_nmos w=2u
+ l=0.13u ng=2   ; main device
XM2 gate ck vdd vdd sg13_lv_pmos w = {2*1u} l=0.13u $ gate driver
XC1 gate vss cap_cmim w=20u l=20u
R1 bulk vss 1meg
.ends bootswitch

.subckt pair a b c d clk vdd vss
X1 a c clk vdd vss bootswitch
* second switch
Xbs2 b d clk vdd vss bootswitch
XR1 clk vss vss rppd w=0.5u l=10u b=0
.ends
