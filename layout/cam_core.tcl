# cam_core layout, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cam_core.tcl

drc off

set root [pwd]
set outdir $root/build/layout
file mkdir $outdir

# Every device is one finger in its own guard ring, with the gate contact at the bottom
# and the ring strapped in metal1 on its left side. Source and drain strips leave the
# device upward, the gate downward, so each row meets a wiring channel on either side.
# Channels hold metal2 tracks, risers between channels are metal3, and the top level
# joins the blocks in metal3 and metal4.

# ---------- geometry ----------

proc ongrid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [ongrid $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.185
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# vertical and horizontal wires of a given width
proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

proc hwire {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

proc label_port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ---------- devices ----------

# Outline of a generated one-finger device, relative to its origin (the ring centre).
# These offsets follow the generator's drawing and are checked against it in place_fet.
proc fet_outline {type w l} {
    set xr [expr {$l / 2.0 + 0.80}]
    if {$type eq "pfet"} {
        set yr [expr {$w / 2.0 + 0.74}]
        set dy 0.18
        set gate_gap 0.435
        set well 0.18
    } else {
        set yr [expr {$w / 2.0 + 0.715}]
        set dy 0.155
        set gate_gap 0.39
        set well 0.18
    }
    return [dict create xr $xr yr $yr dy $dy gate_gap $gate_gap well $well]
}

# one generated cell for each device and size, reused by every instance of that size
proc generated_cell {device scratch args} {
    global generated_cells
    set key "$device $args"
    if {[info exists generated_cells($key)]} { return $generated_cells($key) }
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sky130::$device $scratch {*}$args
    set made ""
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { set made $cell }
    }
    select cell $scratch
    delete
    if {$made eq ""} { error "no cell generated for $key" }
    set generated_cells($key) $made
    return $made
}

proc fet_cell {type w l} {
    generated_cell sky130_fd_pr__${type}_01v8 fet_scratch w $w l $l nf 1 \
        guard 1 topc 0 botc 1 viagl 100 full_metal 1
}

proc place_fet {name type w l x y} {
    set cell [fet_cell $type $w $l]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    # the generator's well is centred on the ring
    set o [fet_outline $type $w $l]
    set edge [expr {[dict get $o xr] + [dict get $o well]}]
    set bbox [box values]
    set found [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    if {abs($found - $x) > 0.006 || abs($width - 2 * $edge) > 0.006} {
        error "$name: generated outline differs from fet_outline ($found, $width)"
    }
}

# ---------- blocks of rows and channels ----------

# A block is a stack of device rows, bottom first. Each device is {name w l left gate right}
# with the nets of its left strip, gate and right strip. Channel i lies below row i, and
# the last channel above the top row.

set ring_gap 0.36
set track_pitch 0.6
set track_width 0.32
set track_margin 0.45
set riser_width 0.4
set riser_pitch 0.8

proc row_width {type devices} {
    global ring_gap
    set total 0
    foreach dev $devices {
        lassign $dev name w l
        set o [fet_outline $type $w $l]
        set total [expr {$total + 2 * [dict get $o xr] + $ring_gap}]
    }
    expr {$total - $ring_gap}
}

# centres along x, the row centred on x = shift
proc row_xs {type devices {shift 0}} {
    global ring_gap
    set x [expr {$shift - [row_width $type $devices] / 2.0}]
    set xs {}
    foreach dev $devices {
        lassign $dev name w l
        set xr [dict get [fet_outline $type $w $l] xr]
        lappend xs [ongrid [expr {$x + $xr}]]
        set x [expr {$x + 2 * $xr + $ring_gap}]
    }
    return $xs
}

# pins of a row: {net x side kind} where side is up (into the channel above) or down
proc row_pins {type devices {shift 0}} {
    set pins {}
    foreach dev $devices x [row_xs $type $devices $shift] {
        lassign $dev name w l left gate right
        set o [fet_outline $type $w $l]
        set sd [expr {$l / 2.0 + 0.145}]
        set bulk [expr {$type eq "pfet" ? "VDD" : "VSS"}]
        lappend pins [list $left [ongrid [expr {$x - $sd}]] up $name.left]
        lappend pins [list $right [ongrid [expr {$x + $sd}]] up $name.right]
        lappend pins [list $bulk [ongrid [expr {$x - [dict get $o xr] + 0.085}]] up $name.bulk]
        lappend pins [list $gate $x down $name.gate]
    }
    return $pins
}

# Tracks are filled from the top of the channel. A net whose stub comes down from the row
# above must sit above any net whose stub comes up from below in the same column.
# Nets listed in apart never lie on neighbouring tracks where their spans overlap, so a
# quiet track or an empty one sits between two sensitive lines.
proc assign_tracks {channel pins {pad 0.26} {column 0.5} {apart {}}} {
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x side
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set above [dict create]
    foreach net [dict keys $span] { dict set above $net {} }
    foreach a $pins {
        lassign $a net_a xa side_a
        if {$side_a ne "down"} continue
        foreach b $pins {
            lassign $b net_b xb side_b
            if {$side_b ne "up" || $net_b eq $net_a} continue
            if {abs($xa - $xb) < $column} {
                set list [dict get $above $net_b]
                if {[lsearch -exact $list $net_a] < 0} { dict lappend above $net_b $net_a }
            }
        }
    }

    set order [lsort -command [list by_left $span] [dict keys $span]]
    set placed [dict create]
    set track 0
    set empty 0
    while {[llength $order] > 0} {
        set right_end -1e9
        set left {}
        foreach net $order {
            lassign [dict get $span $net] lo hi
            set ready 1
            foreach upper [dict get $above $net] {
                if {![dict exists $placed $upper] || [dict get $placed $upper] >= $track} { set ready 0 }
            }
            if {$ready && [lsearch -exact $apart $net] >= 0} {
                dict for {other t} $placed {
                    if {$t != $track - 1 || [lsearch -exact $apart $other] < 0} continue
                    lassign [dict get $span $other] olo ohi
                    if {$olo - $pad < $hi + $pad && $lo - $pad < $ohi + $pad} { set ready 0 }
                }
            }
            if {$ready && $lo - $pad > $right_end} {
                dict set placed $net $track
                set right_end [expr {$hi + $pad}]
            } else {
                lappend left $net
            }
        }
        # a track left empty by the apart rule is a spacer; two in a row mean a cycle
        if {[llength $left] == [llength $order]} {
            incr empty
            if {$empty > 1} { error "channel $channel: track order has a cycle among $left" }
        } else {
            set empty 0
        }
        set order $left
        incr track
    }
    return [list $placed $track $span]
}

# A channel with a symmetric group: the group's nets take the bottom tracks in the order given,
# each entry a list of nets that share one track, and an entry of - leaves a track empty. Each
# net of a twin pair gets the mirror image of its twin's span about x = 0, so both lines have the
# same length and face the same neighbours, and a net with no twin is made symmetric itself.
# The other nets are packed above as usual.
proc assign_symmetric {channel pins group twins apart} {
    set members [concat {*}$group]
    set others {}
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[lsearch -exact $members $net] < 0} {
            lappend others $pin
            continue
        }
        set twin [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
        foreach target [list $net $twin] sign {1 -1} {
            set x_mirror [expr {$sign * $x}]
            if {[dict exists $span $target]} {
                lassign [dict get $span $target] lo hi
                dict set span $target [list [expr {min($lo, $x_mirror)}] [expr {max($hi, $x_mirror)}]]
            } else {
                dict set span $target [list $x_mirror $x_mirror]
            }
        }
    }
    lassign [assign_tracks $channel $others 0.26 0.5 $apart] placed count other_span
    set track $count
    foreach entry $group {
        foreach net $entry { if {$net ne "-"} { dict set placed $net $track } }
        incr track
    }
    set span [dict merge $other_span $span]

    # a stub from the row above must end above a stub from below in the same column
    foreach a $pins {
        lassign $a net_a xa side_a
        if {$side_a ne "down"} continue
        foreach b $pins {
            lassign $b net_b xb side_b
            if {$side_b ne "up" || $net_b eq $net_a || abs($xa - $xb) >= 0.5} continue
            if {[dict get $placed $net_a] >= [dict get $placed $net_b]} {
                error "channel $channel: $net_a must lie above $net_b at x = $xa"
            }
        }
    }
    return [list $placed $track $span]
}

proc by_left {span a b} {
    set la [lindex [dict get $span $a] 0]
    set lb [lindex [dict get $span $b] 0]
    if {$la < $lb} { return -1 }
    if {$la > $lb} { return 1 }
    return [string compare $a $b]
}

# Build one block cell.
#   rows: list of {type devices ?shift?}, bottom first, each row centred on x = shift
#   ports: list of {net edge} with edge top or bottom; the net leaves the block on a riser
#   fixed: dict net -> x for risers placed by hand
#   keepout: x ranges {x0 x1} where no automatic riser may go
#   extra: list of {net channel x}, a via2 that hand-drawn metal3 meets on the net's track
#   apart: nets kept off neighbouring tracks
#   symmetry: dict with groups (channel -> group for assign_symmetric) and twins (net -> twin)
# Returns a dict of port positions {net {x y}} at the block's edges, and the row and
# channel extents.
proc build_block {cell rows ports fixed keepout extra {apart {}} {symmetry {}}} {
    global track_pitch track_width track_margin riser_width riser_pitch

    set nrows [llength $rows]
    set nch [expr {$nrows + 1}]
    for {set c 0} {$c < $nch} {incr c} { set chpins($c) {} }

    # pins into channels
    set r 0
    foreach row $rows {
        lassign $row type devices shift
        if {$shift eq ""} { set shift 0 }
        foreach pin [row_pins $type $devices $shift] {
            lassign $pin net x side tag
            if {$side eq "up"} {
                lappend chpins([expr {$r + 1}]) [list $net $x up $tag]
            } else {
                lappend chpins($r) [list $net $x down $tag]
            }
        }
        incr r
    }
    foreach item $extra {
        lassign $item net c x
        lappend chpins($c) [list $net $x via none]
    }

    # channels of each net, and the ports' edges
    set nets [dict create]
    for {set c 0} {$c < $nch} {incr c} {
        foreach pin $chpins($c) {
            set net [lindex $pin 0]
            if {![dict exists $nets $net] || [lsearch [dict get $nets $net] $c] < 0} {
                dict lappend nets $net $c
            }
        }
    }
    set port_edge [dict create]
    foreach port $ports {
        lassign $port net edge
        dict lappend port_edge $net $edge
        if {![dict exists $nets $net]} { error "$cell: port $net has no pin" }
    }

    # risers: one for each net in two or more channels or leaving the block
    set risers [dict create]
    foreach net [dict keys $nets] {
        set chans [lsort -integer [dict get $nets $net]]
        set lo [lindex $chans 0]
        set hi [lindex $chans end]
        if {[dict exists $port_edge $net]} {
            foreach edge [dict get $port_edge $net] {
                if {$edge eq "top"} { set hi $nch } else { set lo -1 }
            }
        }
        if {$lo == $hi && ![dict exists $fixed $net]} continue
        dict set risers $net [list $lo $hi]
    }

    # riser columns: fixed ones first, then the rest near the middle of their pins
    set riser_x [dict create]
    set taken {}
    foreach net [dict keys $fixed] {
        lassign [dict get $risers $net] lo hi
        lappend taken [list [dict get $fixed $net] $lo $hi $net]
        dict set riser_x $net [dict get $fixed $net]
    }
    set auto {}
    foreach net [dict keys $risers] {
        if {![dict exists $fixed $net]} { lappend auto $net }
    }
    foreach net [lsort $auto] {
        lassign [dict get $risers $net] lo hi
        set xs {}
        for {set c 0} {$c < $nch} {incr c} {
            foreach pin $chpins($c) { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
        }
        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            foreach sign {1 -1} {
                set x [ongrid [expr {$want + $sign * $k * 0.2}]]
                set ok 1
                foreach zone $keepout {
                    if {$x > [lindex $zone 0] - 0.5 && $x < [lindex $zone 1] + 0.5} { set ok 0 }
                }
                foreach t $taken {
                    lassign $t tx tlo thi
                    if {abs($tx - $x) < $riser_pitch && !($hi < $tlo || $lo > $thi)} { set ok 0 }
                }
                if {$ok} { set best $x; break }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} { error "$cell: no riser column for $net" }
        lappend taken [list $best $lo $hi $net]
        dict set riser_x $net $best
    }
    foreach net [dict keys $risers] {
        lassign [dict get $risers $net] lo hi
        for {set c [expr {max($lo, 0)}]} {$c <= min($hi, $nch - 1)} {incr c} {
            if {[lsearch [dict get $nets $net] $c] >= 0} {
                lappend chpins($c) [list $net [dict get $riser_x $net] via riser]
            }
        }
    }

    # tracks
    for {set c 0} {$c < $nch} {incr c} {
        if {[dict exists $symmetry groups $c]} {
            set result [assign_symmetric "$cell/$c" $chpins($c) [dict get $symmetry groups $c] \
                [dict get $symmetry twins] $apart]
        } else {
            set result [assign_tracks "$cell/$c" $chpins($c) 0.26 0.5 $apart]
        }
        set chtrack($c) [lindex $result 0]
        set chcount($c) [lindex $result 1]
        set chspan($c) [lindex $result 2]
    }

    # heights, bottom up
    set y 0.0
    for {set c 0} {$c < $nch} {incr c} {
        set n [expr {max($chcount($c), 1)}]
        set chbot($c) $y
        set chtop($c) [ongrid [expr {$y + 2 * $track_margin + ($n - 1) * $track_pitch}]]
        if {$c < $nrows} {
            lassign [lindex $rows $c] type devices
            set tallest 0
            foreach dev $devices {
                lassign $dev name w l
                set tallest [expr {max($tallest, 2 * [dict get [fet_outline $type $w $l] yr])}]
            }
            set rowbot($c) $chtop($c)
            set rowtop($c) [ongrid [expr {$chtop($c) + $tallest}]]
            set y $rowtop($c)
        }
    }

    load $cell
    box 0 0 0 0

    # devices, top-aligned in each row, and one well over each pfet row
    set r 0
    foreach row $rows {
        lassign $row type devices shift
        if {$shift eq ""} { set shift 0 }
        set xs [row_xs $type $devices $shift]
        foreach dev $devices x $xs {
            lassign $dev name w l
            set o [fet_outline $type $w $l]
            place_fet $name $type $w $l $x [ongrid [expr {$rowtop($r) - [dict get $o yr]}]]
        }
        if {$type eq "pfet"} {
            set lastdev [lindex $devices end]
            set firstdev [lindex $devices 0]
            set x0 [expr {[lindex $xs 0] - [dict get [fet_outline pfet [lindex $firstdev 1] [lindex $firstdev 2]] xr] - 0.18}]
            set x1 [expr {[lindex $xs end] + [dict get [fet_outline pfet [lindex $lastdev 1] [lindex $lastdev 2]] xr] + 0.18}]
            rect nwell $x0 [expr {$rowbot($r) - 0.18}] $x1 [expr {$rowtop($r) + 0.18}]
        }
        incr r
    }

    # stubs and tracks
    for {set c 0} {$c < $nch} {incr c} {
        set track_y [dict create]
        set vias [dict create]
        dict for {net t} $chtrack($c) {
            dict set track_y $net [ongrid [expr {$chtop($c) - $track_margin - $t * $track_pitch}]]
        }
        dict for {net t} $chtrack($c) {
            lassign [dict get $chspan($c) $net] lo hi
            set ty [dict get $track_y $net]
            hwire m2 $ty [expr {$lo - 0.16}] [expr {$hi + 0.16}] $track_width
        }
        foreach pin $chpins($c) {
            lassign $pin net x side tag
            set ty [dict get $track_y $net]
            if {$side eq "via"} {
                via2 $x $ty
                continue
            }
            set dev [lindex [split $tag .] 0]
            set part [lindex [split $tag .] 1]
            set y [pin_end $rows $dev $part]
            if {$side eq "up"} {
                set y [expr {$rowtop([expr {$c - 1}]) - [lindex $y 0]}]
                vwire m1 $x [expr {$y - 0.1}] $ty 0.23
            } else {
                set y [expr {$rowtop($c) - [lindex $y 0]}]
                vwire m1 $x [expr {$y + 0.1}] $ty 0.23
            }
            dict lappend vias $net $x
        }

        # Pads of one net closer than a pad's width share one long via, since two
        # separate cuts would be too close.
        dict for {net xs} $vias {
            set xs [lsort -real $xs]
            set first [lindex $xs 0]
            set last $first
            foreach x [concat [lrange $xs 1 end] 1e9] {
                if {$x - $last < 0.6} {
                    set last $x
                    continue
                }
                set ty [dict get $track_y $net]
                rect m1 [expr {$first - 0.16}] [expr {$ty - 0.16}] [expr {$last + 0.16}] [expr {$ty + 0.16}]
                rect m2 [expr {$first - 0.16}] [expr {$ty - 0.16}] [expr {$last + 0.16}] [expr {$ty + 0.16}]
                rect via1 [expr {$first - 0.13}] [expr {$ty - 0.13}] [expr {$last + 0.13}] [expr {$ty + 0.13}]
                set first $x
                set last $x
            }
        }
        set ytrack($c) $track_y
    }

    # risers, and ports at the block's edges
    set top $chtop([expr {$nch - 1}])
    set portpos [dict create]
    dict for {net range} $risers {
        lassign $range lo hi
        set x [dict get $riser_x $net]
        set ys {}
        for {set c 0} {$c < $nch} {incr c} {
            if {[dict exists $ytrack($c) $net] && [lsearch [dict get $nets $net] $c] >= 0} {
                lappend ys [dict get $ytrack($c) $net]
            }
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {$lo < 0} { set y0 0.0 }
        if {$hi >= $nch} { set y1 $top }
        vwire m3 $x $y0 $y1 $riser_width
        if {[dict exists $port_edge $net]} {
            foreach edge [dict get $port_edge $net] {
                set ey [expr {$edge eq "bottom" ? 0.0 : $top}]
                square m3 $x $ey 0.25
                dict set portpos $net $edge [list $x $ey]
            }
        }
    }

    set rowinfo {}
    for {set r 0} {$r < $nrows} {incr r} { lappend rowinfo [list $rowbot($r) $rowtop($r)] }
    set chinfo {}
    for {set c 0} {$c < $nch} {incr c} { lappend chinfo [list $chbot($c) $chtop($c) $ytrack($c)] }
    return [dict create ports $portpos rows $rowinfo channels $chinfo top $top riser_x $riser_x]
}

# distance of a pin's end below its row's ring top
proc pin_end {rows dev part} {
    foreach row $rows {
        lassign $row type devices
        set tallest 0
        foreach d $devices {
            lassign $d name w l left gate right
            if {$name ne $dev} continue
            set o [fet_outline $type $w $l]
            set yr [dict get $o yr]
            set dy [dict get $o dy]
            switch $part {
                left - right { return [list [expr {$yr - ($dy + $w / 2.0)}]] }
                bulk { return [list 0.11] }
                gate { return [list [expr {$yr - ($dy - $w / 2.0 - [dict get $o gate_gap])}]] }
            }
        }
    }
    error "no device $dev"
}

# ---------- devices from the schematic ----------

# The devices of one subcircuit as name -> {type d g s w l}, read at run time so that the
# layout follows the circuit's sizes.
proc spice_devices {file subckt} {
    set inside 0
    set devices [dict create]
    set fh [open $file]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} { set inside 1; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match X* [lindex $words 0]]} continue
        set w ""
        set l ""
        regexp {\sw=([0-9.]+)} $line - w
        regexp {\sl=([0-9.]+)} $line - l
        set model [lindex $words 5]
        if {[string match *cap_mim* [lindex $words 3]]} {
            dict set devices [lindex $words 0] [list mim [lindex $words 1] [lindex $words 2] "" $w $l]
        } elseif {[string match *pfet_01v8 $model]} {
            dict set devices [lindex $words 0] [list pfet {*}[lrange $words 1 3] $w $l]
        } elseif {[string match *nfet_01v8 $model]} {
            dict set devices [lindex $words 0] [list nfet {*}[lrange $words 1 3] $w $l]
        } else {
            error "$file: $subckt holds a device of unknown kind: $line"
        }
    }
    if {[dict size $devices] == 0} { error "$file: no subcircuit $subckt" }
    return $devices
}

# A row entry {device fingers orientation ?finger?} becomes the fingers {name w l left gate
# right}, each w/fingers wide, with the source on the left for orientation sd. Given a
# finger number, the entry stands for that finger alone. Nets pass through the rename map.
proc fingers {devices type entries {rename {}}} {
    set result {}
    foreach entry $entries {
        lassign $entry name count orient only
        if {![dict exists $devices $name]} { error "no device $name in the schematic" }
        lassign [dict get $devices $name] kind d g s w l
        if {$kind ne $type} { error "$name is a $kind, drawn in a $type row" }
        foreach net {d g s} {
            set value [set $net]
            if {[dict exists $rename $value]} { set $net [dict get $rename $value] }
        }
        set fw [expr {$w / double($count)}]
        for {set k 1} {$k <= $count} {incr k} {
            if {$only ne "" && $k != $only} continue
            set finger [expr {$count > 1 ? "${name}_$k" : $name}]
            if {$orient eq "sd"} {
                lappend result [list $finger $fw $l $s $g $d]
            } else {
                lappend result [list $finger $fw $l $d $g $s]
            }
        }
    }
    return $result
}

# ---------- sense latch ----------

# The latch is a mirror image of itself about x = 0 with each device facing its twin, so ML and
# ref, the pair's drains and the regenerative nodes each see the same wiring as their twin. The
# input pair is interleaved (XM10 XM12 XM11 XM13) for that reason rather than drawn ABBA. The
# regenerative nfets sit in the row just above the input row, which keeps missed and matched
# short. The latch is drawn once and placed twice, the second time mirrored.
proc draw_latch {} {
    global root latch_ports latch_info

    set devices [spice_devices $root/spice/sense_latch.spice sense_latch]

    set input [fingers $devices pfet {
        {XM9 2 sd 1} {XM14 1 sd} {XM10 1 sd} {XM12 1 sd} {XM11 1 ds} {XM13 1 ds} {XM15 1 ds} {XM9 2 ds 2}
    }]
    set logic_n [fingers $devices nfet {
        {XM7 1 ds} {XM8 1 sd} {XM5 1 sd}
        {XM24 1 sd} {XM23 1 ds} {XM19 1 sd} {XM16 1 ds} {XM18 1 ds} {XM17 1 sd} {XM20 1 ds} {XM27 1 sd} {XM28 1 ds}
        {XM1 1 sd} {XM3 1 ds} {XM29 1 sd}
    }]
    set logic_p [fingers $devices pfet {
        {XM2 1 sd} {XM4 1 ds} {XM6 2 sd 1} {XM21 1 sd} {XM22 1 sd} {XM26 1 ds} {XM25 1 ds} {XM6 2 ds 2} {XM30 1 sd}
    }]
    set logic_shift [expr {-[row_width pfet [lrange $logic_p 0 0]] / 2.0 - 0.18}]

    set rows [list [list pfet $input] [list nfet $logic_n] [list pfet $logic_p $logic_shift]]

    # reference capacitor left of the input row, its top plate reached from the right
    lassign [dict get $devices XC1] kind top bottom - mw ml
    if {$kind ne "mim" || $top ne "ref" || $bottom ne "VSS"} { error "XC1 is not the reference capacitor" }
    set input_left [expr {-[row_width pfet $input] / 2.0}]
    set x_ref [ongrid [expr {$input_left - 0.9}]]
    set plate_half_x [expr {$mw / 2.0 + 0.93}]
    # metal3 keeps 1.34 um from the capacitor's top plate (capm.11); the VSS riser, which
    # runs the latch's full height, crosses the bottom plate and ties it
    set x_mim [ongrid [expr {$x_ref - 0.2 - 1.4 - ($mw / 2.0 + 0.73)}]]
    set x_vss [ongrid [expr {$x_mim - $mw / 2.0 + 0.5}]]
    set fixed [dict create ref $x_ref VSS $x_vss sae_b 0.0 ml_drain -0.8 ref_drain 0.8 missed -1.6 matched 1.6]
    set keepout [list [list [expr {$x_mim - $plate_half_x - 1.1}] $x_ref] {-2.1 2.1}]

    set ports {{ML bottom} {VREF bottom} {SAE top} {ARM top} {MATCH top}
               {VDD top} {VSS top} {VDD bottom} {VSS bottom}}
    set twins {ML ref ref ML ml_drain ref_drain ref_drain ml_drain missed matched matched missed}
    set groups [dict create \
        0 {- ML missed matched ref -} \
        1 {- missed ml_drain ref_drain matched - VDD} \
        2 {- {missed matched} ml_drain ref_drain - VSS}]
    set info [build_block core_latch $rows $ports $fixed $keepout {} {} [dict create groups $groups twins $twins]]

    # capacitor, mirrored so that its bottom-plate strap faces away from the devices
    lassign [lindex [dict get $info rows] 0] input_bot input_top
    set y_mim [ongrid [expr {($input_bot + $input_top) / 2.0}]]
    set cap [fet_mim $mw $ml]
    box [um $x_mim] [um $y_mim] [um $x_mim] [um $y_mim]
    getcell $cap h child 0 0 parent [um $x_mim] [um $y_mim]
    identify XC1

    # top plate to the reference riser
    set plate_x [expr {$x_mim + 0.73}]
    hwire m4 $y_mim $plate_x $x_ref 1.0
    via3 $x_ref $y_mim

    set latch_info $info
    set latch_ports [dict get $info ports]
}

proc fet_mim {w l} {
    generated_cell sky130_fd_pr__cap_mim_m3_1 mim_scratch w $w l $l
}

# ---------- charging sources ----------

# The units of rows 0 and 1 (A and B) and of the replica (R) share one row in a common
# centroid, D A B R R B A D, with a dummy unit at each end. A unit is its enable switch,
# mirror device and cascode side by side. The discharge devices sit in a row below.
proc draw_sources {} {
    global root source_info

    set row [spice_devices $root/spice/row_source.spice row_source]
    set replica [spice_devices $root/spice/replica_source.spice replica_source]
    set common {VBP VBP VBC VBC CHGB CHGB_R MLRST MLRST_R VDD VDD VSS VSS}

    set units {}
    set seen [dict create]
    set k 0
    foreach kind {D A B R R B A D} {
        incr k
        switch $kind {
            A { set devices $row; set rename [dict create {*}$common ML ML0] }
            B { set devices $row; set rename [dict create {*}$common ML ML1] }
            R { set devices $replica; set rename [dict create {*}$common RML RML] }
            D { set devices $row; set rename {} }
        }
        # the first unit of a kind is its XM*1 devices, the second its XM*2
        dict incr seen $kind
        set unit [expr {$kind eq "D" ? 1 : [dict get $seen $kind]}]
        foreach inner [list S$unit A$unit] { dict set rename $inner ${inner}_u$k }
        set drawn [fingers $devices pfet [list [list XMS$unit 1 sd] [list XMM$unit 1 sd] [list XMC$unit 1 sd]] $rename]
        foreach finger $drawn {
            lassign $finger name w l left gate right
            if {$kind eq "D"} {
                # dummy: every terminal on VDD, so it carries no current
                lappend units [list U${k}_$name $w $l VDD VDD VDD]
            } else {
                lappend units [list U${k}_$name $w $l $left $gate $right]
            }
        }
    }

    set discharge [concat \
        [fingers $row nfet {{XMR 1 ds}} [dict create {*}$common ML ML0]] \
        [fingers $replica nfet {{XMR1 1 ds} {XMR2 1 sd}} [dict create {*}$common]] \
        [fingers $row nfet {{XMR 1 sd}} [dict create {*}$common ML ML1]]]
    set names {XMR_0 XMR_R1 XMR_R2 XMR_1}
    set renamed {}
    foreach finger $discharge name $names { lappend renamed [lreplace $finger 0 0 $name] }

    set rows [list [list nfet $renamed] [list pfet $units]]
    set ports {{ML0 top} {ML1 top} {RML top} {VBP top} {VBC top} {VDD top} {VSS top}
               {CHGB_R bottom} {MLRST_R bottom}}
    # the three match lines run side by side across the row, so they are kept apart
    set source_info [build_block core_sources $rows $ports {} {} {} {ML0 ML1 RML CHGB_R MLRST_R}]
}

# ---------- top-level wiring bands ----------

# A band is a horizontal strip of metal4 tracks between blocks. Each pin is {net x side y}:
# side up for a block port below the band (a metal3 stub rises to the track), down for one
# above it. Pins of one net share a track.
set band_pitch 0.8
set band_margin 0.6

proc band_plan {name pins {apart {}}} {
    global band_pitch band_margin
    set result [assign_tracks $name $pins 0.8 1.2 $apart]
    set count [expr {max([lindex $result 1], 1)}]
    set height [expr {2 * $band_margin + ($count - 1) * $band_pitch}]
    return [dict create tracks [lindex $result 0] span [lindex $result 2] height $height pins $pins]
}

# draw a planned band whose top edge is at ytop; returns the track height of each net
proc band_draw {plan ytop} {
    global band_pitch band_margin
    set track_y [dict create]
    dict for {net t} [dict get $plan tracks] {
        set y [ongrid [expr {$ytop - $band_margin - $t * $band_pitch}]]
        dict set track_y $net $y
        lassign [dict get [dict get $plan span] $net] lo hi
        hwire m4 $y [expr {$lo - 0.4}] [expr {$hi + 0.4}] 0.4
    }
    foreach pin [dict get $plan pins] {
        lassign $pin net x side y
        set ty [dict get $track_y $net]
        vwire m3 $x $y $ty 0.4
        via3 $x $ty
    }
    return $track_y
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
                 [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

# a labelled port of a cell: its box in the cell's um, its metal and the edge it lies on
proc cell_port {cell name} {
    set bbox [cell_bbox $cell]
    box 0 0 0 0
    findlabel $name
    set b [box values]
    if {[lindex $b 2] - [lindex $b 0] == 0 && [lindex $b 0] == 0 && [lindex $b 1] == 0} {
        error "$cell has no port $name"
    }
    select area label
    set layer [lindex [setlabel layer] 0]
    set x0 [expr {[lindex $b 0] / 200.0}]
    set y0 [expr {[lindex $b 1] / 200.0}]
    set x1 [expr {[lindex $b 2] / 200.0}]
    set y1 [expr {[lindex $b 3] / 200.0}]
    lassign $bbox bx0 by0 bx1 by1
    if {$x0 <= $bx0 + 0.01} {
        set edge left
    } elseif {$x1 >= $bx1 - 0.01} {
        set edge right
    } elseif {$y0 <= $by0 + 0.01} {
        set edge bottom
    } elseif {$y1 >= $by1 - 0.01} {
        set edge top
    } else {
        error "$cell: port $name is not on the cell's edge"
    }
    select clear
    return [list $x0 $y0 $x1 $y1 $layer $edge]
}

# Carry a port of a placed cell straight out of its edge by a distance, in its own metal,
# and unless told otherwise up to a metal3 pad there. Returns the end's centre.
proc escape {port ox oy distance {up 1}} {
    lassign $port x0 y0 x1 y1 layer edge
    set x0 [expr {$x0 + $ox}]
    set x1 [expr {$x1 + $ox}]
    set y0 [expr {$y0 + $oy}]
    set y1 [expr {$y1 + $oy}]
    set cx [ongrid [expr {($x0 + $x1) / 2.0}]]
    set cy [ongrid [expr {($y0 + $y1) / 2.0}]]
    switch $edge {
        left   { set ex [expr {$x0 - $distance}]; set ey $cy; rect $layer $ex $y0 $x1 $y1 }
        right  { set ex [expr {$x1 + $distance}]; set ey $cy; rect $layer $x0 $y0 $ex $y1 }
        bottom { set ex $cx; set ey [expr {$y0 - $distance}]; rect $layer $x0 $ey $x1 $y1 }
        top    { set ex $cx; set ey [expr {$y1 + $distance}]; rect $layer $x0 $y0 $x1 $ey }
    }
    if {!$up} { return [list $ex $ey] }
    # Ports may sit 0.46 um apart, so the metal2 around the via stays within the wire's
    # width and takes its extra enclosure along the wire.
    switch $layer {
        metal1 {
            via1 $ex $ey
            via2 $ex $ey
        }
        metal2 {
            if {$edge eq "left" || $edge eq "right"} {
                rect m2 [expr {$ex - 0.185}] $y0 [expr {$ex + 0.185}] $y1
            } else {
                rect m2 $x0 [expr {$ey - 0.185}] $x1 [expr {$ey + 0.185}]
            }
            square m3 $ex $ey 0.2
            square via2 $ex $ey 0.14
        }
        metal3 { }
        default { error "port on $layer" }
    }
    square m3 $ex $ey 0.2
    return [list $ex $ey]
}

# ---------- assembly ----------

# ports of the bias generator and the trip detector, and the core's nets they join
set bias_nets {IBIAS IBIAS EN BIASEN VBP VBP VBC VBC VBT VBT VDD VDD VSS VSS}
set detector_nets {RML RML VREF VREF VBT VBT CLK CLK DONE DONE BIASEN BIASEN SAE SAE
                   CHGB CHGB MLRST MLRST ARM ARM VDD VDD VSS VSS}

# nets that only reach a pin of the core
set pin_only {CLK DONE SAE CHGB MLRST ARM}

# escapes of one cell's ports: distances staggered along each edge so that the metal3 of
# one port never lands on another's
proc escape_ports {cell netmap ox oy} {
    set ports {}
    foreach {port net} $netmap { lappend ports [list $port $net [cell_port $cell $port]] }
    set result {}
    foreach edge {left right bottom top} {
        set k 0
        foreach item $ports {
            lassign $item port net geometry
            if {[lindex $geometry 5] ne $edge} continue
            lappend result [list $port $net $geometry [expr {0.9 + 0.8 * $k}]]
            incr k
        }
    }
    return $result
}

# A failed step must fail make, and Magic alone would return 0 after an error.
if {[catch {

    source $root/layout/core_bias.tcl
    draw_bias_gen
    draw_trip_detector
    load core_latch
    draw_latch
    load core_sources
    draw_sources

    set latch_box [cell_bbox core_latch]
    set source_box [cell_bbox core_sources]
    set bias_box [cell_bbox bias_gen]
    set detector_box [cell_bbox trip_detector]
    set source_ports [dict get $source_info ports]
    set latch_top [dict get $latch_info top]
    set source_top [dict get $source_info top]
    set bias_escapes [escape_ports bias_gen $bias_nets 0 0]
    set detector_escapes [escape_ports trip_detector $detector_nets 0 0]

    # the bias centred between the latches, its escapes in the gap on each side
    set left_escapes 0
    set right_escapes 0
    foreach item $bias_escapes {
        lassign $item port net geometry distance
        if {[lindex $geometry 5] eq "left"} { set left_escapes [expr {max($left_escapes, $distance)}] }
        if {[lindex $geometry 5] eq "right"} { set right_escapes [expr {max($right_escapes, $distance)}] }
    }
    set side_gap [expr {max($left_escapes, $right_escapes) + 1.5}]
    lassign $bias_box bx0 by0 bx1 by1
    set x_bias [ongrid [expr {-($bx0 + $bx1) / 2.0}]]
    set x_latch0 [ongrid [expr {$x_bias + $bx0 - $side_gap - [lindex $latch_box 2]}]]
    set x_latch1 [expr {-$x_latch0}]

    # the detector beside the sources, under latch 1
    lassign $detector_box dx0 dy0 dx1 dy1
    set detector_gap 0
    foreach item $detector_escapes {
        lassign $item port net geometry distance
        if {[lindex $geometry 5] eq "left"} { set detector_gap [expr {max($detector_gap, $distance)}] }
    }
    set x_detector [ongrid [expr {[lindex $source_box 2] + $detector_gap + 1.5 - $dx0}]]
    set y_detector [ongrid [expr {-$dy0}]]

    proc latch_port {which net edge} {
        global latch_ports x_latch0 x_latch1
        lassign [dict get $latch_ports $net $edge] x y
        if {$which == 0} { return [expr {$x_latch0 + $x}] }
        return [expr {$x_latch1 - $x}]
    }

    load cam_core
    box 0 0 0 0
    getcell core_sources child 0 0 parent 0um 0um
    identify sources

    # band between the sources and the latches: its pins' x first, their heights later
    set band_bottom [expr {max($source_top, $y_detector + $dy1 + 1.2)}]
    set pins {}
    foreach net {ML0 ML1 RML VBP VBC VDD VSS} {
        lassign [dict get $source_ports $net top] x y
        lappend pins [list $net $x up $y]
    }
    getcell trip_detector child 0 0 parent [um $x_detector] [um $y_detector]
    identify detector
    foreach item $detector_escapes {
        lassign $item port net geometry distance
        if {[lsearch $pin_only $net] >= 0} {
            set end [escape $geometry $x_detector $y_detector $distance 0]
            label_port $net [lindex $geometry 4] {*}$end
        } elseif {$net eq "BIASEN"} {
            set biasen_pads [list [escape $geometry $x_detector $y_detector $distance]]
        } else {
            set pad [escape $geometry $x_detector $y_detector $distance]
            lappend pins [list $net [lindex $pad 0] up [lindex $pad 1]]
        }
    }
    foreach which {0 1} {
        foreach net {ML VDD VSS VREF} {
            set name [expr {$net eq "ML" ? "ML$which" : $net}]
            lappend pins [list $name [latch_port $which $net bottom] down 0]
        }
    }
    set k 0
    foreach item $bias_escapes {
        lassign $item port net geometry distance
        lassign $geometry x0 y0 x1 y1 layer edge
        set x [expr {$edge eq "left" ? $x_bias + $x0 - $distance : $x_bias + $x1 + $distance}]
        if {$net ne "BIASEN"} { lappend pins [list $net [ongrid $x] down bias$k] }
        incr k
    }
    set low_band [band_plan low $pins {ML0 ML1 RML VREF VBP VBC}]
    set y_latch [ongrid [expr {$band_bottom + [dict get $low_band height]}]]
    set y_bias [ongrid [expr {$y_latch + 1.5 - $by0}]]

    getcell core_latch child 0 0 parent [um $x_latch0] [um $y_latch]
    identify latch0
    getcell core_latch h child 0 0 parent [um $x_latch1] [um $y_latch]
    identify latch1
    getcell bias_gen child 0 0 parent [um $x_bias] [um $y_bias]
    identify bias

    # the stubs from above start at the latches' bottom edge or at the bias escapes
    set placed {}
    foreach pin [dict get $low_band pins] {
        lassign $pin net x side y
        if {[string match bias* $y]} {
            set item [lindex $bias_escapes [string range $y 4 end]]
            set y [lindex [escape [lindex $item 2] $x_bias $y_bias [lindex $item 3]] 1]
        } elseif {$side eq "down"} {
            set y $y_latch
        }
        lappend placed [list $net $x $side $y]
    }
    dict set low_band pins $placed
    set low_tracks [band_draw $low_band $y_latch]

    # Band above the latches. BIASEN falls at the trip, while the latches sense, so it goes
    # round the latches through this band instead of running beside the match lines.
    foreach item $bias_escapes {
        lassign $item port net geometry distance
        if {$net eq "BIASEN"} { lappend biasen_pads [escape $geometry $x_bias $y_bias $distance] }
    }
    set pins {}
    foreach which {0 1} {
        foreach {net name} [list SAE SAE_R ARM ARM_R MATCH MATCH$which VDD VDD VSS VSS] {
            lappend pins [list $name [latch_port $which $net top] up [expr {$y_latch + $latch_top}]]
        }
    }
    foreach pad $biasen_pads { lappend pins [list BIASEN {*}[lrange $pad 0 0] up [lindex $pad 1]] }
    set high_band [band_plan high $pins]
    set high_tracks [band_draw $high_band [expr {$y_latch + $latch_top + [dict get $high_band height]}]]

    # ports on metal4 tracks, the rest on their metal3 pads
    foreach net {ML0 ML1 RML VBP VBC VREF IBIAS} {
        lassign [dict get [dict get $low_band span] $net] lo hi
        label_port $net m4 $lo [dict get $low_tracks $net]
    }
    foreach net {SAE_R ARM_R MATCH0 MATCH1 VDD VSS} {
        lassign [dict get [dict get $high_band span] $net] lo hi
        label_port $net m4 $lo [dict get $high_tracks $net]
    }
    foreach net {CHGB_R MLRST_R} {
        lassign [dict get $source_ports $net bottom] x y
        square m3 $x $y 0.25
        label_port $net m3 $x $y
    }

    # ---------- output ----------

    load cam_core
    select top cell
    gds write $outdir/cam_core.gds
    set b [box values]
    puts [format "cam_core: %.2f x %.2f um" [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]

} err]} {
    puts stderr "cam_core.tcl: $::errorInfo"
    exit 1
}
exit 0
