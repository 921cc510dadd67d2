* Ideal stand-ins for swb_ckdrv_1 and swb_dice_1, for checking the figures of
* benches/ckdrv.sp in closed form. Each driver inverter is a pair of switches at
* VDD/2, 2 kohm up and 1 kohm down, and CKP is made from CKN. Each core is a fixed
* capacitor on CKN and on CKP, 1 Mohm across its supply, and a flip-flop of switches:
* the master follows D while CKN is above VDD/2 and CKP below it, and the slave passes
* it on while CKP is above VDD/2 and CKN below it. CKN falls first, so the core closes
* exactly when CKN falls through VDD/2.

.model pull_up sw vt=0.9 vh=1m ron=2k roff=1e12
.model pull_down sw vt=0.9 vh=1m ron=1k roff=1e12
.model pass sw vt=0.9 vh=1m ron=100 roff=1e12

.subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND
s_ckn_up VPWR CKN VPWR CLK pull_up
s_ckn_down CKN VGND CLK VGND pull_down
s_ckp_up VPWR CKP VPWR CKN pull_up
s_ckp_down CKP VGND CKN VGND pull_down
.ends

.subckt swb_dice_1 D CKN CKP Q VPWR VGND
c_ckn CKN VGND 6f
c_ckp CKP VGND 4f
r_supply VPWR VGND 1meg
s_master_ckn D open_master CKN VGND pass
s_master_ckp open_master master VPWR CKP pass
c_master master VGND 1f
e_master held VGND master VGND 1
s_slave_ckp held open_slave CKP VGND pass
s_slave_ckn open_slave Q VPWR CKN pass
.ends
