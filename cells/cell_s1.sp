* cell_s1: first-stage 2:1 cell, VIN over VSS, middle node V1
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - VIN     phase 1  pmos, rail  VSS                      VIN
* mid_n    N - V1      phase 1  nmos, boot  N (rises from VSS)       VSS
* mid_p    P - V1      phase 2  nmos, boot  V1 (P falls from VIN)    VSS
* bottom   N - VSS     phase 2  nmos, rail  VSS                      VSS
.subckt cell_s1 VIN VSS V1 ON1 ONB1 ONBL1 ON2 ONB2 ONBL2

* flying capacitor, 2 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u

* plate parasitics
xpn N VSS cparasitic c=100f
xpp P VSS cparasitic c=15f

* rail switch drivers
xitop_n gtop ON1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xitop_p gtop ON1 VIN VIN sg13_lv_pmos w=1.2u l=0.13u
xibot_n gbot ONB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xibot_p gbot ONB2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u

* power switches: 544 ohm each at ss_cold
xstop P gtop VIN VIN sg13_lv_pmos w=5u l=0.13u
xsmidn N gmidn V1 VSS sg13_lv_nmos w=2.2u l=0.13u
xsmidp P gmidp V1 VSS sg13_lv_nmos w=2.2u l=0.13u
xsbot N gbot VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* bootstrap drivers, 55 fF each against 5.5 fF of gate
xbmidn VIN VSS ON1 ONB1 ONBL1 N gmidn bootstrap cbw=6.1u cbl=6.1u wg=0.6u wt=0.3u
xbmidp VIN VSS ON2 ONB2 ONBL2 V1 gmidp bootstrap cbw=6.1u cbl=6.1u wg=0.6u wt=0.3u
.ends cell_s1
