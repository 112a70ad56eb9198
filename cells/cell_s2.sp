* cell_s2: second-stage 2:1 cell, V1 over VSS, middle node V2
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - V1      phase 1  nmos, boot  P (rises from V2)        P (at V2)
* mid_n    N - V2      phase 1  nmos, boot  N (rises from VSS)       N (at VSS)
* mid_p    P - V2      phase 2  nmos, boot  V2 (P falls from V1)     V2
* bottom   N - VSS     phase 2  nmos, rail  VSS                      VSS
.subckt cell_s2 VIN VSS V1 V2 P1 ONB1 ON1 ONBL1 BON1 P2 ONB2 ON2 ONBL2 BON2 BOOSTB

* flying capacitor, 4 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u
xc3 P N cap_cmim w=57.74u l=57.74u
xc4 P N cap_cmim w=57.74u l=57.74u

* flying capacitor emptied while the stage is unboosted, as in power-down, so a long power-down leaves it empty
* rather than charged by the switches' leakage; off in regulation. Weak, since the wake's unboosted toggles run
* with it on.
xmempty P BOOSTB N VSS sg13_lv_nmos w=0.3u l=2u

* plate and gate wiring
xpn N VSS cparasitic c=200f
xpp P VSS cparasitic c=20f
xwbot gbot VSS cparasitic c=1f
xwtop gtop VSS cparasitic c=1f
xwmidn gmidn VSS cparasitic c=1f
xwmidp gmidp VSS cparasitic c=1f

* power switches, sized for 0.85 VIN of drive: about 270 ohm each at ss_cold
xstop P gtop V1 VSS sg13_lv_nmos w=5.5u l=0.13u
xsmidn N gmidn V2 VSS sg13_lv_nmos w=5.5u l=0.13u
xsmidp P gmidp V2 VSS sg13_lv_nmos w=5.5u l=0.13u
xsbot N gbot VSS VSS sg13_lv_nmos w=4u l=0.13u

* rail switch drive: 42 fF against 7.5 fF
xdbot VIN VSS ON2 ONB2 ONBL2 gbot ground_drive cdw=5.3u

* bootstrap drivers, 78 fF against 14 fF of gate and top plate, kick capacitor scaled as in S1
xbtop VIN VSS P1 ONB1 ONBL1 BON1 BOOSTB P gtop bootstrap cbw=7.2u wg=1u wt=0.4u ckw=4u
xbmidn VIN VSS P1 ONB1 ONBL1 BON1 BOOSTB N gmidn bootstrap cbw=7.2u wg=1u wt=0.4u ckw=4u
xbmidp VIN VSS P2 ONB2 ONBL2 BON2 BOOSTB V2 gmidp bootstrap cbw=7.2u wg=1u wt=0.4u ckw=4u
.ends cell_s2
