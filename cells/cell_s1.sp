* cell_s1: first-stage 2:1 cell, VIN over VSS, middle node V1
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - VIN     phase 1  pmos, rail  VIN - 0.85 VIN           VIN
* mid_n    N - V1      phase 1  nmos, boot  N (rises from VSS)       N (at VSS)
* mid_p    P - V1      phase 2  nmos, boot  V1 (P falls from VIN)    V1
* bottom   N - VSS     phase 2  nmos, rail  VSS                      VSS
.subckt cell_s1 VIN VSS V1 P1 ONB1 ON1 ONBL1 BON1 P2 ONB2 ON2 ONBL2 BON2 BOOSTB

* flying capacitor, 2 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u

* flying capacitor emptied while the stage is unboosted, as in power-down, so a long power-down leaves it empty
* rather than charged by the switches' leakage; off in regulation. Weak, since the wake's unboosted toggles run
* with it on.
xmempty P BOOSTB N VSS sg13_lv_nmos w=0.3u l=2u

* plate and gate wiring
xpn N VSS cparasitic c=100f
xpp P VSS cparasitic c=15f
xwtop gtop VSS cparasitic c=1f
xwbot gbot VSS cparasitic c=1f
xwmidn gmidn VSS cparasitic c=1f
xwmidp gmidp VSS cparasitic c=1f

* power switches, sized for 0.85 VIN of drive: about 540 ohm each at ss_cold
xstop P gtop VIN VIN sg13_lv_pmos w=6.5u l=0.13u
xsmidn N gmidn V1 VSS sg13_lv_nmos w=2.8u l=0.13u
xsmidp P gmidp V1 VSS sg13_lv_nmos w=2.8u l=0.13u
xsbot N gbot VSS VSS sg13_lv_nmos w=2u l=0.13u

* rail switch drives: 61 fF against 10.7 fF, 25 fF against 4.5 fF
xdtop VIN VSS P1 ON1 ONB1 gtop supply_drive cdw=6.4u
xdbot VIN VSS ON2 ONB2 ONBL2 gbot ground_drive cdw=4.1u

* bootstrap drivers, 82 fF against 14 fF of gate and top plate
* The kick capacitor is scaled to the smaller Mgate and Mtop for the same kick as in S3, since a larger one lifts K
* further above the falling top plate at turn-off.
* The lift devices are narrow so that K, held only weakly to the bottom plate, keeps up when the first boost of a
* wake lifts the plate under a switch that is already on.
xbmidn VIN VSS P1 ONB1 ONBL1 BON1 BOOSTB N gmidn bootstrap cbw=7.4u wg=0.6u wt=0.3u ckw=3.5u wr=0.3u
xbmidp VIN VSS P2 ONB2 ONBL2 BON2 BOOSTB V1 gmidp bootstrap cbw=7.4u wg=0.6u wt=0.3u ckw=3.5u wr=0.3u
.ends cell_s1
