* one segment's S3 pair at full rate, VIN and V2 from sources

.param vout0 = {0.625*vdd - 0.03}
.param fly = {0.375*vdd}

* supplies
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vlogic logic 0 {vdd}
vrail rail 0 {vdd/4}
rrail rail v2 10
xdecouple v2 0 cap_cmim w=36.5u l=36.5u

* 20 MHz clock through a kit buffer, one phase every 50 ns
vclock clock_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
rclock clock_src clock_in 50
xbclock phase clock_in logic 0 sg13g2_buf_1

* controls: S3 running and boosted, S1 and S2 idle, no hold
xphases vin 0 phase logic 0 0 logic 0 p1 p2 q1 q2 r1 r2 nonoverlap
xdrivea vin 0 p1 0 onba ona onbla bona phase_buffer_s3
xdriveb vin 0 p2 0 onbb onb onblb bonb phase_buffer_s3

* the pair in antiphase
xs3a vin 0 vout v2 p1 onba ona onbla bona p2 onbb onb onblb bonb 0 cell_s3
xs3b vin 0 vout v2 p2 onbb onb onblb bonb p1 onba ona onbla bona 0 cell_s3

* load
cout vout 0 1n
iload vout 0 100u

* start near the steady state: cell a in its second phase, cell b in its first
.ic v(vout)={vout0} v(xs3a.p)={vout0} v(xs3a.n)={vout0 - fly}
+ v(xs3b.p)={vdd} v(xs3b.n)={vdd - fly} v(v2)={vdd/4}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vout) v(v2) v(p1) v(p2) v(xs3a.gmidn) v(xs3a.n) v(xs3a.gmidp) v(xs3a.gbot)
* uic, because at ss_cold the operating point fails and the transient op that replaces it drops the .ic levels
tran 50p 3u 0 0.5n uic

* 15 phase periods after 1.5 us of settling
meas tran vin_mean avg v(vin) from=1.5u to=3u
meas tran vout_mean avg v(vout) from=1.5u to=3u
meas tran vout_start avg v(vout) from=1.3u to=1.5u
let rout_ohm = (0.625*vin_mean - vout_mean)/100e-6
let drift_mv = (vout_mean - vout_start)*1e3
print rout_ohm vout_mean vin_mean drift_mv

* cell a's three bootstrap drivers: gate above its reference, averaged over the time its phase is high
* mid_n rides on N from phase 1; mid_p on VOUT and the bottom switch on V2 from phase 2.
let on1 = v(p1) gt vin_mean/2
let on2 = v(p2) gt vin_mean/2
let lift_midn = (v(xs3a.gmidn) - v(xs3a.n))*on1
let lift_midp = (v(xs3a.gmidp) - v(vout))*on2
let lift_bot = (v(xs3a.gbot) - v(v2))*on2
meas tran share1 avg on1 from=1.5u to=3u
meas tran share2 avg on2 from=1.5u to=3u
meas tran midn_sum avg lift_midn from=1.5u to=3u
meas tran midp_sum avg lift_midp from=1.5u to=3u
meas tran bot_sum avg lift_bot from=1.5u to=3u
let midn_on_over_vin = midn_sum/share1/vin_mean
let midp_on_over_vin = midp_sum/share2/vin_mean
let bot_on_over_vin = bot_sum/share2/vin_mean
let gate_on_over_vin = min(vecmin(midn_on_over_vin), min(vecmin(midp_on_over_vin), vecmin(bot_on_over_vin)))
print midn_on_over_vin midp_on_over_vin bot_on_over_vin gate_on_over_vin
.endc
.end
