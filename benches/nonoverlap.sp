* non-overlap generator, three stage pairs

* supplies
vin vin 0 {vdd}
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* bench drive through kit buffers
* Everything runs from 20 ns and PHASE toggles once a clock until 250 ns. Then each pair is disabled for one
* toggle (Q, R, P), HOLD3 holds P from 350 ns over three toggles of Q and R, and the hold is released at
* 440 ns with PHASE low. HOLD3 leaves 50 ps before RUN3 arrives, the order that could open a gap on P2.
* RUN falls at 530 ns and HOLD3 comes back with RUN low, before the leakage window.
.param tr=0.1n
vphase phase_src 0 pwl(0 0 50n 0 {50n+tr} {vdd} 100n {vdd} {100n+tr} 0 150n 0 {150n+tr} {vdd}
+ 200n {vdd} {200n+tr} 0 250n 0 {250n+tr} {vdd} 290n {vdd} {290n+tr} 0 330n 0 {330n+tr} {vdd}
+ 370n {vdd} {370n+tr} 0 395n 0 {395n+tr} {vdd} 420n {vdd} {420n+tr} 0 470n 0 {470n+tr} {vdd}
+ 500n {vdd} {500n+tr} 0 550n 0 {550n+tr} {vdd})
vrun run_src 0 pwl(0 0 20n 0 {20n+tr} {vdd} 530n {vdd} {530n+tr} 0)
vrun1 run1_src 0 pwl(0 0 20n 0 {20n+tr} {vdd} 230n {vdd} {230n+tr} 0 270n 0 {270n+tr} {vdd})
vrun2 run2_src 0 pwl(0 0 20n 0 {20n+tr} {vdd} 270n {vdd} {270n+tr} 0 310n 0 {310n+tr} {vdd})
vrun3 run3_src 0 pwl(0 0 20n 0 {20n+tr} {vdd} 310n {vdd} {310n+tr} 0 440n 0 {440n+tr} {vdd}
+ 560n {vdd} {560n+tr} 0)
vhold3 hold3_src 0 pwl(0 0 350n 0 {350n+tr} {vdd} 439.95n {vdd} {439.95n+tr} 0 560n 0 {560n+tr} {vdd})
rphase phase_src phase_in 50
rrun run_src run_in 50
rrun1 run1_src run1_in 50
rrun2 run2_src run2_in 50
rrun3 run3_src run3_in 50
rhold3 hold3_src hold3_in 50
xbphase phase phase_in vbench 0 sg13g2_buf_1
xbrun run run_in vbench 0 sg13g2_buf_2
xbrun1 run1 run1_in vbench 0 sg13g2_buf_1
xbrun2 run2 run2_in vbench 0 sg13g2_buf_1
xbrun3 run3 run3_in vbench 0 sg13g2_buf_1
xbhold3 hold3 hold3_in vbench 0 sg13g2_buf_1

xdut vin 0 phase run run1 run2 run3 hold3 p1 p2 q1 q2 r1 r2 nonoverlap

* loads, each output's phase buffer at its stage's size and 15 fF of wire and gate taps in the cells
xlp1 vload 0 p1 0 lp1_onb lp1_on lp1_onbl lp1_bon phase_buffer wonb=6u
xlp2 vload 0 p2 0 lp2_onb lp2_on lp2_onbl lp2_bon phase_buffer wonb=6u
xlq1 vload 0 q1 0 lq1_onb lq1_on lq1_onbl lq1_bon phase_buffer wonb=2u
xlq2 vload 0 q2 0 lq2_onb lq2_on lq2_onbl lq2_bon phase_buffer wonb=2u
xlr1 vload 0 r1 0 lr1_onb lr1_on lr1_onbl lr1_bon phase_buffer wonb=1.2u
xlr2 vload 0 r2 0 lr2_onb lr2_on lr2_onbl lr2_bon phase_buffer wonb=1.2u
xwp1 p1 0 cparasitic c=15f
xwp2 p2 0 cparasitic c=15f
xwq1 q1 0 cparasitic c=15f
xwq2 q2 0 cparasitic c=15f
xwr1 r1 0 cparasitic c=15f
xwr2 r2 0 cparasitic c=15f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(p1) v(p2) v(q1) v(q2) v(r1) v(r2) i(vin)
* Start from zero rather than from an operating point, which fails on NaN at ss, -20 C and 1.32 V in every
* stepping method (at -19 C it converges). RUN is low for the first 20 ns, so everything settles before it rises.
tran 10p 600n 0 40p uic

meas tran vsupply find v(vin) at=10n
let vh = vsupply/2
let vlo = 0.1*vsupply
let vhi = 0.9*vsupply

* dead times, both outputs of a pair below half supply
* Each window holds one PHASE edge: 21 is side 2 off then side 1 on (PHASE rising), 12 the reverse.
let plow = (v(p1) lt vh) * (v(p2) lt vh)
let qlow = (v(q1) lt vh) * (v(q2) lt vh)
let rlow = (v(r1) lt vh) * (v(r2) lt vh)
meas tran tp21 integ plow from=145n to=170n
meas tran tp12 integ plow from=195n to=220n
meas tran tq21 integ qlow from=145n to=170n
meas tran tq12 integ qlow from=195n to=220n
meas tran tr21 integ rlow from=145n to=170n
meas tran tr12 integ rlow from=195n to=220n
let dead_p21_ns = tp21*1e9
let dead_p12_ns = tp12*1e9
let dead_q21_ns = tq21*1e9
let dead_q12_ns = tq12*1e9
let dead_r21_ns = tr21*1e9
let dead_r12_ns = tr12*1e9
print dead_p21_ns dead_p12_ns dead_q21_ns dead_q12_ns dead_r21_ns dead_r12_ns

* dead times of Q and R while P is held, and the first P toggles after the release
meas tran thq12 integ qlow from=365n to=390n
meas tran thq21 integ qlow from=390n to=415n
meas tran thr12 integ rlow from=365n to=390n
meas tran thr21 integ rlow from=390n to=415n
meas tran tfp21 integ plow from=465n to=490n
meas tran tfp12 integ plow from=495n to=520n
let dead_q12_hold_ns = thq12*1e9
let dead_q21_hold_ns = thq21*1e9
let dead_r12_hold_ns = thr12*1e9
let dead_r21_hold_ns = thr21*1e9
let dead_p21_release_ns = tfp21*1e9
let dead_p12_release_ns = tfp12*1e9
print dead_q12_hold_ns dead_q21_hold_ns dead_r12_hold_ns dead_r21_hold_ns dead_p21_release_ns dead_p12_release_ns

let deads = vector(12)
let deads[0] = dead_p21_ns
let deads[1] = dead_p12_ns
let deads[2] = dead_q21_ns
let deads[3] = dead_q12_ns
let deads[4] = dead_r21_ns
let deads[5] = dead_r12_ns
let deads[6] = dead_q12_hold_ns
let deads[7] = dead_q21_hold_ns
let deads[8] = dead_r12_hold_ns
let deads[9] = dead_r21_hold_ns
let deads[10] = dead_p21_release_ns
let deads[11] = dead_p12_release_ns
let dead_min_ns = vecmin(deads)
let dead_max_ns = vecmax(deads)
print dead_min_ns dead_max_ns

* overlap over the whole run
let pboth = (v(p1) gt vh) * (v(p2) gt vh)
let qboth = (v(q1) gt vh) * (v(q2) gt vh)
let rboth = (v(r1) gt vh) * (v(r2) gt vh)
meas tran pov integ pboth from=0 to=600n
meas tran qov integ qboth from=0 to=600n
meas tran rov integ rboth from=0 to=600n
let overlap_ns = (pov + qov + rov)*1e9
print overlap_ns

* hold, then release with PHASE low
meas tran p2hold min v(p2) from=352n to=439n
meas tran p1hold max v(p1) from=352n to=439n
meas tran p2release min v(p2) from=430n to=470n
meas tran p1release max v(p1) from=430n to=470n
let hold_p2_min_mv = p2hold*1e3
let hold_p1_max_mv = p1hold*1e3
let release_p2_min_mv = p2release*1e3
let release_p1_max_mv = p1release*1e3
print hold_p2_min_mv hold_p1_max_mv release_p2_min_mv release_p1_max_mv

* outputs held low by a stage enable, then by RUN
meas tran q1off max v(q1) from=232n to=269n
meas tran q2off max v(q2) from=232n to=269n
meas tran r1off max v(r1) from=272n to=309n
meas tran r2off max v(r2) from=272n to=309n
meas tran p1off max v(p1) from=312n to=349n
meas tran p2off max v(p2) from=312n to=349n
meas tran p1down max v(p1) from=535n to=600n
meas tran p2down max v(p2) from=535n to=600n
meas tran q1down max v(q1) from=535n to=600n
meas tran q2down max v(q2) from=535n to=600n
meas tran r1down max v(r1) from=535n to=600n
meas tran r2down max v(r2) from=535n to=600n
let held = vector(12)
let held[0] = q1off
let held[1] = q2off
let held[2] = r1off
let held[3] = r2off
let held[4] = p1off
let held[5] = p2off
let held[6] = p1down
let held[7] = p2down
let held[8] = q1down
let held[9] = q2down
let held[10] = r1down
let held[11] = r2down
let held_low_max_mv = vecmax(held)*1e3
print held_low_max_mv

* edges from 10% to 90% of the supply, one rise and one fall of each output
let p1mid = (v(p1) gt vlo) * (v(p1) lt vhi)
let p2mid = (v(p2) gt vlo) * (v(p2) lt vhi)
let q1mid = (v(q1) gt vlo) * (v(q1) lt vhi)
let q2mid = (v(q2) gt vlo) * (v(q2) lt vhi)
let r1mid = (v(r1) gt vlo) * (v(r1) lt vhi)
let r2mid = (v(r2) gt vlo) * (v(r2) lt vhi)
meas tran ep1a integ p1mid from=145n to=170n
meas tran ep1b integ p1mid from=195n to=220n
meas tran ep2a integ p2mid from=145n to=170n
meas tran ep2b integ p2mid from=195n to=220n
meas tran eq1a integ q1mid from=145n to=170n
meas tran eq1b integ q1mid from=195n to=220n
meas tran eq2a integ q2mid from=145n to=170n
meas tran eq2b integ q2mid from=195n to=220n
meas tran er1a integ r1mid from=145n to=170n
meas tran er1b integ r1mid from=195n to=220n
meas tran er2a integ r2mid from=145n to=170n
meas tran er2b integ r2mid from=195n to=220n
let rise_p1_ns = ep1a*1e9
let fall_p1_ns = ep1b*1e9
let fall_p2_ns = ep2a*1e9
let rise_p2_ns = ep2b*1e9
let rise_q1_ns = eq1a*1e9
let fall_q1_ns = eq1b*1e9
let fall_q2_ns = eq2a*1e9
let rise_q2_ns = eq2b*1e9
let rise_r1_ns = er1a*1e9
let fall_r1_ns = er1b*1e9
let fall_r2_ns = er2a*1e9
let rise_r2_ns = er2b*1e9
let edges = vector(12)
let edges[0] = rise_p1_ns
let edges[1] = fall_p1_ns
let edges[2] = rise_p2_ns
let edges[3] = fall_p2_ns
let edges[4] = rise_q1_ns
let edges[5] = fall_q1_ns
let edges[6] = rise_q2_ns
let edges[7] = fall_q2_ns
let edges[8] = rise_r1_ns
let edges[9] = fall_r1_ns
let edges[10] = rise_r2_ns
let edges[11] = fall_r2_ns
let edge_max_ns = vecmax(edges)
print rise_p1_ns fall_p1_ns rise_p2_ns fall_p2_ns rise_q1_ns fall_q1_ns rise_q2_ns fall_q2_ns
print rise_r1_ns fall_r1_ns rise_r2_ns fall_r2_ns edge_max_ns

* supply current, four toggles at the full 20 MHz rate, then at rest with RUN low
meas tran irun avg i(vin) from=40n to=240n
meas tran ioff avg i(vin) from=570n to=600n
let iq_run_ua = -irun*1e6
let iq_off_na = -ioff*1e9
print iq_run_ua iq_off_na
.endc
.end
