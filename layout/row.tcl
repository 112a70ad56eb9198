# Row helpers for the small drawn blocks, sourced by their layout scripts

set pins {}
set jumped {}
set x 0.0
set row_top 0.0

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

# net, side (lower for diffusion, upper for gates), x, y where the stub starts, stub layer
proc pin {net side px py layer} {
    lappend ::pins [list $net $side $px $py $layer]
}

# MOS devices side by side over one tap strip, each {name w l drain gate source}
proc cluster {type body devices} {
    global x row_top
    set start $x
    set tallest 0.0
    set x [expr {$x + 1.2}]
    foreach device $devices {
        lassign $device name w l drain gate source
        box [grid $x]um 0 [grid $x]um 0
        magic::gencell sg13g2::$type $name w $w l $l nf 1 botc 0 viagate 0
        select cell $name
        lassign [box values] llx lly urx ury
        set height [expr {$ury - $lly}]
        set row_top [expr {max($row_top, $height)}]
        set tallest [expr {max($tallest, $height)}]
        set inner [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
        set pitch [expr {$l + 0.38}]
        set bottom [expr {$type eq "sg13_lv_pmos" ? 0.45 : 0.3}]

        # Each contact stripe's first metal is carried below the diffusion, because a narrow device's own is under
        # the minimum area (M1.d). A stripe on the body net runs on into the tap strip, which saves its stub the
        # way down past the signal tracks.
        foreach k {0 1} net [list $drain $source] {
            set px [expr {$x + $inner + 0.15 + $k * $pitch}]
            if {$net eq $body} {
                rect m1 [expr {$px - 0.13}] -1.35 [expr {$px + 0.13}] [expr {$bottom + 0.1}]
                rect m2 [expr {$px - 0.13}] -0.2 [expr {$px + 0.13}] [expr {$bottom + 0.15}]
            } else {
                rect m1 [expr {$px - 0.13}] -0.2 [expr {$px + 0.13}] [expr {$bottom + 0.1}]
                pin $net lower $px $bottom m2
            }
        }

        # gate pad up to the second metal
        set gx [expr {$x + $inner + 0.15 + 0.5 * $pitch}]
        rect m1 [expr {$gx - 0.13}] [expr {$height - 0.23}] [expr {$gx + 0.13}] [expr {$height + 0.5}]
        via via1 $gx [expr {$height + 0.3}]
        pin $gate upper $gx [expr {$height + 0.3}] m2
        set x [expr {$urx + 0.45}]
    }
    set end [expr {$x - 0.45}]

    # tap strip
    if {$type eq "sg13_lv_pmos"} {
        rect nwell $start -1.75 $end [expr {$tallest - 0.06}]
        rect nsd [expr {$start + 0.3}] -1.45 [expr {$end - 0.3}] -0.65
        rect nsc [expr {$start + 0.4}] -1.3 [expr {$end - 0.4}] -0.8
    } else {
        rect psd [expr {$start + 0.3}] -1.45 [expr {$end - 0.3}] -0.65
        rect psc [expr {$start + 0.4}] -1.3 [expr {$end - 0.4}] -0.8
    }
    rect m1 [expr {$start + 0.3}] -1.35 $end -0.75
    via via1 [expr {$start + 0.5}] -1.05
    rect m2 [expr {$start + 0.37}] -1.35 [expr {$start + 0.63}] -0.75
    pin $body lower [expr {$start + 0.5}] -1.05 m2
    set x [expr {$x + 1.4}]
}

# Metal4 columns that join a net's upper and lower tracks
proc jumpers {nets} {
    global x
    set x [expr {$x + 0.4}]
    foreach net $nets {
        if {$net in $::jumped} {error "$net has two jumpers"}
        lappend ::jumped $net
        pin $net upper $x 0 jumper
        pin $net lower $x 0 jumper
        set x [expr {$x + 1.0}]
    }
    set x [expr {$x + 0.6}]
}

# Tracks in the given order away from the row, unlisted nets after them. An entry of two nets puts both on one
# track, which the matched sides use so that their nodes see the same wiring. Tracks of the nets in apart keep
# 1.2 um from their neighbours rather than 0.5 um, to cut the coupling on timing nodes.
proc route {lower_order upper_order power {apart {}}} {
    global pins row_top
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net side px
        dict lappend spans $side,$net $px
    }
    foreach side {lower upper} {
        set nets [lmap key [lsort [dict keys $spans $side,*]] {lindex [split $key ,] 1}]
        set order [set ${side}_order]
        set listed [concat {*}$order]
        set present [lmap entry $order {expr {[dict exists $spans $side,[lindex $entry 0]] ? $entry : [continue]}}]
        set rest [lmap net $nets {expr {$net in $listed ? [continue] : [list $net]}}]
        set $side [concat $present $rest]
    }
    foreach key [dict keys $spans upper,*] {
        set net [lindex [split $key ,] 1]
        if {[dict exists $spans lower,$net] && $net ni $::jumped} {error "$net has no jumper"}
    }

    # track heights
    set tracks [dict create]
    foreach side {lower upper} sign {-1 1} start [list -0.5 [expr {$row_top + 0.8}]] {
        set y $start
        set last 0
        foreach entry [set $side] {
            set width [expr {[lindex $entry 0] in $power ? 1.0 : 0.3}]
            set spaced [expr {[lindex $entry 0] in $apart}]
            if {($spaced || $last) && $y != $start} {set y [expr {$y + $sign * 0.7}]}
            foreach net $entry {dict set tracks $side,$net [list [expr {$y + $sign * $width / 2}] $width]}
            set y [expr {$y + $sign * ($width + 0.5)}]
            set last $spaced
        }
    }

    # tracks, and a check that two nets on one track stay apart
    # Supply tracks run the whole width, as rails for the level above.
    set all [concat {*}[dict values $spans]]
    set drawn [dict create]
    foreach key [dict keys $spans] {
        lassign [dict get $tracks $key] ty width
        set xs [dict get $spans $key]
        if {[lindex [split $key ,] 1] in $power} {set xs $all}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $drawn $ty]} {
            foreach {a b} [dict get $drawn $ty] {
                if {$x1 < $b + 0.5 && $x2 > $a - 0.5} {error "$key overlaps a track that it shares"}
            }
        }
        dict lappend drawn $ty $x1 $x2
        rect m3 $x1 [expr {$ty - $width / 2}] $x2 [expr {$ty + $width / 2}]
        dict set ::ends $key $x1
    }
    set ::tracks $tracks

    # stubs
    foreach pin $pins {
        lassign $pin net side px py layer
        lassign [dict get $tracks $side,$net] ty
        if {$layer eq "jumper"} {
            if {$side eq "lower"} continue
            lassign [dict get $tracks lower,$net] y2
            rect m4 [expr {$px - 0.15}] [expr {$y2 - 0.15}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
            via via3 $px $ty
            via via3 $px $y2
            continue
        }
        rect m2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $ty) + 0.15}]
        via via2 $px $ty
    }
}

# port labels at the left end of each port's lower track, or its upper one
proc ports {names power} {
    set number 0
    foreach net $names {
        set key [expr {[dict exists $::ends lower,$net] ? "lower,$net" : "upper,$net"}]
        lassign [dict get $::tracks $key] ty
        set lx [expr {[dict get $::ends $key] + 0.15}]
        box [grid $lx]um [grid [expr {$ty - 0.1}]]um [grid [expr {$lx + 0.1}]]um [grid [expr {$ty + 0.1}]]um
        label $net c metal3
        port make [incr number]
        port use [expr {$net in $power ? "power" : "signal"}]
    }
}
