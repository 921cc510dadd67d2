* two devices of swb_dice_1, one with its drain at the row's end
.subckt swb_dice_1 D CKN CKP Q VPWR VGND
XWMBN wmb D VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQP2 Q sd qp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
