* swb_dice_1 with a capacitor value cut short
.subckt swb_dice_1 D CKN CKP Q VPWR VGND
Cw0 CKN CKP 0.4f
Cw1 CKN VGND 9.99e-
.ends swb_dice_1
