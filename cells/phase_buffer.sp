* phase_buffer: complementary drive of one clock phase for the cells of a stage pair
* ONB leads ON by one inverter and ONBL lags it by one, as the bootstrap drivers expect.
.subckt phase_buffer VIN VSS P ON ONB ONBL

* three bootstrap drivers and one rail-switch driver hang on each output, about 20 fF
xonb_n ONB P VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xonb_p ONB P VIN VIN sg13_lv_pmos w=1.2u l=0.13u
xon_n ON ONB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon_p ON ONB VIN VIN sg13_lv_pmos w=1.6u l=0.13u
xonbl_n ONBL ON VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xonbl_p ONBL ON VIN VIN sg13_lv_pmos w=0.8u l=0.13u

* wire loads
xwonb ONB VSS cparasitic c=3f
xwon ON VSS cparasitic c=3f
xwonbl ONBL VSS cparasitic c=3f
.ends phase_buffer
