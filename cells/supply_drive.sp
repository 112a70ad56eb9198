* supply_drive: gate of a power switch to VIN, kicked down to 0.15 VIN through a capacitive divider
* The reset opens on P before ONB kicks the gate down, and closes on ON after ONB has let it rise.
.subckt supply_drive VIN VSS P ON ONB G cdw=6u

* divider capacitor, 5.7 times the gate and reset load
xcd ONB G cap_cmim w={cdw} l={cdw}

xmreset1 G P reset_mid VIN sg13_lv_pmos w=0.6u l=0.13u
xmreset2 reset_mid ON VIN VIN sg13_lv_pmos w=0.6u l=0.13u
.ends supply_drive
