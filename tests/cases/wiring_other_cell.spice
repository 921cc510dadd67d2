* the driver alone, no swb_dice_1
.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
X0 CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 CKN CKP 0.7f
.ends swb_ckdrv_1
