* segment: one complete 5:8 RSC with private V1 and V2
.subckt segment VIN VSS VOUT PHASE RUN RUN1 RUN2 RUN3 HOLD3 BOOSTB12 BOOSTB3

xphases VIN VSS PHASE RUN RUN1 RUN2 RUN3 HOLD3 p1 p2 q1 q2 r1 r2 nonoverlap

* phase drive, shared by the two cells of each stage pair
* ONB of S1 and S3 also swings the divider capacitor of a top switch, hence the wider first inverter.
xdrive1a VIN VSS q1 BOOSTB12 onb1a on1a onbl1a bon1a phase_buffer wonb=2u
xdrive1b VIN VSS q2 BOOSTB12 onb1b on1b onbl1b bon1b phase_buffer wonb=2u
xdrive2a VIN VSS r1 BOOSTB12 onb2a on2a onbl2a bon2a phase_buffer wonb=1.2u
xdrive2b VIN VSS r2 BOOSTB12 onb2b on2b onbl2b bon2b phase_buffer wonb=1.2u
xdrive3a VIN VSS p1 BOOSTB3 onb3a on3a onbl3a bon3a phase_buffer_s3
xdrive3b VIN VSS p2 BOOSTB3 onb3b on3b onbl3b bon3b phase_buffer_s3

* stages in antiphase pairs
xs1a VIN VSS V1 q1 onb1a on1a onbl1a bon1a q2 onb1b on1b onbl1b bon1b BOOSTB12 cell_s1
xs1b VIN VSS V1 q2 onb1b on1b onbl1b bon1b q1 onb1a on1a onbl1a bon1a BOOSTB12 cell_s1
xs2a VIN VSS V1 V2 r1 onb2a on2a onbl2a bon2a r2 onb2b on2b onbl2b bon2b BOOSTB12 cell_s2
xs2b VIN VSS V1 V2 r2 onb2b on2b onbl2b bon2b r1 onb2a on2a onbl2a bon2a BOOSTB12 cell_s2
xs3a VIN VSS VOUT V2 p1 onb3a on3a onbl3a bon3a p2 onb3b on3b onbl3b bon3b BOOSTB3 cell_s3
xs3b VIN VSS VOUT V2 p2 onb3b on3b onbl3b bon3b p1 onb3a on3a onbl3a bon3a BOOSTB3 cell_s3

* hold capacitors, 2 pF each, so that the gate charge of a toggle moves the rails by millivolts
xhold1 V1 VSS cap_cmim w=36.5u l=36.5u
xhold2 V2 VSS cap_cmim w=36.5u l=36.5u

* wiring of the private rails
xwv1 V1 VSS cparasitic c=50f
xwv2 V2 VSS cparasitic c=50f
.ends segment
