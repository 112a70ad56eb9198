# cell_s3 layout from the kit's device generators, written to build/layout

set out build/layout
file mkdir $out
load cell_s3 -force
drc off

# drawing helpers
proc grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# pins: net, side (lower or upper), x, y where the stub starts, stub layer
set pins {}
set stripes {}
set bridges {}
set feeds {}
set jumped {}
set x 0.0
set row_top 0.0

proc pin {net side px py layer} {
    lappend ::pins [list $net $side $px $py $layer]
}

# MOS devices in clusters over one tap strip
proc cluster {type body devices} {
    global x row_top
    set start $x
    set tallest 0.0
    set x [expr {$x + 1.2}]
    foreach device $devices {
        lassign $device name w l nf drain gate source
        box [grid $x]um 0 [grid $x]um 0
        magic::gencell sg13g2::$type $name w $w l $l nf $nf botc 0 viagate 0
        select cell $name
        lassign [box values] llx lly urx ury
        set height [expr {$ury - $lly}]
        set row_top [expr {max($row_top, $height)}]
        set tallest [expr {max($tallest, $height)}]
        set inner [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
        set pitch [expr {$l + 0.38}]
        set bottom [expr {$type eq "sg13_lv_pmos" ? 0.45 : 0.3}]

        # drains on even stripes, sources on odd ones
        # The first metal of each stripe is carried below the diffusion, because a narrow device's own is under
        # the minimum area (M1.d).
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set px [expr {$x + $inner + 0.15 + $k * $pitch}]
            rect m1 [expr {$px - 0.13}] -0.2 [expr {$px + 0.13}] [expr {$bottom + 0.1}]
            pin $net lower $px $bottom m2
            lappend ::stripes [list $net $px $bottom]
        }

        # gate pads joined on the first metal, then up on the second
        set first [expr {$x + $inner + 0.15 + 0.5 * $pitch}]
        set last [expr {$first + ($nf - 1) * $pitch}]
        rect m1 [expr {$first - 0.13}] [expr {$height - 0.23}] [expr {$last + 0.13}] [expr {$height - 0.07}]
        rect m1 [expr {$first - 0.13}] [expr {$height - 0.23}] [expr {$first + 0.13}] [expr {$height + 0.5}]
        via via1 $first [expr {$height + 0.3}]
        if {[string index $gate 0] eq "="} {
            lappend ::bridges [list [string range $gate 1 end] $first [expr {$height + 0.3}]]
        } else {
            pin $gate upper $first [expr {$height + 0.3}] m2
        }
        if {$nf > 1} {lappend ::feeds [list $drain [expr {$x + $inner}]]}
        set x [expr {$urx + 0.6}]
    }
    set end [expr {$x - 0.6}]

    # tap strip under the cluster
    if {$type eq "sg13_lv_pmos"} {
        rect nwell $start -1.75 $end [expr {$tallest - 0.06}]
        rect nsd [expr {$start + 0.3}] -1.45 [expr {$end - 0.3}] -0.65
        rect nsc [expr {$start + 0.4}] -1.3 [expr {$end - 0.4}] -0.8
    } else {
        rect psd [expr {$start + 0.3}] -1.45 [expr {$end - 0.3}] -0.65
        rect psc [expr {$start + 0.4}] -1.3 [expr {$end - 0.4}] -0.8
    }
    rect m1 [expr {$start + 0.3}] -1.35 [expr {$end - 0.3}] -0.75
    via via1 [expr {$start + 0.5}] -1.05
    pin $body lower [expr {$start + 0.5}] -1.05 m2
    set x [expr {$x + 1.4}]
}

# MIM capacitor with both plates brought down on Metal4
# The bottom plate is tapped below the MIM and the top plate beside it, each more than 0.81 um from the MIM (MIM.i).
proc capacitor {name side top bottom} {
    global x
    set plate 1.6
    box [grid $x]um ${plate}um [grid $x]um ${plate}um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set edge [expr {$x + $side + 1.2}]

    rect m5 [expr {$x + 0.5}] 0.1 [expr {$x + 1.5}] [expr {$plate + 0.1}]
    via via4 [expr {$x + 1.0}] 0.5
    pin $bottom lower [expr {$x + 1.0}] 0.5 m4

    rect m6 [expr {$edge - 2.0}] [expr {$plate + 1.1}] [expr {$edge + 2.25}] [expr {$plate + 2.8}]
    rect m5 [expr {$edge + 0.6}] [expr {$plate + 0.7}] [expr {$edge + 2.2}] [expr {$plate + 2.6}]
    rect via5 [expr {$edge + 0.95}] [expr {$plate + 1.5}] [expr {$edge + 1.85}] [expr {$plate + 2.4}]
    via via4 [expr {$edge + 1.4}] [expr {$plate + 0.85}]
    pin $top lower [expr {$edge + 1.4}] [expr {$plate + 0.85}] m4
    set x [expr {$edge + 2.25 + 2.0}]
}

# Metal4 jumpers between the upper and lower track of each net
proc jumpers {nets} {
    global x
    set x [expr {$x + 0.4}]
    foreach net $nets {
        if {[lsearch $::jumped $net] >= 0} continue
        lappend ::jumped $net
        pin $net upper $x 0 jumper
        pin $net lower $x 0 jumper
        set x [expr {$x + 1.2}]
    }
    set x [expr {$x + 0.8}]
}

# bootstrap driver and its power switch
# The order keeps the kick node K and the gate short: their wiring adds to the small kick capacitor and to the
# gate's share of the bootstrap capacitor. The top-plate switch and the gate-to-bottom-plate switch take their
# gates from K over Metal3 bridges rather than a track and a jumper, for the same reason.
proc bootstrap {b phase onb onbl bon ref gate switch drain source} {
    capacitor ${b}_cb 14 ${b}_top ${b}_bottom
    cluster sg13_lv_pmos ${b}_top [list \
        [list ${b}_mcharge 0.5 0.13 1 ${b}_top $gate VIN] \
        [list ${b}_mtop 0.6 0.13 1 $gate =${b}_k ${b}_top] \
        [list ${b}_mkup 0.3 0.13 1 ${b}_k $gate ${b}_top]]
    jumpers [list $gate]
    capacitor ${b}_ck 6 $onb ${b}_k
    cluster sg13_lv_nmos VSS [list \
        [list ${b}_mknudge 0.3 0.5 1 ${b}_k $onb VIN] \
        [list ${b}_mkcascode 0.3 0.13 1 ${b}_k VIN ${b}_k_mid] \
        [list ${b}_mgate 2 0.13 1 $gate =${b}_k ${b}_bottom] \
        [list ${b}_mkdown 0.3 0.2 1 ${b}_k_mid $phase ${b}_bottom] \
        [list ${b}_mref 0.45 0.13 1 ${b}_bottom $gate ${b}_ref_mid] \
        [list $switch 5.5 0.13 2 $drain $gate $source] \
        [list ${b}_mbon 0.45 0.13 1 ${b}_ref_mid $bon $ref] \
        [list ${b}_mbottom 0.6 0.13 1 ${b}_bottom $onbl VSS] \
        [list ${b}_munboost 0.3 0.13 1 ${b}_bottom BOOSTB VSS]]
    jumpers [list VIN $onb]
}

# row, left to right
cluster sg13_lv_pmos VIN {
    {dtop_mreset1 0.6 0.13 1 gtop P1 dtop_reset_mid}
    {dtop_mreset2 0.6 0.13 1 dtop_reset_mid ON1 VIN}
    {stop 6.5 0.13 4 P gtop VIN}}
jumpers {gtop}
capacitor dtop_cd 11.8 ONB1 gtop
bootstrap bmidn P1 ONB1 ONBL1 BON1 N gmidn smidn N VOUT
cluster sg13_lv_nmos VSS {
    {mempty 0.3 2 1 P BOOSTB N}}
bootstrap bmidp P2 ONB2 ONBL2 BON2 VOUT gmidp smidp P VOUT
bootstrap bbot P2 ONB2 ONBL2 BON2 V2 gbot sbot N V2
set row_end $x

# bridges from a gate to the nearest stripe of its net
foreach bridge $bridges {
    lassign $bridge net gx gy
    set best {}
    foreach stripe $stripes {
        lassign $stripe name px py
        if {$name eq $net && ($best eq "" || abs($px - $gx) < abs([lindex $best 0] - $gx))} {
            set best [list $px $py]
        }
    }
    lassign $best px py
    set top [expr {$gy + 0.5}]
    rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$top + 0.15}]
    via via2 $gx $top
    via via2 $px $py
    rect m3 [expr {min($gx, $px) - 0.15}] [expr {$top - 0.15}] [expr {max($gx, $px) + 0.15}] [expr {$top + 0.15}]
    rect m3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$top + 0.15}]
}

# tracks, in order away from the row
# Every net has one Metal3 track above the row for its gates and one below for the rest, and the jumpers join the
# two. The kick nodes, the switch gates and the bootstrap top plates take the tracks next to the row, because
# every femtofarad there is taken from a capacitive divider. P and N take the lowest tracks, next to their buses.
set close {}
foreach b {bmidn bmidp bbot} gate {gmidn gmidp gbot} {
    lappend close ${b}_k $gate ${b}_top
}
lappend close gtop
set power {VSS VIN VOUT V2}
foreach pin $pins {
    lassign $pin net side px
    dict lappend spans $side,$net $px
}
set lower {}
set upper {}
foreach key [lsort [dict keys $spans]] {
    lassign [split $key ,] side net
    if {$net in {P N}} continue
    if {$side eq "lower"} {lappend lower $net} else {lappend upper $net}
}
foreach net [concat $lower $upper] {
    if {$net in $lower && $net in $upper && $net ni $jumped} {error "$net has no jumper"}
}
proc first {nets order} {
    concat [lmap net $order {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $order ? [continue] : $net}}]
}
set lower [first $lower [concat $close $power]]
set upper [first $upper $close]

set y -2.2
foreach net $lower {
    set width [expr {$net in $power ? 1.0 : 0.3}]
    dict set track lower,$net [list [expr {$y - $width / 2}] $width]
    set y [expr {$y - $width - 0.6}]
}
dict set track lower,P [list [expr {$y - 1.45}] 2.5]
dict set track lower,N [list [expr {$y - 5.2}] 2.0]
set array_top [expr {$y - 6.7}]
set y [expr {$row_top + 0.8}]
foreach net $upper {
    dict set track upper,$net [list [expr {$y + 0.15}] 0.3]
    set y [expr {$y + 0.9}]
}

foreach key [dict keys $spans] {
    lassign [dict get $track $key] ty width
    set xs [dict get $spans $key]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m3 $x1 [expr {$ty - $width / 2}] $x2 [expr {$ty + $width / 2}]
    dict set ends $key $x1
}

# stubs from each pin to its track
foreach pin $pins {
    lassign $pin net side px py layer
    lassign [dict get $track $side,$net] ty
    if {$layer eq "jumper"} {
        lassign [dict get $track upper,$net] y1
        lassign [dict get $track lower,$net] y2
        rect m4 [expr {$px - 0.15}] [expr {$y2 - 0.15}] [expr {$px + 0.15}] [expr {$y1 + 0.15}]
        via via3 $px $y1
        via via3 $px $y2
        continue
    }
    set y1 [expr {min($py, $ty) - 0.15}]
    set y2 [expr {max($py, $ty) + 0.15}]
    if {$layer eq "m2"} {
        rect m2 [expr {$px - 0.1}] $y1 [expr {$px + 0.1}] $y2
        via via2 $px $ty
    } else {
        rect m4 [expr {$px - 0.15}] $y1 [expr {$px + 0.15}] $y2
        via via3 $px $ty
    }
}

# flying capacitor array, 2 rows of 4 units of 5 pF
# The generator refuses a side over 30 um, a limit the kit's DRC deck does not have, so it is raised for the unit.
set unit 57.74
set pitch [expr {$unit + 1.2 + 2.0}]
set columns 4
set width [expr {$columns * $pitch - 2.0}]
set left 0.0
foreach row {0 1} {
    for {set column 0} {$column < $columns} {incr column} {
        set ux [expr {$left + $column * $pitch}]
        set uy [expr {$array_top - ($row + 1) * ($unit + 1.2) - $row * 2.0}]
        box [grid $ux]um [grid $uy]um [grid $ux]um [grid $uy]um
        magic::gencell sg13g2::cap_cmim c[expr {$row * $columns + $column + 1}] w $unit l $unit wmax 60 lmax 60
    }
}

# N: Metal5 bus along the top edge, bars between units
rect m5 $left $array_top [expr {$left + $width}] [expr {$array_top + 3.0}]
set gap_top [expr {$array_top - $unit - 1.2}]
for {set column 0} {$column < $columns} {incr column} {
    set ux [expr {$left + $column * $pitch}]
    rect m5 [expr {$ux + 10}] [expr {$gap_top - 2.5}] [expr {$ux + $unit - 10}] [expr {$gap_top + 0.5}]
    if {$column > 0} {
        foreach row {0 1} {
            set uy [expr {$array_top - ($row + 1) * ($unit + 1.2) - $row * 2.0}]
            rect m5 [expr {$ux - 2.5}] [expr {$uy + 10}] [expr {$ux + 0.5}] [expr {$uy + $unit - 10}]
        }
    }
}

# P: TopMetal1 bus above it, one bar down each column
set bus [expr {$array_top + 3.6}]
rect m6 $left $bus [expr {$left + $width}] [expr {$bus + 3.4}]
for {set column 0} {$column < $columns} {incr column} {
    set center [expr {$left + $column * $pitch + $pitch / 2 - 1.0}]
    rect m6 [expr {$center - 5}] [expr {$array_top - 4}] [expr {$center + 5}] [expr {$bus + 1}]
}

# second row hangs from the first
for {set column 0} {$column < $columns} {incr column} {
    set center [expr {$left + $column * $pitch + $pitch / 2 - 1.0}]
    rect m6 [expr {$center - 5}] [expr {$gap_top - 4}] [expr {$center + 5}] [expr {$gap_top + 3}]
}

# plate feeds under each power switch
# P climbs from its track to the TopMetal1 bus, N from its track to the Metal5 bus.
foreach feed $feeds {
    lassign $feed net fx
    if {$net ni {P N}} continue
    lassign [dict get $track lower,$net] ty
    rect m4 $fx [expr {$ty - 0.5}] [expr {$fx + 2.6}] [expr {$ty + 0.5}]
    via via3 [expr {$fx + 0.3}] $ty
    if {$net eq "N"} {
        via via4 [expr {$fx + 2.0}] $ty
    } else {
        via via4 [expr {$fx + 1.0}] $ty
        rect m5 [expr {$fx + 0.6}] [expr {$ty - 0.9}] [expr {$fx + 3.2}] [expr {$ty + 0.9}]
        rect via5 [expr {$fx + 1.7}] [expr {$ty - 0.45}] [expr {$fx + 2.6}] [expr {$ty + 0.45}]
    }
}

# ports and inner nets, labelled on their tracks
set ports {VIN VSS VOUT V2 P1 ONB1 ON1 ONBL1 BON1 P2 ONB2 ON2 ONBL2 BON2 BOOSTB}
set inner {P N gtop gmidn gmidp gbot}
set number 0
foreach net [concat $ports $inner] {
    if {[dict exists $ends lower,$net]} {
        set key lower,$net
    } elseif {[dict exists $ends upper,$net]} {
        set key upper,$net
    } else {
        # ON2 reaches no device in this cell, so it gets a pad of its own
        set ty [expr {$y + 0.15}]
        rect m3 0 [expr {$ty - 0.15}] 1.0 [expr {$ty + 0.15}]
        dict set track upper,$net [list $ty 0.3]
        dict set ends upper,$net 0
        set key upper,$net
    }
    lassign [dict get $track $key] ty
    set lx [expr {[dict get $ends $key] + 0.15}]
    box [grid $lx]um [grid [expr {$ty - 0.1}]]um [grid [expr {$lx + 0.1}]]um [grid [expr {$ty + 0.1}]]um
    label $net c metal3
    if {$net in $ports} {
        port make [incr number]
        port use [expr {$net in {VIN VSS} ? "power" : "signal"}]
    }
}

select top cell
puts "cell_s3: [box values] row end $row_end"
cd $out
save cell_s3
gds write cell_s3
quit -noprompt
