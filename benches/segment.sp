* one segment's power train at full rate, output held near 0.6 V

.param vset=0.6
* The converter bench's reltol of 1e-3 stopped this deck at tt with 'timestep too small' at an S3 turn-off.
.options method=gear reltol=1e-4
.include $ROOT/cells/segment.sp

* supplies
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.05
vbench vbench 0 {vdd}

* controls: every stage running, S3 not held, boosted
vrun run 0 {vdd}
vrun1 run1 0 {vdd}
vrun2 run2 0 {vdd}
vrun3 run3 0 {vdd}
vhold3 hold3 0 0
vboostb12 boostb12 0 0
vboostb3 boostb3 0 0

* phase at 20 MHz through a kit buffer
vphase phase_src 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
xbphase phase phase_src vbench 0 sg13g2_buf_2

xdut vin 0 vout phase run run1 run2 run3 hold3 boostb12 boostb3 segment

* output: 1 nF and 100 uA, held near 0.6 V through 1 kilohm
cload vout 0 1n
iload vout 0 100u
rhold vout vhold 1k
vhold vhold 0 {vset}

* levels of a regulated start with PHASE low: cell a in its second position, cell b in its first
* The S3 capacitors hold (VIN - V2)/2 = 3/8 VIN, and every bootstrap capacitor starts charged to VIN.
.ic v(vout)={vset} v(xdut.v1)={vdd/2} v(xdut.v2)={vdd/4}
+ v(xdut.xs1a.p)={vdd/2} v(xdut.xs1a.n)=0 v(xdut.xs1b.p)={vdd} v(xdut.xs1b.n)={vdd/2}
+ v(xdut.xs2a.p)={vdd/4} v(xdut.xs2a.n)=0 v(xdut.xs2b.p)={vdd/2} v(xdut.xs2b.n)={vdd/4}
+ v(xdut.xs3a.p)={vset} v(xdut.xs3a.n)={vset - 3*vdd/8} v(xdut.xs3b.p)={vdd} v(xdut.xs3b.n)={5*vdd/8}
+ v(xdut.xs1a.xbmidn.top)={vdd} v(xdut.xs1a.xbmidp.top)={vdd} v(xdut.xs1b.xbmidn.top)={vdd}
+ v(xdut.xs1b.xbmidp.top)={vdd} v(xdut.xs2a.xbtop.top)={vdd} v(xdut.xs2a.xbmidn.top)={vdd}
+ v(xdut.xs2a.xbmidp.top)={vdd} v(xdut.xs2b.xbtop.top)={vdd} v(xdut.xs2b.xbmidn.top)={vdd}
+ v(xdut.xs2b.xbmidp.top)={vdd} v(xdut.xs3a.xbmidn.top)={vdd} v(xdut.xs3a.xbmidp.top)={vdd}
+ v(xdut.xs3a.xbbot.top)={vdd} v(xdut.xs3b.xbmidn.top)={vdd} v(xdut.xs3b.xbmidp.top)={vdd}
+ v(xdut.xs3b.xbbot.top)={vdd}

.control
set num_threads=1
tran 1n 2u uic
set filetype=binary
write segment.raw
rusage totiter

* means over the last 20 clocks
meas tran vin_mean avg v(vin) from=1u to=2u
meas tran vout_mean avg v(vout) from=1u to=2u
meas tran v1_mean avg v(xdut.v1) from=1u to=2u
meas tran v2_mean avg v(xdut.v2) from=1u to=2u
meas tran iin avg i(vsupply) from=1u to=2u
meas tran iout avg i(vhold) from=1u to=2u
meas tran vout_low min v(vout) from=1u to=2u
meas tran vout_high max v(vout) from=1u to=2u
let iin_ua = -iin*1e6
let iout_ua = (iout + 100u)*1e6
let v1_over_vin = v1_mean/vin_mean
let v2_over_vin = v2_mean/vin_mean
let vout_over_vin = vout_mean/vin_mean
let efficiency = 100*vout_mean*(iout + 100u)/(-iin*vin_mean)
let ripple_mv = (vout_high - vout_low)*1e3
print vout_mean v1_mean v2_mean iin_ua iout_ua
print v1_over_vin v2_over_vin vout_over_vin efficiency ripple_mv
.endc
.end
