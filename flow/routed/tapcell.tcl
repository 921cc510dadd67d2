# swb_endcap_1 closes both ends of every row and taps the rows in between, in place
# of the platform's tapvpwrvgnd_1. The distance is the platform's.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
