swb_ckdrv_1 driving six swb_dice_1 from the reference tree inverter

* clock period, and the hold search's switch and data return
.param period=1n search=0 hold_delay=0

* supplies, the driver and the tree inverter on their own
vpwr vpwr 0 {vdd}
vdriver vdriver 0 {vdd}
vtree vtree 0 {vdd}

* reference tree inverter from an ideal clock; CLK rises on the source's falling edge
vsrc src 0 pulse({vdd} 0 0.985n 30p 30p {period/2-30p} {period})
xtree_n clk src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtree_p clk src vtree vtree sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15

* driver and six cores, 2 fF on each Q
xdriver clk ckn ckp vdriver 0 swb_ckdrv_1
xbit0 d0 ckn ckp q0 vpwr 0 swb_dice_1
xbit1 d1 ckn ckp q1 vpwr 0 swb_dice_1
xbit2 d2 ckn ckp q2 vpwr 0 swb_dice_1
xbit3 d3 ckn ckp q3 vpwr 0 swb_dice_1
xbit4 d4 ckn ckp q4 vpwr 0 swb_dice_1
xbit5 d5 ckn ckp q5 vpwr 0 swb_dice_1
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f

* bank data, 0.3 ns after each source edge that makes CLK rise; off in the hold search
vd0 d0 s0 pwl(0 {vdd*(1-search)} 1.285n {vdd*(1-search)} 1.315n 0 2.285n 0 2.315n {vdd*(1-search)} 3.285n {vdd*(1-search)} 3.315n 0 4.285n 0 4.315n {vdd*(1-search)} 5.285n {vdd*(1-search)} 5.315n 0 6.285n 0 6.315n {vdd*(1-search)} 7.285n {vdd*(1-search)} 7.315n 0 8.285n 0 8.315n {vdd*(1-search)})
vd1 d1 s1 pwl(0 0 2.285n 0 2.315n {vdd*(1-search)} 3.285n {vdd*(1-search)} 3.315n 0 5.285n 0 5.315n {vdd*(1-search)} 7.285n {vdd*(1-search)} 7.315n 0 8.285n 0 8.315n {vdd*(1-search)})
vd2 d2 s2 pwl(0 {vdd*(1-search)} 1.285n {vdd*(1-search)} 1.315n 0 4.285n 0 4.315n {vdd*(1-search)} 5.285n {vdd*(1-search)} 5.315n 0 8.285n 0 8.315n {vdd*(1-search)})
vd3 d3 s3 pwl(0 0 3.285n 0 3.315n {vdd*(1-search)} 4.285n {vdd*(1-search)} 4.315n 0 6.285n 0 6.315n {vdd*(1-search)} 7.285n {vdd*(1-search)} 7.315n 0 8.285n 0 8.315n {vdd*(1-search)})
vd4 d4 s4 pwl(0 0 1.285n 0 1.315n {vdd*(1-search)} 2.285n {vdd*(1-search)} 2.315n 0 3.285n 0 3.315n {vdd*(1-search)} 4.285n {vdd*(1-search)} 4.315n 0 6.285n 0 6.315n {vdd*(1-search)} 7.285n {vdd*(1-search)} 7.315n 0)
vd5 d5 s5 pwl(0 0 1.285n 0 1.315n {vdd*(1-search)} 2.285n {vdd*(1-search)} 2.315n 0 5.285n 0 5.315n {vdd*(1-search)} 6.285n {vdd*(1-search)} 6.315n 0)

* hold search data: old value, new at 1.3 ns, old again hold_delay after the 3 ns source edge
vs0 s0 0 pwl(0 0 1.285n 0 1.315n {vdd*search} {2.985n+hold_delay} {vdd*search} {3.015n+hold_delay} 0)
vs1 s1 0 pwl(0 {vdd*search} 1.285n {vdd*search} 1.315n 0 {2.985n+hold_delay} 0 {3.015n+hold_delay} {vdd*search})
vs2 s2 0 pwl(0 0 1.285n 0 1.315n {vdd*search} {2.985n+hold_delay} {vdd*search} {3.015n+hold_delay} 0)
vs3 s3 0 pwl(0 {vdd*search} 1.285n {vdd*search} 1.315n 0 {2.985n+hold_delay} 0 {3.015n+hold_delay} {vdd*search})
vs4 s4 0 pwl(0 0 1.285n 0 1.315n {vdd*search} {2.985n+hold_delay} {vdd*search} {3.015n+hold_delay} 0)
vs5 s5 0 pwl(0 {vdd*search} 1.285n {vdd*search} 1.315n 0 {2.985n+hold_delay} 0 {3.015n+hold_delay} {vdd*search})

.csparam supply = {vdd}
.csparam vmid = {vdd * 0.5}
.csparam vlow = {vdd * 0.1}
.csparam vhigh = {vdd * 0.9}

.control
set num_threads=1

* kept in the const plot for the sum after the search; .csparam would be reset with the circuit
let tree_kept = 0
let closed_kept = 0

* bank at 1 GHz, samples read 20 ps before the next source edge
save src clk ckn ckp q0 q1 q2 q3 q4 q5 vpwr#branch vdriver#branch vtree#branch
tran 2p 9n
meas tran q0_1 find v(q0) at=3.98n
meas tran q0_2 find v(q0) at=4.98n
meas tran q0_3 find v(q0) at=5.98n
meas tran q0_4 find v(q0) at=6.98n
meas tran q0_5 find v(q0) at=7.98n
meas tran q0_6 find v(q0) at=8.98n
meas tran q1_1 find v(q1) at=3.98n
meas tran q1_2 find v(q1) at=4.98n
meas tran q1_3 find v(q1) at=5.98n
meas tran q1_4 find v(q1) at=6.98n
meas tran q1_5 find v(q1) at=7.98n
meas tran q1_6 find v(q1) at=8.98n
meas tran q2_1 find v(q2) at=3.98n
meas tran q2_2 find v(q2) at=4.98n
meas tran q2_3 find v(q2) at=5.98n
meas tran q2_4 find v(q2) at=6.98n
meas tran q2_5 find v(q2) at=7.98n
meas tran q2_6 find v(q2) at=8.98n
meas tran q3_1 find v(q3) at=3.98n
meas tran q3_2 find v(q3) at=4.98n
meas tran q3_3 find v(q3) at=5.98n
meas tran q3_4 find v(q3) at=6.98n
meas tran q3_5 find v(q3) at=7.98n
meas tran q3_6 find v(q3) at=8.98n
meas tran q4_1 find v(q4) at=3.98n
meas tran q4_2 find v(q4) at=4.98n
meas tran q4_3 find v(q4) at=5.98n
meas tran q4_4 find v(q4) at=6.98n
meas tran q4_5 find v(q4) at=7.98n
meas tran q4_6 find v(q4) at=8.98n
meas tran q5_1 find v(q5) at=3.98n
meas tran q5_2 find v(q5) at=4.98n
meas tran q5_3 find v(q5) at=5.98n
meas tran q5_4 find v(q5) at=6.98n
meas tran q5_5 find v(q5) at=7.98n
meas tran q5_6 find v(q5) at=8.98n
let wrong_samples = (q0_1 lt vmid) + (q0_2 gt vmid) + (q0_3 lt vmid) + (q0_4 gt vmid) + (q0_5 lt vmid) + (q0_6 gt vmid)
let wrong_samples = wrong_samples + (q1_1 lt vmid) + (q1_2 gt vmid) + (q1_3 gt vmid) + (q1_4 lt vmid) + (q1_5 lt vmid) + (q1_6 gt vmid)
let wrong_samples = wrong_samples + (q2_1 gt vmid) + (q2_2 gt vmid) + (q2_3 lt vmid) + (q2_4 gt vmid) + (q2_5 gt vmid) + (q2_6 gt vmid)
let wrong_samples = wrong_samples + (q3_1 gt vmid) + (q3_2 lt vmid) + (q3_3 gt vmid) + (q3_4 gt vmid) + (q3_5 lt vmid) + (q3_6 gt vmid)
let wrong_samples = wrong_samples + (q4_1 gt vmid) + (q4_2 lt vmid) + (q4_3 gt vmid) + (q4_4 gt vmid) + (q4_5 lt vmid) + (q4_6 gt vmid)
let wrong_samples = wrong_samples + (q5_1 gt vmid) + (q5_2 gt vmid) + (q5_3 gt vmid) + (q5_4 lt vmid) + (q5_5 gt vmid) + (q5_6 gt vmid)

* closing and lags in the fifth sampled cycle (source edge at 7 ns)
meas tran d_tree trig v(src) val=vmid fall=1 td=6.9n targ v(clk) val=vmid rise=1 td=6.9n
meas tran d_ckn_fall trig v(clk) val=vmid rise=1 td=6.9n targ v(ckn) val=vmid fall=1 td=6.9n
meas tran d_ckp_rise trig v(clk) val=vmid rise=1 td=6.9n targ v(ckp) val=vmid rise=1 td=6.9n
meas tran d_lag_rise trig v(ckn) val=vmid fall=1 td=6.9n targ v(ckp) val=vmid rise=1 td=6.9n
meas tran d_lag_fall trig v(ckn) val=vmid rise=1 td=7.4n targ v(ckp) val=vmid fall=1 td=7.4n

* 10-90 % edges of each sampled cycle, after CLK rises and after it falls
meas tran e_ckn_fall_1 trig v(ckn) val=vhigh fall=1 td=2.9n targ v(ckn) val=vlow fall=1 td=2.9n
meas tran e_ckp_rise_1 trig v(ckp) val=vlow rise=1 td=2.9n targ v(ckp) val=vhigh rise=1 td=2.9n
meas tran e_ckn_rise_1 trig v(ckn) val=vlow rise=1 td=3.4n targ v(ckn) val=vhigh rise=1 td=3.4n
meas tran e_ckp_fall_1 trig v(ckp) val=vhigh fall=1 td=3.4n targ v(ckp) val=vlow fall=1 td=3.4n
meas tran e_ckn_fall_2 trig v(ckn) val=vhigh fall=1 td=3.9n targ v(ckn) val=vlow fall=1 td=3.9n
meas tran e_ckp_rise_2 trig v(ckp) val=vlow rise=1 td=3.9n targ v(ckp) val=vhigh rise=1 td=3.9n
meas tran e_ckn_rise_2 trig v(ckn) val=vlow rise=1 td=4.4n targ v(ckn) val=vhigh rise=1 td=4.4n
meas tran e_ckp_fall_2 trig v(ckp) val=vhigh fall=1 td=4.4n targ v(ckp) val=vlow fall=1 td=4.4n
meas tran e_ckn_fall_3 trig v(ckn) val=vhigh fall=1 td=4.9n targ v(ckn) val=vlow fall=1 td=4.9n
meas tran e_ckp_rise_3 trig v(ckp) val=vlow rise=1 td=4.9n targ v(ckp) val=vhigh rise=1 td=4.9n
meas tran e_ckn_rise_3 trig v(ckn) val=vlow rise=1 td=5.4n targ v(ckn) val=vhigh rise=1 td=5.4n
meas tran e_ckp_fall_3 trig v(ckp) val=vhigh fall=1 td=5.4n targ v(ckp) val=vlow fall=1 td=5.4n
meas tran e_ckn_fall_4 trig v(ckn) val=vhigh fall=1 td=5.9n targ v(ckn) val=vlow fall=1 td=5.9n
meas tran e_ckp_rise_4 trig v(ckp) val=vlow rise=1 td=5.9n targ v(ckp) val=vhigh rise=1 td=5.9n
meas tran e_ckn_rise_4 trig v(ckn) val=vlow rise=1 td=6.4n targ v(ckn) val=vhigh rise=1 td=6.4n
meas tran e_ckp_fall_4 trig v(ckp) val=vhigh fall=1 td=6.4n targ v(ckp) val=vlow fall=1 td=6.4n
meas tran e_ckn_fall_5 trig v(ckn) val=vhigh fall=1 td=6.9n targ v(ckn) val=vlow fall=1 td=6.9n
meas tran e_ckp_rise_5 trig v(ckp) val=vlow rise=1 td=6.9n targ v(ckp) val=vhigh rise=1 td=6.9n
meas tran e_ckn_rise_5 trig v(ckn) val=vlow rise=1 td=7.4n targ v(ckn) val=vhigh rise=1 td=7.4n
meas tran e_ckp_fall_5 trig v(ckp) val=vhigh fall=1 td=7.4n targ v(ckp) val=vlow fall=1 td=7.4n
meas tran e_ckn_fall_6 trig v(ckn) val=vhigh fall=1 td=7.9n targ v(ckn) val=vlow fall=1 td=7.9n
meas tran e_ckp_rise_6 trig v(ckp) val=vlow rise=1 td=7.9n targ v(ckp) val=vhigh rise=1 td=7.9n
meas tran e_ckn_rise_6 trig v(ckn) val=vlow rise=1 td=8.4n targ v(ckn) val=vhigh rise=1 td=8.4n
meas tran e_ckp_fall_6 trig v(ckp) val=vhigh fall=1 td=8.4n targ v(ckp) val=vlow fall=1 td=8.4n

* rise and fall mismatch of each phase within a cycle, the worst cycle kept
let ckn_balance_pct = 0
let ckp_balance_pct = 0
let cycle_pct = abs(e_ckn_rise_1 - e_ckn_fall_1) / (e_ckn_rise_1 + e_ckn_fall_1) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_1 - e_ckp_fall_1) / (e_ckp_rise_1 + e_ckp_fall_1) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckn_rise_2 - e_ckn_fall_2) / (e_ckn_rise_2 + e_ckn_fall_2) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_2 - e_ckp_fall_2) / (e_ckp_rise_2 + e_ckp_fall_2) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckn_rise_3 - e_ckn_fall_3) / (e_ckn_rise_3 + e_ckn_fall_3) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_3 - e_ckp_fall_3) / (e_ckp_rise_3 + e_ckp_fall_3) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckn_rise_4 - e_ckn_fall_4) / (e_ckn_rise_4 + e_ckn_fall_4) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_4 - e_ckp_fall_4) / (e_ckp_rise_4 + e_ckp_fall_4) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckn_rise_5 - e_ckn_fall_5) / (e_ckn_rise_5 + e_ckn_fall_5) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_5 - e_ckp_fall_5) / (e_ckp_rise_5 + e_ckp_fall_5) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckn_rise_6 - e_ckn_fall_6) / (e_ckn_rise_6 + e_ckn_fall_6) * 200
let ckn_balance_pct = (ckn_balance_pct + cycle_pct + abs(ckn_balance_pct - cycle_pct)) / 2
let cycle_pct = abs(e_ckp_rise_6 - e_ckp_fall_6) / (e_ckp_rise_6 + e_ckp_fall_6) * 200
let ckp_balance_pct = (ckp_balance_pct + cycle_pct + abs(ckp_balance_pct - cycle_pct)) / 2

* energy per cycle over five cycles
meas tran i_cores avg i(vpwr) from=3.9n to=8.9n
meas tran i_driver avg i(vdriver) from=3.9n to=8.9n
meas tran i_tree avg i(vtree) from=3.9n to=8.9n

* figures in ps, % and fJ
let tree_ps = d_tree * 1e12
let closed_ps = (d_ckn_fall + d_ckp_rise + abs(d_ckn_fall - d_ckp_rise)) / 2 * 1e12
let lag_rise_ps = d_lag_rise * 1e12
let lag_fall_ps = d_lag_fall * 1e12
let driver_energy_fj = -i_driver * supply * 1e-9 * 1e15
let cores_energy_fj = -i_cores * supply * 1e-9 * 1e15
let tree_energy_fj = -i_tree * supply * 1e-9 * 1e15
let energy_fj = driver_energy_fj + cores_energy_fj + tree_energy_fj
print wrong_samples tree_ps closed_ps ckn_balance_pct ckp_balance_pct lag_rise_ps lag_fall_ps
print driver_energy_fj cores_energy_fj tree_energy_fj energy_fj
let tree_kept = tree_ps
let closed_kept = closed_ps
destroy all

* Hold search at a 2 ns period, so that the master is written in full before the edge
* under test. Bits 0, 2 and 4 must keep 1 and bits 1, 3 and 5 must keep 0 while the data
* moves back hold_delay after the source edge. The top is tried first; where it fails,
* no sum is printed and the row fails.
alterparam search=1
alterparam period=2n
let hold_low = 0
let hold_high = 600e-12
let hold_try = hold_high
let hold_step = 0
let hold_decided = 0
while hold_step le 7
  alterparam hold_delay=$&hold_try
  reset
  save q0 q1 q2 q3 q4 q5
  tran 2p 4.49n
  meas tran h0 find v(q0) at=4.48n
  meas tran h1 find v(q1) at=4.48n
  meas tran h2 find v(q2) at=4.48n
  meas tran h3 find v(q3) at=4.48n
  meas tran h4 find v(q4) at=4.48n
  meas tran h5 find v(q5) at=4.48n
  if h0 gt vmid & h1 lt vmid & h2 gt vmid & h3 lt vmid & h4 gt vmid & h5 lt vmid
    let hold_high = hold_try
    let hold_decided = 1
  else
    let hold_low = hold_try
  end
  destroy all
  if hold_decided = 0
    break
  end
  let hold_try = (hold_low + hold_high) / 2
  let hold_step = hold_step + 1
end
if hold_decided = 1
  let r16_sum_ps = hold_high * 1e12
  let hold_ps = r16_sum_ps - tree_kept - closed_kept
  print r16_sum_ps hold_ps
end
.endc
.end
