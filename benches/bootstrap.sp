* bootstrap driver of an S3 switch at 20 MHz

.param vref=0.6
.options method=gear reltol=1e-4

* supplies and reference
vin vin 0 {vdd}
vbench vbench 0 {vdd}
vreference ref 0 {vref}

* phase at 20 MHz from the kit gate that drives P1 in the non-overlap generator, boosted
vphase phase_src 0 pulse({vdd} 0 20n 0.1n 0.1n 24.9n 50n)
xbphase p phase_src 0 0 vbench 0 sg13g2_nor3_1
vboostb boostb 0 0

* phase buffer at S3's size and the rest of its load in a segment
* Its ONB also swings the top switch's divider and kicks the K nodes of two more drivers, so they are here too.
xbuffer vin 0 p boostb onb on onbl bon phase_buffer_s3
xtopdrive vin 0 p on onb gtop supply_drive cdw=11.8u
xtopswitch vin gtop vin vin sg13_lv_pmos w=26u l=0.13u ng=4
xkick1 onb 0 cap_cmim w=3u l=3u
xkick2 onb 0 cap_cmim w=3u l=3u

* driver and switch, as mid_p of cell_s3
xdut vin 0 p onb onbl bon boostb ref g bootstrap cbw=14u wg=2u wt=0.6u wr=0.45u lkd=0.2u
xswitch plate g ref 0 sg13_lv_nmos w=11u l=0.13u ng=2
xwgate g 0 cparasitic c=2f

* switch drain, as S3's P plate
* It sits at VIN while the switch is off and is pulled down to the reference while the switch is on, so the off
* switch sees the whole VIN from gate to drain, as in the cell.
vplate plate_src 0 pulse({vdd} {vref} 21n 2n 2n 23n 50n)
rplate plate_src plate 1k

* bootstrap capacitor charged, as in a regulated start
.ic v(xdut.top)={vdd} v(xdut.bottom)=0 v(g)=0

.control
set num_threads=1
tran 10p 320n uic
set filetype=binary
write bootstrap.raw

* gate above the reference late in the last two on phases
let over_ref = v(g) - v(ref)
meas tran drive1 avg over_ref from=232n to=243n
meas tran drive2 avg over_ref from=282n to=293n
meas tran vsupply find v(vin) at=10n
let gate_on_v = (drive1 + drive2)/2
let gate_on_over_vin = gate_on_v/vsupply
print gate_on_v gate_on_over_vin

* driver supply current over the last four cycles
meas tran idriver avg i(vin) from=120n to=320n
let idriver_ua = -idriver*1e6
print idriver_ua
.endc
.end
