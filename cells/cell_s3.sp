* cell_s3: last-stage 2:1 cell, VIN over V2, middle node VOUT
*
* switch   between     on with  type        gate reference when on   off gate
* top      P - VIN     phase 1  pmos, rail  VIN - 0.85 VIN           VIN
* mid_n    N - VOUT    phase 1  nmos, boot  N (rises from V2)        N (at V2)
* mid_p    P - VOUT    phase 2  nmos, boot  VOUT (P falls from VIN)  VOUT
* bottom   N - V2      phase 2  nmos, boot  V2 (N falls from VOUT)   V2
.subckt cell_s3 VIN VSS VOUT V2 P1 ONB1 ON1 ONBL1 BON1 P2 ONB2 ON2 ONBL2 BON2 BOOSTB

* flying capacitor, 8 units of 5 pF
xc1 P N cap_cmim w=57.74u l=57.74u
xc2 P N cap_cmim w=57.74u l=57.74u
xc3 P N cap_cmim w=57.74u l=57.74u
xc4 P N cap_cmim w=57.74u l=57.74u
xc5 P N cap_cmim w=57.74u l=57.74u
xc6 P N cap_cmim w=57.74u l=57.74u
xc7 P N cap_cmim w=57.74u l=57.74u
xc8 P N cap_cmim w=57.74u l=57.74u

* flying capacitor emptied while the stage is unboosted, as in power-down, so a long power-down leaves it empty
* rather than charged by the switches' leakage; off in regulation. Weak, since the wake's unboosted toggles run
* with it on.
xmempty P BOOSTB N VSS sg13_lv_nmos w=0.3u l=2u

* power switches, sized for 0.85 VIN of drive: about 136 ohm each at ss_cold
xstop P gtop VIN VIN sg13_lv_pmos w=26u l=0.13u ng=4
xsmidn N gmidn VOUT VSS sg13_lv_nmos w=11u l=0.13u ng=2
xsmidp P gmidp VOUT VSS sg13_lv_nmos w=11u l=0.13u ng=2
xsbot N gbot V2 VSS sg13_lv_nmos w=11u l=0.13u ng=2

* top switch drive: 210 fF against 37 fF
xdtop VIN VSS P1 ON1 ONB1 gtop supply_drive cdw=11.8u

* bootstrap drivers, 300 fF against about 55 fF of gate, top plate and their drawn wiring
* Lift devices at 0.45 um keep S3's first boost within VIN + 50 mV at ff_hot; 0.3 um took the pair over 450 ohm at ss_cold.
* K's pull to the bottom plate from P (Mkdown) at 0.2 um: at turn-on it pulls K down beside ONB's kick, against
* Mkup, which holds K at the top plate until the gate rises. At 0.5 um the drawn K lost that race with fast MOS at
* 85 C and MIM at its low end, and the gate stayed on the bottom plate; at 0.2 um it still wins with 10 fF more on
* each K. P has fallen before turn-off, so it leaves the upward kick alone.
xbmidn VIN VSS P1 ONB1 ONBL1 BON1 BOOSTB N gmidn bootstrap cbw=14u wg=2u wt=0.6u wr=0.45u lkd=0.2u
xbmidp VIN VSS P2 ONB2 ONBL2 BON2 BOOSTB VOUT gmidp bootstrap cbw=14u wg=2u wt=0.6u wr=0.45u lkd=0.2u
xbbot VIN VSS P2 ONB2 ONBL2 BON2 BOOSTB V2 gbot bootstrap cbw=14u wg=2u wt=0.6u wr=0.45u lkd=0.2u
.ends cell_s3
