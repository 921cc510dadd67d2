* swb_dice_1 with two loaded storage nodes and two loaded writers; the rest sit on a device only
.subckt swb_dice_1 D CKN CKP Q VPWR VGND
X0 ma mb mc md sa sb sc sd wmb wmd wsb wsd stand_in
Cw0 ma VGND 0.9f
Cw1 sc VGND 1.1f
Cw2 wmb VGND 0.5f
Cw3 wsd VGND 0.6f
Cw4 CKN VGND 1f
Cw5 CKP VGND 1f
.ends swb_dice_1
