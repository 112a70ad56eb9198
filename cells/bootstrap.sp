* bootstrap gate driver for a floating sg13_lv_nmos power switch
* G rides at REF plus the charge of CB while ON is high, and sits at VSS through a cascode while ON is low.
* REF is the switch terminal that is lower when the switch turns on. ONB leads ON by one inverter and
* ONBL lags it by one, so the gate is pulled down before the bottom plate lets go of REF.
.subckt bootstrap VIN VSS ON ONB ONBL REF G cbw=10u cbl=10u wg=2u wt=0.5u

* bootstrap capacitor, about ten switch gate capacitances
xcb top bottom cap_cmim w={cbw} l={cbl}

* recharge while off
xmcharge top G VIN top sg13_lv_pmos w=0.5u l=0.13u
xmbottom bottom ONBL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* lift onto the reference while on
xmref bottom G REF VSS sg13_lv_nmos w=0.5u l=0.13u
* small, so the pull-down wins quickly at turn-off
xmtop G K top top sg13_lv_pmos w={wt} l=0.13u

* gate of the top switch: K follows the bottom plate while on, the top plate while off
xmkdown K ON bottom VSS sg13_lv_nmos w=0.3u l=0.13u
* weak, since it fights the pull-down for a moment at turn-on
xmkup K G top top sg13_lv_pmos w=0.3u l=0.5u

* off pull-down, cascoded because G reaches REF + VIN
xmcascode G VIN mid VSS sg13_lv_nmos w={wg} l=0.13u
xmoff mid ONB VSS VSS sg13_lv_nmos w={wg} l=0.13u

* wire loads
xwtop top VSS cparasitic c=2f
xwbottom bottom VSS cparasitic c=2f
xwk K VSS cparasitic c=1f
.ends bootstrap
