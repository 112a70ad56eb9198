* bootstrap gate driver for a floating sg13_lv_nmos power switch
* G rides at REF plus the charge of the capacitor while the phase is on, and sits at VSS through a cascode while
* it is off. Unboosted (BOOSTB high), the bottom plate stays at VSS and G reaches about 0.85 VIN.
.subckt bootstrap VIN VSS P ONB ONBL BON BOOSTB REF G cbw=8u wg=1u wt=0.5u

* bootstrap capacitor, about 5.7 times the gate and top-plate load for 0.85 VIN of drive
xcb top bottom cap_cmim w={cbw} l={cbw}

* recharge while off
* The bottom plate and the gate are taken down together on ONBL, after BON has let go of REF, so no device sees
* the whole top plate against a grounded gate.
xmcharge top G VIN top sg13_lv_pmos w=0.5u l=0.13u
xmbottom1 bottom ONB bottom_mid VSS sg13_lv_nmos w=0.6u l=0.13u
xmbottom2 bottom_mid ONBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmunboost bottom BOOSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* lift onto the reference once the gate is up, while boosted
xmref bottom G ref_mid VSS sg13_lv_nmos w=0.6u l=0.13u
xmbon ref_mid BON REF VSS sg13_lv_nmos w=0.6u l=0.13u

* top plate onto the gate while K is low
xmtop G K top top sg13_lv_pmos w={wt} l=0.13u

* K: kicked by ONB, held at the bottom plate while P is high and at the top plate while G is low
* ONB kicks K up to the top plate at the first edge of turn-off, so the top-plate switch is open before the gate
* is pulled down. The hold from P is weak, since it starts one edge before the gate pull-down lets go.
xck ONB K cap_cmim w=3u l=3u
xmkcascode K VIN k_mid VSS sg13_lv_nmos w=0.3u l=0.13u
xmkdown k_mid P bottom VSS sg13_lv_nmos w=0.3u l=0.5u
xmkup K G top top sg13_lv_pmos w=0.3u l=0.13u

* off pull-down, cascoded because G reaches REF + 0.85 VIN
xmcascode G VIN g_mid VSS sg13_lv_nmos w={wg} l=0.13u
xmoff1 g_mid ONB g_low VSS sg13_lv_nmos w={wg} l=0.13u
xmoff2 g_low ONBL VSS VSS sg13_lv_nmos w={wg} l=0.13u
.ends bootstrap
