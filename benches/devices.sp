* device data for power-train sizing
.param vboot={0.9*vdd}

* on-resistance at VDS = 50 mV
vdn dn 0 0.05
vgn gn 0 pwl(0 0 1n 0 1.2n {vdd})
xn dn gn 0 0 nmos_probe

vdb db 0 0.05
vgb gb 0 pwl(0 0 1n 0 1.2n {vboot})
xb db gb 0 0 nmos_probe

* Floating switches get 0.9 VIN of bootstrapped drive, so the raised sources use it.
vs6 s6 0 0.6
vd6 d6 s6 0.05
vg6 g6 s6 pwl(0 0 1n 0 1.2n {vboot})
x6 d6 g6 s6 0 nmos_probe

vs7 s7 0 0.75
vd7 d7 s7 0.05
vg7 g7 s7 pwl(0 0 1n 0 1.2n {vboot})
x7 d7 g7 s7 0 nmos_probe

vsp sp 0 {vdd}
vdp dp sp -0.05
vgp gp 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xp dp gp sp sp pmos_probe

* gate charge from 0 to VIN through 100 ohm
vcn cnsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rcn cnsrc cn 100
xcn 0 cn 0 0 nmos_probe

vcp cpsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rcp cpsrc cp 100
xcp sp cp sp sp pmos_probe

* drain charge with gate and source at VSS, junction and overlap together
vjn jnsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rjn jnsrc jn 100
xjn jn 0 0 0 nmos_probe

* off-current at VDS = VIN
* The cold off-current is a few pA, so gmin and abstol are lowered below it.
vofn ofn 0 pwl(0 0 1n 0 1.2n {vdd})
xofn ofn 0 0 0 nmos_probe

vofp ofp 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xofp ofp sp sp sp pmos_probe

.control
set num_threads=1
option method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15
tran 5p 40n

let width = 10
meas tran vin find v(sp) at=38n
meas tran idn find i(vdn) at=38n
meas tran idb find i(vdb) at=38n
meas tran id6 find i(vd6) at=38n
meas tran id7 find i(vd7) at=38n
meas tran idp find i(vdp) at=38n
meas tran qcn integ i(vcn) from=0.5n to=20n
meas tran qcp integ i(vcp) from=0.5n to=20n
meas tran qjn integ i(vjn) from=0.5n to=20n
meas tran ion find i(vofn) at=38n
meas tran iop find i(vofp) at=38n

let ron_n_ohm_um = -0.05/idn*width
let ron_n_boot_ohm_um = -0.05/idb*width
let ron_n_src06_ohm_um = -0.05/id6*width
let ron_n_src075_ohm_um = -0.05/id7*width
let ron_p_ohm_um = 0.05/idp*width
let cg_n_ff_um = -qcn/vin/width*1e15
let cg_p_ff_um = qcp/vin/width*1e15
let cj_n_ff_um = -qjn/vin/width*1e15
let ioff_n_pa_um = -ion/width*1e12
let ioff_p_pa_um = iop/width*1e12
print ron_n_ohm_um ron_n_boot_ohm_um ron_n_src06_ohm_um ron_n_src075_ohm_um ron_p_ohm_um
print cg_n_ff_um cg_p_ff_um cj_n_ff_um ioff_n_pa_um ioff_p_pa_um
.endc
.end
