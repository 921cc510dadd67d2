* swb_bank6 stand-in for the refbench tests, with a clock load and a leak but no flip-flops
.subckt swb_bank6 CLK D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 Q3 Q4 Q5 VPWR VGND
cclk CLK VGND 20f
rleak VPWR VGND 180k
.ends
