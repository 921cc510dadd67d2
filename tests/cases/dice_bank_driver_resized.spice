* swb_ckdrv_1 with ten fingers on the CKN pull-down, where the generator draws eight

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
XN1 CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=10
XP1 CKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=14
XN2 CKP CKN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
XP2 CKP CKN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=14
.ends
