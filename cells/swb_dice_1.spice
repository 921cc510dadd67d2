* swb_dice_1: DICE flip-flop core, captures D when CKP rises and CKN falls

.subckt swb_dice_1 D CKN CKP Q VPWR VGND

* master write drivers, one inverter on D for each written node
XWMBN wmb D VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XWMBP wmb D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XWMDN wmd D VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XWMDP wmd D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* master transmission gates, open while CKN is high
XTMBN mb CKN wmb VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTMBP mb CKP wmb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTMDN md CKN wmd VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTMDP md CKP wmd VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* master ring, plain nodes a and c
XMAP ma md VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMAN ma mb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCP mc mb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMCN mc md VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* master ring, written nodes b and d with keepers cut while CKN is high
XMBP1 mbp ma VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMBP2 mb CKN mbp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMBN2 mb CKP mbn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBN1 mbn mc VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDP1 mdp mc VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMDP2 md CKN mdp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMDN2 md CKP mdn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDN1 mdn ma VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* slave write drivers, one inverter on master c and one on master a
XWSBN wsb mc VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XWSBP wsb mc VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XWSDN wsd ma VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XWSDP wsd ma VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* slave transmission gates, open while CKP is high
XTSBN sb CKP wsb VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTSBP sb CKN wsb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTSDN sd CKP wsd VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTSDP sd CKN wsd VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* slave ring, plain nodes a and c
XSAP sa sd VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSAN sa sb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSCP sc sb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSCN sc sd VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* slave ring, written nodes b and d with keepers cut while CKP is high
XSBP1 sbp sa VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSBP2 sb CKP sbp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSBN2 sb CKN sbn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSBN1 sbn sc VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSDP1 sdp sc VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSDP2 sd CKP sdp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSDN2 sd CKN sdn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSDN1 sdn sa VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output C-element on slave b and d
XQP1 qp sb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XQP2 Q sd qp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XQN2 Q sd qn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQN1 qn sb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
