* swb_bank6 stand-in with Q before D
.subckt swb_bank6 CLK Q0 Q1 Q2 Q3 Q4 Q5 D0 D1 D2 D3 D4 D5 VPWR VGND
cclk CLK VGND 20f
.ends
