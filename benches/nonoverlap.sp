* non-overlap generator at 20 MHz

* supplies
vin vin 0 {vdd}
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* bench drive through kit buffers
* PHASE toggles every 50 ns clock and RUN rises with its first toggle. STAGE12 drops for one toggle
* at 275 ns, RUN drops at 350 ns, and PHASE toggles once more before it rests for the leakage window.
vphase phase_src 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 125n 0 125.1n {vdd}
+ 175n {vdd} 175.1n 0 225n 0 225.1n {vdd} 275n {vdd} 275.1n 0 325n 0 325.1n {vdd}
+ 375n {vdd} 375.1n 0)
rphase phase_src phase_in 50
xbphase phase phase_in vbench 0 sg13g2_buf_1
vrun run_src 0 pwl(0 0 25n 0 25.1n {vdd} 350n {vdd} 350.1n 0)
rrun run_src run_in 50
xbrun run run_in vbench 0 sg13g2_buf_1
vstage stage_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd})
rstage stage_src stage_in 50
xbstage stage12 stage_in vbench 0 sg13g2_buf_1

xdut vin 0 phase run stage12 p1 p2 q1 q2 nonoverlap

* S3 inputs on P1 and P2, 10 fF of wire each
xlp1a lp1a p1 vload 0 sg13g2_buf_4
xlp1b lp1b p1 vload 0 sg13g2_buf_4
cp1 p1 0 20f
xlp2a lp2a p2 vload 0 sg13g2_buf_4
xlp2b lp2b p2 vload 0 sg13g2_buf_4
cp2 p2 0 20f

* S1 and S2 inputs on Q1 and Q2, 10 fF of wire each
xlq1a lq1a q1 vload 0 sg13g2_buf_4
xlq1b lq1b q1 vload 0 sg13g2_buf_4
xlq1c lq1c q1 vload 0 sg13g2_buf_4
xlq1d lq1d q1 vload 0 sg13g2_buf_4
cq1 q1 0 40f
xlq2a lq2a q2 vload 0 sg13g2_buf_4
xlq2b lq2b q2 vload 0 sg13g2_buf_4
xlq2c lq2c q2 vload 0 sg13g2_buf_4
xlq2d lq2d q2 vload 0 sg13g2_buf_4
cq2 q2 0 40f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(p1) v(p2) v(q1) v(q2) v(phase) i(vin)
tran 5p 500n 0 20p

meas tran vsupply find v(vin) at=10n
let vh = vsupply/2
let vlo = 0.1*vsupply
let vhi = 0.9*vsupply

* dead times as the time both outputs of a pair sit below half supply
let pdead = integ((v(p1) lt vh) * (v(p2) lt vh))
let qdead = integ((v(q1) lt vh) * (v(q2) lt vh))
meas tran pa0 find pdead at=170n
meas tran pa1 find pdead at=195n
meas tran pb0 find pdead at=220n
meas tran pb1 find pdead at=245n
meas tran qa0 find qdead at=170n
meas tran qa1 find qdead at=195n
meas tran qb0 find qdead at=220n
meas tran qb1 find qdead at=245n
let dead_p12_ns = (pa1 - pa0)*1e9
let dead_p21_ns = (pb1 - pb0)*1e9
let dead_q12_ns = (qa1 - qa0)*1e9
let dead_q21_ns = (qb1 - qb0)*1e9
let deads = vector(4)
let deads[0] = dead_p12_ns
let deads[1] = dead_p21_ns
let deads[2] = dead_q12_ns
let deads[3] = dead_q21_ns
let dead_min_ns = vecmin(deads)
let dead_max_ns = vecmax(deads)
print dead_p12_ns dead_p21_ns dead_q12_ns dead_q21_ns dead_min_ns dead_max_ns

* edge times from 10% to 90% of the supply
let p1mid = integ((v(p1) gt vlo) * (v(p1) lt vhi))
let p2mid = integ((v(p2) gt vlo) * (v(p2) lt vhi))
let q1mid = integ((v(q1) gt vlo) * (v(q1) lt vhi))
let q2mid = integ((v(q2) gt vlo) * (v(q2) lt vhi))
meas tran p1a0 find p1mid at=170n
meas tran p1a1 find p1mid at=195n
meas tran p1b0 find p1mid at=220n
meas tran p1b1 find p1mid at=245n
meas tran p2a0 find p2mid at=170n
meas tran p2a1 find p2mid at=195n
meas tran p2b0 find p2mid at=220n
meas tran p2b1 find p2mid at=245n
meas tran q1a0 find q1mid at=170n
meas tran q1a1 find q1mid at=195n
meas tran q1b0 find q1mid at=220n
meas tran q1b1 find q1mid at=245n
meas tran q2a0 find q2mid at=170n
meas tran q2a1 find q2mid at=195n
meas tran q2b0 find q2mid at=220n
meas tran q2b1 find q2mid at=245n
let fall_p1_ns = (p1a1 - p1a0)*1e9
let rise_p1_ns = (p1b1 - p1b0)*1e9
let rise_p2_ns = (p2a1 - p2a0)*1e9
let fall_p2_ns = (p2b1 - p2b0)*1e9
let fall_q1_ns = (q1a1 - q1a0)*1e9
let rise_q1_ns = (q1b1 - q1b0)*1e9
let rise_q2_ns = (q2a1 - q2a0)*1e9
let fall_q2_ns = (q2b1 - q2b0)*1e9
let edges = vector(8)
let edges[0] = fall_p1_ns
let edges[1] = rise_p1_ns
let edges[2] = rise_p2_ns
let edges[3] = fall_p2_ns
let edges[4] = fall_q1_ns
let edges[5] = rise_q1_ns
let edges[6] = rise_q2_ns
let edges[7] = fall_q2_ns
let edge_max_ns = vecmax(edges)
print rise_p1_ns fall_p1_ns rise_p2_ns fall_p2_ns rise_q1_ns fall_q1_ns rise_q2_ns fall_q2_ns edge_max_ns

* overlap over the whole run
let pboth = integ((v(p1) gt vh) * (v(p2) gt vh))
let qboth = integ((v(q1) gt vh) * (v(q2) gt vh))
meas tran pov find pboth at=499n
meas tran qov find qboth at=499n
let overlap_ns = (pov + qov)*1e9
print overlap_ns

* outputs held low
meas tran q1gated max v(q1) from=256n to=299n
meas tran q2gated max v(q2) from=256n to=299n
meas tran p1off max v(p1) from=356n to=500n
meas tran p2off max v(p2) from=356n to=500n
meas tran q1off max v(q1) from=356n to=500n
meas tran q2off max v(q2) from=356n to=500n
let held = vector(6)
let held[0] = q1gated
let held[1] = q2gated
let held[2] = p1off
let held[3] = p2off
let held[4] = q1off
let held[5] = q2off
let held_low_max_mv = vecmax(held)*1e3
print held_low_max_mv

* supply current
meas tran irun avg i(vin) from=120n to=220n
meas tran ioff avg i(vin) from=400n to=500n
let iq_run_ua = -irun*1e6
let iq_off_na = -ioff*1e9
print iq_run_ua iq_off_na
.endc
.end
