* segment: one complete 5:8 RSC with private V1 and V2
.subckt segment VIN VSS VOUT PHASE RUN STAGE12 CLAMP

xphases VIN VSS PHASE RUN STAGE12 p1 p2 q1 q2 nonoverlap

* phase drive, shared by the two cells of each stage pair
xdrive3a VIN VSS p1 on3a onb3a onbl3a phase_buffer
xdrive3b VIN VSS p2 on3b onb3b onbl3b phase_buffer
xdrive12a VIN VSS q1 on12a onb12a onbl12a phase_buffer
xdrive12b VIN VSS q2 on12b onb12b onbl12b phase_buffer

* stages in antiphase pairs
xs1a VIN VSS V1 on12a onb12a onbl12a on12b onb12b onbl12b cell_s1
xs1b VIN VSS V1 on12b onb12b onbl12b on12a onb12a onbl12a cell_s1
xs2a VIN VSS V1 V2 on12a onb12a onbl12a on12b onb12b onbl12b cell_s2
xs2b VIN VSS V1 V2 on12b onb12b onbl12b on12a onb12a onbl12a cell_s2
xs3a VIN VSS VOUT V2 on3a onb3a onbl3a on3b onb3b onbl3b cell_s3
xs3b VIN VSS VOUT V2 on3b onb3b onbl3b on3a onb3a onbl3a cell_s3

* start-up clamp of V2, sized to sink both S3 cells charging from VIN
xiclamp_n clampb CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xiclamp_p clampb CLAMP VIN VIN sg13_lv_pmos w=0.6u l=0.13u
xigclamp_n gclamp clampb VSS VSS sg13_lv_nmos w=1u l=0.13u
xigclamp_p gclamp clampb VIN VIN sg13_lv_pmos w=2u l=0.13u
xclamp V2 gclamp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* wiring of the private rails
xwv1 V1 VSS cparasitic c=50f
xwv2 V2 VSS cparasitic c=50f
.ends segment
