* cell_s3: last-stage 2:1 cell, VIN over V2, middle node VOUT
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - VIN     phase 1  pmos, rail  VSS                      VIN
* mid_n    N - VOUT    phase 1  nmos, boot  N (rises from V2)        VSS
* mid_p    P - VOUT    phase 2  nmos, boot  VOUT (P falls from VIN)  VSS
* bottom   N - V2      phase 2  nmos, boot  V2 (N falls from VOUT)   VSS
.subckt cell_s3 VIN VSS VOUT V2 ON1 ONB1 ONBL1 ON2 ONB2 ONBL2

* flying capacitor, 8 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u
xc3 P N cap_cmim w=57.74u l=57.74u
xc4 P N cap_cmim w=57.74u l=57.74u
xc5 P N cap_cmim w=57.74u l=57.74u
xc6 P N cap_cmim w=57.74u l=57.74u
xc7 P N cap_cmim w=57.74u l=57.74u
xc8 P N cap_cmim w=57.74u l=57.74u

* plate parasitics: 1% of the flying capacitor under the bottom plate, wiring on the top
xpn N VSS cparasitic c=400f
xpp P VSS cparasitic c=40f

* top switch driver, 20 um gate in about 0.5 ns
xitop_n gtop ON1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xitop_p gtop ON1 VIN VIN sg13_lv_pmos w=4u l=0.13u

* power switches: 136 ohm each at ss_cold
xstop P gtop VIN VIN sg13_lv_pmos w=20u l=0.13u ng=4
xsmidn N gmidn VOUT VSS sg13_lv_nmos w=9u l=0.13u ng=2
xsmidp P gmidp VOUT VSS sg13_lv_nmos w=9u l=0.13u ng=2
xsbot N gbot V2 VSS sg13_lv_nmos w=9u l=0.13u ng=2

* bootstrap drivers, 220 fF each against 22 fF of gate
xbmidn VIN VSS ON1 ONB1 ONBL1 N gmidn bootstrap cbw=12.1u cbl=12.1u wg=2u wt=0.6u
xbmidp VIN VSS ON2 ONB2 ONBL2 VOUT gmidp bootstrap cbw=12.1u cbl=12.1u wg=2u wt=0.6u
xbbot VIN VSS ON2 ONB2 ONBL2 V2 gbot bootstrap cbw=12.1u cbl=12.1u wg=2u wt=0.6u
.ends cell_s3
