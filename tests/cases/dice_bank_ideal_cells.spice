* Ideal stand-ins for swb_ckdrv_1 and swb_dice_1, for checking the figures of
* benches/dice_bank.py in closed form. Each driver inverter is a pair of switches at
* VDD/2, 2 kohm up and 1 kohm down. Each core is a fixed capacitor on CKN and on CKP,
* with Q tied low and 1 Mohm across its supply, so the driver's supply gives C V^2 per
* cycle for each phase and the cores' supply V^2/R.

.model pull_up sw vt=0.9 vh=1m ron=2k roff=1e12
.model pull_down sw vt=0.9 vh=1m ron=1k roff=1e12

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
s_ckn_up VPWR CKN VPWR CLK pull_up
s_ckn_down CKN VGND CLK VGND pull_down
s_ckp_up VPWR CKP VPWR CKN pull_up
s_ckp_down CKP VGND CKN VGND pull_down
.ends

.subckt swb_dice_1 D CKN CKP Q VPWR VGND
c_ckn CKN VGND 6f
c_ckp CKP VGND 4f
r_q Q VGND 1k
r_supply VPWR VGND 1meg
.ends
