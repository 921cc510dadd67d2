* Ideal stand-in for swb_ckdrv_1, for checking the measurements of benches/ckdrv.sp.
* Each inverter is a pair of switches at VDD/2, 2 kohm up and 1 kohm down, so every
* figure follows from R, C and VDD in closed form.

.model pull_up sw vt=0.9 vh=1m ron=2k roff=1e12
.model pull_down sw vt=0.9 vh=1m ron=1k roff=1e12

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
s_ckn_up VPWR CKN VPWR CLK pull_up
s_ckn_down CKN VGND CLK VGND pull_down
s_ckp_up VPWR CKP VPWR CKN pull_up
s_ckp_down CKP VGND CKN VGND pull_down
.ends
