swb_ckdrv_1 driving six cores' clock load from the reference tree inverter at 1 GHz

* supplies, the tree inverter on its own
vpwr vpwr 0 {vdd}
vtree vtree 0 {vdd}
vgnd vgnd 0 0

* reference tree inverter (W_N = 1 um, W_P = 2 um) from an ideal 1 GHz clock
vsrc src 0 pulse(0 {vdd} 0.2n 30p 30p 0.47n 1n)
xtree_n clk src vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtree_p clk src vtree vtree sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15

* driver under test with six cores' clock load on each phase
xdut clk ckn ckp vpwr vgnd swb_ckdrv_1
cload_n ckn 0 38.5f
cload_p ckp 0 38.5f

.csparam supply = {vdd}
.tran 2p 4.2n

.control
run
let vmid = supply / 2
let vlow = supply * 0.1
let vhigh = supply * 0.9

* delays and edges in the third cycle, after start-up
meas tran d_ckn_fall trig v(clk) val=vmid rise=3 targ v(ckn) val=vmid fall=3
meas tran d_ckp_rise trig v(clk) val=vmid rise=3 targ v(ckp) val=vmid rise=3
meas tran d_ckn_rise trig v(clk) val=vmid fall=3 targ v(ckn) val=vmid rise=3
meas tran d_ckp_fall trig v(clk) val=vmid fall=3 targ v(ckp) val=vmid fall=3
meas tran e_ckn_rise trig v(ckn) val=vlow rise=3 targ v(ckn) val=vhigh rise=3
meas tran e_ckn_fall trig v(ckn) val=vhigh fall=3 targ v(ckn) val=vlow fall=3
meas tran e_ckp_rise trig v(ckp) val=vlow rise=3 targ v(ckp) val=vhigh rise=3
meas tran e_ckp_fall trig v(ckp) val=vhigh fall=3 targ v(ckp) val=vlow fall=3
meas tran e_clk_rise trig v(clk) val=vlow rise=3 targ v(clk) val=vhigh rise=3
meas tran e_clk_fall trig v(clk) val=vhigh fall=3 targ v(clk) val=vlow fall=3
meas tran v_ckn_min min v(ckn) from=2.2n to=4.2n
meas tran v_ckn_max max v(ckn) from=2.2n to=4.2n
meas tran v_ckp_min min v(ckp) from=2.2n to=4.2n
meas tran v_ckp_max max v(ckp) from=2.2n to=4.2n
meas tran i_driver avg i(vpwr) from=2.2n to=4.2n
meas tran i_tree avg i(vtree) from=2.2n to=4.2n

* figures in ps, mV and fJ per cycle
let clk_to_ckn_fall_ps = d_ckn_fall * 1e12
let clk_to_ckp_rise_ps = d_ckp_rise * 1e12
let clk_to_ckn_rise_ps = d_ckn_rise * 1e12
let clk_to_ckp_fall_ps = d_ckp_fall * 1e12
let clk_to_ckn_ps = max(d_ckn_fall, d_ckn_rise) * 1e12
let clk_to_ckp_ps = max(d_ckp_rise, d_ckp_fall) * 1e12
let ckn_rise_ps = e_ckn_rise * 1e12
let ckn_fall_ps = e_ckn_fall * 1e12
let ckp_rise_ps = e_ckp_rise * 1e12
let ckp_fall_ps = e_ckp_fall * 1e12
let clk_rise_ps = e_clk_rise * 1e12
let clk_fall_ps = e_clk_fall * 1e12
let ckn_balance_pct = abs(e_ckn_rise - e_ckn_fall) / (e_ckn_rise + e_ckn_fall) * 200
let ckp_balance_pct = abs(e_ckp_rise - e_ckp_fall) / (e_ckp_rise + e_ckp_fall) * 200
let ckn_low_mv = v_ckn_min * 1000
let ckn_high_mv = v_ckn_max * 1000
let ckp_low_mv = v_ckp_min * 1000
let ckp_high_mv = v_ckp_max * 1000
let driver_energy_fj = -i_driver * supply * 1e-9 * 1e15
let tree_energy_fj = -i_tree * supply * 1e-9 * 1e15
print clk_to_ckn_fall_ps clk_to_ckp_rise_ps clk_to_ckn_rise_ps clk_to_ckp_fall_ps clk_to_ckn_ps clk_to_ckp_ps
print ckn_rise_ps ckn_fall_ps ckp_rise_ps ckp_fall_ps clk_rise_ps clk_fall_ps
print ckn_balance_pct ckp_balance_pct driver_energy_fj tree_energy_fj
print ckn_low_mv ckn_high_mv ckp_low_mv ckp_high_mv
.endc
.end
