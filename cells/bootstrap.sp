* bootstrap gate driver for a floating sg13_lv_nmos power switch
* G rides at REF plus the charge of the capacitor while the phase is on, and follows the bottom plate down to VSS
* at turn-off. Unboosted (BOOSTB high), the bottom plate stays at VSS and G reaches about 0.85 VIN.
.subckt bootstrap VIN VSS P ONB ONBL BON BOOSTB REF G cbw=8u wg=1u wt=0.5u ckw=6u wr=0.6u lkd=0.5u

* bootstrap capacitor, about 5.7 times the gate and top-plate load for 0.85 VIN of drive
xcb top bottom cap_cmim w={cbw} l={cbw}

* recharge while off
xmcharge top G VIN top sg13_lv_pmos w=0.5u l=0.13u
xmbottom bottom ONBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmunboost bottom BOOSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* lift onto the reference once the gate is up and ONBL has let the bottom plate go, while boosted
xmref bottom G ref_mid VSS sg13_lv_nmos w={wr} l=0.13u
xmbon ref_mid BON REF VSS sg13_lv_nmos w={wr} l=0.13u

* top plate onto the gate while K is low
xmtop G K top top sg13_lv_pmos w={wt} l=0.13u

* K: kicked by ONB, held at the bottom plate while P is high and at the top plate while G is low
* ONB kicks K up to the top plate at the first edge of turn-off, so the top-plate switch is open before the gate
* moves. The hold from P starts one edge before ONB opens the gate from the bottom plate, and is weak (0.5 um) in
* S1 and S2.
xck ONB K cap_cmim w={ckw} l={ckw} ; 6u for S3, whose drawn K adds about 8 fF; 3u lost K to Mk_up at turn-on there
xmkcascode K VIN k_mid VSS sg13_lv_nmos w=0.3u l=0.13u
xmkdown k_mid P bottom VSS sg13_lv_nmos w=0.3u l={lkd} ; 0.2u in S3, where it helps the kick past Mkup (cell_s3)
xmkup K G top top sg13_lv_pmos w=0.3u l=0.13u
* K lifted from VIN while the phase is off, to a level at which Mgate pulls the gate down and Mkup then takes K
* to the top plate, so power-down has that one DC state. Without it, K low with the gate at the top plate was a
* second one, in which the switch stays on and the next fall of ONB kicks K below VSS. ONB turns it off as it
* kicks K down, so it never meets the kick, and its channel then adds to the kick capacitor; it cannot pull K down
* when ONB lifts K above VIN at turn-off.
xmknudge K ONB VIN VSS sg13_lv_nmos w=0.3u l=0.5u

* gate onto the bottom plate while K is high
* The switch opens as soon as K is kicked, and the gate then falls with the bottom plate on ONBL, never below it,
* so no device sees the boosted top plate against a grounded gate.
xmgate G K bottom VSS sg13_lv_nmos w={wg} l=0.13u
.ends bootstrap
