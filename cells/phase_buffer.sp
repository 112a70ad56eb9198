* phase_buffer: drive of one phase of a stage pair
* Taps in order at turn-on: ONB falls, ON rises, ONBL falls, BON rises. ONB also kicks the bootstrap K nodes and
* swings the divider capacitor of a top switch, so its inverter is sized per stage.
.subckt phase_buffer VIN VSS P BOOSTB ONB ON ONBL BON wonb=1.2u

xonb_n ONB P VSS VSS sg13_lv_nmos w={wonb/2} l=0.13u
xonb_p ONB P VIN VIN sg13_lv_pmos w={wonb} l=0.13u
xon_n ON ONB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon_p ON ONB VIN VIN sg13_lv_pmos w=1.6u l=0.13u
xonbl_n ONBL ON VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xonbl_p ONBL ON VIN VIN sg13_lv_pmos w=0.8u l=0.13u

* BON = NOR(ONBL, BOOSTB), the boosted phase
xbon_n1 BON ONBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbon_n2 BON BOOSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbon_p1 bon_mid BOOSTB VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xbon_p2 BON ONBL bon_mid VIN sg13_lv_pmos w=0.6u l=0.13u

* wire loads
xwonb ONB VSS cparasitic c=3f
xwon ON VSS cparasitic c=3f
xwonbl ONBL VSS cparasitic c=3f
xwbon BON VSS cparasitic c=2f
.ends phase_buffer
