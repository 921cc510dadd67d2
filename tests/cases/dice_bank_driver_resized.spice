* swb_ckdrv_1 with ten fingers on the CKN pull-down, more than the generator draws

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
XN1 CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=10
XP1 CKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=10
XN2 CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XP2 CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
XN3 CKP CLKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
XP3 CKP CLKB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=12
.ends
