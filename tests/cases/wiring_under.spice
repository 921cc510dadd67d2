* swb_dice_1 with every judged net just under its limit, values in several notations
.subckt swb_dice_1 D CKN CKP Q VPWR VGND
X0 ma mb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1197 pd=0.99 as=0.0735 ps=0.77 w=0.42 l=0.15
X1 Q sd VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1806 pd=1.7
+ as=0.0735 ps=0.77 w=0.42 l=0.15
Cw0 CKN CKP 0.4f
Cw1 CKN VGND 0.999f
Cw2 CKP VPWR 9.99e-16
Cw3 ma mb 0.2f
Cw4 ma VGND 0.999f
Cw5 mb VGND 0.999f
Cw6 mc md 2e-16
Cw7 mc VGND 0.999f
Cw8 md VPWR 0.999f
Cw9 sa sb 0.2f
Cw10 sa VGND 999a
Cw11 sb VGND 0.000999p
Cw12 sc sd 0.2fF
Cw13 sc VGND 0.999f
Cw14 sd VGND 0.999F
Cw15 wmb wmd 0.1f
Cw16 wmb VGND 0.699f
Cw17 wmd VGND 0.699f
Cw18 wsb wsd 0.1f
Cw19 wsb VGND 0.699f
Cw20 wsd VGND
+ 0.699f
Cw21 D Q 0.3f
.ends swb_dice_1
