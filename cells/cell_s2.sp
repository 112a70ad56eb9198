* cell_s2: second-stage 2:1 cell, V1 over VSS, middle node V2
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - V1      phase 1  nmos, boot  P (rises from V2)        VSS
* mid_n    N - V2      phase 1  nmos, boot  N (rises from VSS)       VSS
* mid_p    P - V2      phase 2  nmos, boot  V2 (P falls from V1)     VSS
* bottom   N - VSS     phase 2  nmos, rail  VSS                      VSS
.subckt cell_s2 VIN VSS V1 V2 ON1 ONB1 ONBL1 ON2 ONB2 ONBL2

* flying capacitor, 4 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u
xc3 P N cap_cmim w=57.74u l=57.74u
xc4 P N cap_cmim w=57.74u l=57.74u

* plate parasitics
xpn N VSS cparasitic c=200f
xpp P VSS cparasitic c=20f

* rail switch driver
xibot_n gbot ONB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xibot_p gbot ONB2 VIN VIN sg13_lv_pmos w=1u l=0.13u

* power switches: 272 ohm each at ss_cold
xstop P gtop V1 VSS sg13_lv_nmos w=4.5u l=0.13u
xsmidn N gmidn V2 VSS sg13_lv_nmos w=4.5u l=0.13u
xsmidp P gmidp V2 VSS sg13_lv_nmos w=4.5u l=0.13u
xsbot N gbot VSS VSS sg13_lv_nmos w=3u l=0.13u

* bootstrap drivers, 110 fF each against 11 fF of gate
xbtop VIN VSS ON1 ONB1 ONBL1 P gtop bootstrap cbw=8.6u cbl=8.6u wg=1u wt=0.4u
xbmidn VIN VSS ON1 ONB1 ONBL1 N gmidn bootstrap cbw=8.6u cbl=8.6u wg=1u wt=0.4u
xbmidp VIN VSS ON2 ONB2 ONBL2 V2 gmidp bootstrap cbw=8.6u cbl=8.6u wg=1u wt=0.4u
.ends cell_s2
