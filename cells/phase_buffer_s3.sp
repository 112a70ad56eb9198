* phase_buffer_s3: phase_buffer at the S3 size (wonb=6u), drawn as its own cell
* Its devices are those of phase_buffer with wonb=6u, so a change there must be made here too. Its wiring comes
* from extraction, so it has no wire loads.
.subckt phase_buffer_s3 VIN VSS P BOOSTB ONB ON ONBL BON

xonb_n ONB P VSS VSS sg13_lv_nmos w=3u l=0.13u
xonb_p ONB P VIN VIN sg13_lv_pmos w=6u l=0.13u
xon_n ON ONB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon_p ON ONB VIN VIN sg13_lv_pmos w=1.6u l=0.13u
xonbl_n ONBL ON VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xonbl_p ONBL ON VIN VIN sg13_lv_pmos w=0.8u l=0.13u

* BON = NOR(ONBL, BOOSTB), the boosted phase
xbon_n1 BON ONBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbon_n2 BON BOOSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbon_p1 bon_mid BOOSTB VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xbon_p2 BON ONBL bon_mid VIN sg13_lv_pmos w=0.6u l=0.13u
.ends phase_buffer_s3
