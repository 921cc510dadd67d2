* swb_endcap_1: end cap and row tap with an N-well tap to VPWR and a substrate tap to VGND.
* The taps are wires in LVS, so the cell has no devices.

.subckt swb_endcap_1 VPWR VGND
.ends
