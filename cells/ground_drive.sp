* ground_drive: gate of a power switch to VSS, kicked to 0.85 VIN through a capacitive divider
* The reset opens on ONB before ON kicks the gate, and closes on ONBL after ON has let it fall.
.subckt ground_drive VIN VSS ON ONB ONBL G cdw=4u

* divider capacitor, 5.7 times the gate and reset load
xcd ON G cap_cmim w={cdw} l={cdw}

xmreset1 G ONB reset_mid VSS sg13_lv_nmos w=0.3u l=0.13u
xmreset2 reset_mid ONBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ground_drive
