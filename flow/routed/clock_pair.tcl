# CKN and CKP are a matched pair from swb_ckdrv_1 and must reach the cores unbuffered.
# dont_touch keeps the resizer off them and is saved in the database, but CTS
# ignores it and stops with an error, so CTS is told to skip both nets as well.
set_dont_touch [get_nets {CKN CKP}]
set_cts_config -skip_nets [get_nets {CKN CKP}]
