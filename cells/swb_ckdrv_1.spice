* swb_ckdrv_1: shared clock driver for six DICE cores, CKN = !CLK and CKP = CLK.
* CKP comes from its own pre-driver on CLK (net CLKB), so CKN carries only the cores.

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
XN1 CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
XP1 CKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=12
XN2 CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XP2 CLKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=4
XN3 CKP CLKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6
XP3 CKP CLKB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=14
.ends
