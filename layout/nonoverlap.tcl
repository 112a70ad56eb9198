# nonoverlap layout from the kit's device generators, written to build/layout
# The kit's standard cells of the schematic are drawn as their transistors, named after the instance.

set out build/layout
file mkdir $out
load nonoverlap -force
drc off
source [file join [file dirname [info script]] row.tcl]

# one side of the delay loop
# Side 2 is the mirror image of side 1 about the output gates, every device in the same orientation, and the
# inner nets of both sides share tracks, so the two halves of the dead time see the same devices and wiring.
proc side {k input cross order} {
    set p [list \
        [list xp${k}s 0.3 0.5 p${k}s VSS VIN] \
        [list xp${k}a 0.5 0.13 m$k $input VIN] \
        [list xp${k}b 0.5 0.13 m$k RUN VIN] \
        [list xp${k}c 0.5 0.13 m$k $cross VIN] \
        [list xp${k}e 0.3 0.13 d${k}b d$k VIN] \
        [list xcd$k 1.7 1 VIN d$k VIN] \
        [list xp${k}d 0.5 0.13 d$k m$k p${k}s]]
    set n [list \
        [list xn${k}d 0.3 0.13 d$k m$k VSS] \
        [list xn${k}c 0.8 0.13 m$k $cross n${k}c] \
        [list xcm$k 1.7 1 VSS m$k VSS] \
        [list xn${k}e 0.8 0.13 d${k}b d$k VSS] \
        [list xn${k}b 0.8 0.13 n${k}c RUN n${k}b] \
        [list xn${k}a 0.8 0.13 n${k}b $input n${k}s] \
        [list xn${k}s 0.3 0.5 n${k}s VIN VSS]]
    set joined [list m$k d$k d${k}b]
    if {$order eq "mirrored"} {
        cluster sg13_lv_nmos VSS [lreverse $n]
        jumpers [lreverse $joined]
        cluster sg13_lv_pmos VIN [lreverse $p]
    } else {
        cluster sg13_lv_pmos VIN $p
        jumpers $joined
        cluster sg13_lv_nmos VSS $n
    }
}

side 1 PHASE d2b plain

# output gates: nor3 and o21ai for P, nor2 for Q and R
cluster sg13_lv_pmos VIN {
    {xnorp1_p0 1.12 0.13 xnorp1_net3 d1b VIN}
    {xnorp1_p1 1.12 0.13 xnorp1_net2 run3_b xnorp1_net3}
    {xnorp1_p2 1.12 0.13 P1 HOLD3 xnorp1_net2}
    {xoaip2_p0 1.12 0.15 xoaip2_net14 run3_b VIN}
    {xoaip2_p1 1.12 0.15 P2 d2b xoaip2_net14}
    {xoaip2_p2 1.12 0.15 P2 hold_b VIN}
    {xnorq1_p0 1.12 0.13 xnorq1_net1 d1b VIN}
    {xnorq1_p1 1.12 0.13 Q1 run1_b xnorq1_net1}
    {xnorq2_p0 1.12 0.13 xnorq2_net1 d2b VIN}
    {xnorq2_p1 1.12 0.13 Q2 run1_b xnorq2_net1}
    {xnorr1_p0 1.12 0.13 xnorr1_net1 d1b VIN}
    {xnorr1_p1 1.12 0.13 R1 run2_b xnorr1_net1}
    {xnorr2_p0 1.12 0.13 xnorr2_net1 d2b VIN}
    {xnorr2_p1 1.12 0.13 R2 run2_b xnorr2_net1}}
cluster sg13_lv_nmos VSS {
    {xnorp1_n0 0.77 0.13 P1 d1b VSS}
    {xnorp1_n1 0.77 0.13 P1 run3_b VSS}
    {xnorp1_n2 0.77 0.13 P1 HOLD3 VSS}
    {xoaip2_n0 0.74 0.15 xoaip2_net1 d2b VSS}
    {xoaip2_n2 0.74 0.15 xoaip2_net1 run3_b VSS}
    {xoaip2_n1 0.74 0.15 P2 hold_b xoaip2_net1}
    {xnorq1_n0 0.74 0.13 Q1 d1b VSS}
    {xnorq1_n1 0.74 0.13 Q1 run1_b VSS}
    {xnorq2_n0 0.74 0.13 Q2 d2b VSS}
    {xnorq2_n1 0.74 0.13 Q2 run1_b VSS}
    {xnorr1_n0 0.74 0.13 R1 d1b VSS}
    {xnorr1_n1 0.74 0.13 R1 run2_b VSS}
    {xnorr2_n0 0.74 0.13 R2 d2b VSS}
    {xnorr2_n1 0.74 0.13 R2 run2_b VSS}}

side 2 phase_b d1b mirrored

# input inverters and the hold gate
cluster sg13_lv_pmos VIN {
    {xiphase_p 1.12 0.13 phase_b PHASE VIN}
    {xirun1_p 1.12 0.13 run1_b RUN1 VIN}
    {xirun2_p 1.12 0.13 run2_b RUN2 VIN}
    {xirun3_p 1.12 0.13 run3_b RUN3 VIN}
    {xphold 0.3 0.5 hold_b HOLD3 VIN}
    {xphold_run 0.3 0.13 hold_b RUN VIN}}
cluster sg13_lv_nmos VSS {
    {xiphase_n 0.74 0.13 phase_b PHASE VSS}
    {xirun1_n 0.74 0.13 run1_b RUN1 VSS}
    {xirun2_n 0.74 0.13 run2_b RUN2 VSS}
    {xirun3_n 0.74 0.13 run3_b RUN3 VSS}
    {xnhold 0.5 0.13 hold_b HOLD3 nhold}
    {xnhold_run 0.5 0.13 nhold RUN VSS}}
jumpers {phase_b run1_b run2_b run3_b hold_b VIN VSS}

# The loop's inner nets take the tracks next to the row, side 1 and side 2 on one track each, and keep their
# distance from other tracks.
route {{m1 m2} {d1 d2} d1b d2b {n1c n2c} {n1b n2b} {n1s n2s} {p1s p2s} VSS VIN} \
    {{m1 m2} {d1 d2} d1b d2b RUN PHASE phase_b VIN VSS} {VIN VSS} {m1 d1 d1b d2b}
ports {VIN VSS PHASE RUN RUN1 RUN2 RUN3 HOLD3 P1 P2 Q1 Q2 R1 R2} {VIN VSS}

select top cell
puts "nonoverlap: [box values]"
cd $out
save nonoverlap
gds write nonoverlap
quit -noprompt
