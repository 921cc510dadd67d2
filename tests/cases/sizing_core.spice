* writers and transmission gates of the extracted swb_dice_1, and one ring device
.subckt swb_dice_1 D CKN CKP Q VPWR VGND
X2 VPWR sc sdp VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.0735 ps=0.77 w=0.42 l=0.15
X0 VPWR D wmd VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X1 VGND mc wsb VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X3 wmb D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X5 sb CKN wsb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.17225 pd=1.18 as=0.11375 ps=1 w=0.65 l=0.15
X6 wmd D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X8 wsb CKP sb VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.17225 ps=1.18 w=0.65 l=0.15
X12 wmd CKP md VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.11375 pd=1 as=0.17225 ps=1.18 w=0.65 l=0.15
X15 sd CKN wsd VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.17225 pd=1.18 as=0.11375 ps=1 w=0.65 l=0.15
X16 wsb mc VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.11375 pd=1 as=0.208 ps=1.94 w=0.65 l=0.15
X18 VPWR D wmb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.208 pd=1.94 as=0.11375 ps=1 w=0.65 l=0.15
X23 VGND ma wsd VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X29 wsd ma VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65 l=0.15
X32 wmb CKP mb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.11375 pd=1 as=0.17225 ps=1.18 w=0.65 l=0.15
X37 mb CKN wmb VGND sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.11375 ps=1 w=0.65 l=0.15
X38 wsd CKP sd VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.17225 ps=1.18 w=0.65 l=0.15
X40 md CKN wmd VGND sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.18 as=0.11375 ps=1 w=0.65 l=0.15
.ends
