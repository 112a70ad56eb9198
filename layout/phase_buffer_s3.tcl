# phase_buffer_s3 layout from the kit's device generators, written to build/layout

set out build/layout
file mkdir $out
load phase_buffer_s3 -force
drc off
source [file join [file dirname [info script]] row.tcl]

# inverter chain, then the BON gate
cluster sg13_lv_pmos VIN {
    {xonb_p 6 0.13 ONB P VIN}
    {xon_p 1.6 0.13 ON ONB VIN}
    {xonbl_p 0.8 0.13 ONBL ON VIN}
    {xbon_p1 0.6 0.13 bon_mid BOOSTB VIN}
    {xbon_p2 0.6 0.13 BON ONBL bon_mid}}
jumpers {ONB ON ONBL}
cluster sg13_lv_nmos VSS {
    {xonb_n 3 0.13 ONB P VSS}
    {xon_n 0.8 0.13 ON ONB VSS}
    {xonbl_n 0.4 0.13 ONBL ON VSS}
    {xbon_n1 0.3 0.13 BON ONBL VSS}
    {xbon_n2 0.3 0.13 BON BOOSTB VSS}}

route {VSS ONBL VIN ONB ON BON} {P ONB ON BOOSTB ONBL} {VIN VSS} {ONBL}
ports {VIN VSS P BOOSTB ONB ON ONBL BON} {VIN VSS}

select top cell
puts "phase_buffer_s3: [box values]"
cd $out
save phase_buffer_s3
gds write phase_buffer_s3
quit -noprompt
