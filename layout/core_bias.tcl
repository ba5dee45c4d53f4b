# Bias generator and trip detector cells of the CAM core, drawn in Magic from the kit's device generators

namespace eval core_bias {
    variable device
    array set device {}
}

# Coordinates are in Magic internal units of 5 nm.

proc core_bias::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts

proc core_bias::mcon {x y} {
    rect metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

proc core_bias::via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 30}] [expr {$x + 32}] [expr {$y + 30}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc core_bias::via2 {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 30}] [expr {$x + 37}] [expr {$y + 30}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Wires

proc core_bias::track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 30}] $x2 [expr {$y + 30}]
}

proc core_bias::jumper {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 33}] $y1 [expr {$x + 33}] $y2
}

proc core_bias::rail {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}]
}

proc core_bias::spine {x1 x2 y1 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

proc core_bias::pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Bounding box of the paint on some layers within an area
proc core_bias::extent {layers area} {
    box values {*}$area
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

# Devices
#
# One transistor with its own tap ring, placed so that its ring starts at x and the
# diffusion edge on the gate side lies at y. The gate contact sits on one side only
# (top or bottom), which leaves the other side free for the source and drain wires.

proc core_bias::place {name type w l x y side} {
    variable device
    if {$type eq "n"} {
        set model sky130::sky130_fd_pr__nfet_01v8
        set diffusion ndiff,nmos
        set contact ndiffc
        set tap psubdiffcont
    } else {
        set model sky130::sky130_fd_pr__pfet_01v8
        set diffusion pdiff,pmos
        set contact pdiffc
        set tap nsubdiffcont
    }
    set top [expr {$side eq "top"}]

    box values -80000 -80000 -80000 -80000
    magic::gencell $model $name w $w l $l nf 1 guard 1 topc $top botc [expr {1 - $top}]
    select clear
    select cell $name
    set cell [box values]

    set active [extent $diffusion $cell]
    set strips [extent $contact $cell]
    set pad [extent pc $cell]
    set ring [extent $tap $cell]

    set dx [expr {$x - [lindex $ring 0]}]
    if {$top} {
        set dy [expr {$y - [lindex $active 3]}]
    } else {
        set dy [expr {$y - [lindex $active 1]}]
    }
    select clear
    select cell $name
    box values {*}$cell
    move to [expr {[lindex $cell 0] + $dx}] [expr {[lindex $cell 1] + $dy}]
    select clear

    set device($name,side) $side
    set device($name,left) [expr {[lindex $strips 0] + 17 + $dx}]
    set device($name,right) [expr {[lindex $strips 2] - 17 + $dx}]
    set device($name,y1) [expr {[lindex $active 1] + $dy}]
    set device($name,y2) [expr {[lindex $active 3] + $dy}]
    set device($name,gx) [expr {([lindex $pad 0] + [lindex $pad 2]) / 2 + $dx}]
    set device($name,gy) [expr {([lindex $pad 1] + [lindex $pad 3]) / 2 + $dy}]
    set half [expr {([lindex $pad 2] - [lindex $pad 0]) / 2 + 12}]
    set device($name,pad) [expr {$half > 29 ? $half : 29}]
    set device($name,ring) [list [expr {[lindex $ring 0] + $dx}] [expr {[lindex $ring 1] + $dy}] \
                                [expr {[lindex $ring 2] + $dx}] [expr {[lindex $ring 3] + $dy}]]
    set device($name,well) [list [expr {[lindex $cell 0] + $dx}] [expr {[lindex $cell 1] + $dy}] \
                                [expr {[lindex $cell 2] + $dx}] [expr {[lindex $cell 3] + $dy}]]
    return [expr {[lindex $ring 2] + $dx}]
}

proc core_bias::get {name key} {
    variable device
    return $device($name,$key)
}

# Sign of the way out of the diffusion toward the gate, and the diffusion edge on each side
proc core_bias::toward_gate {name} {
    return [expr {[get $name side] eq "top" ? 1 : -1}]
}

proc core_bias::gate_edge {name} {
    return [expr {[get $name side] eq "top" ? [get $name y2] : [get $name y1]}]
}

proc core_bias::wire_edge {name} {
    return [expr {[get $name side] eq "top" ? [get $name y1] : [get $name y2]}]
}

# Centre line of the tap ring on the gate side, where the supply rail runs
proc core_bias::rail_y {name} {
    lassign [get $name ring] x1 y1 x2 y2
    return [expr {[get $name side] eq "top" ? $y2 - 17 : $y1 + 17}]
}

# Height of the via on the gate contact, where the gate track runs. The via sits a little
# toward the ring so that its metal1 keeps clear of the source and drain strips.
proc core_bias::gate_y {name} {
    return [expr {[get $name gy] + 9 * [toward_gate $name]}]
}

# Source or drain strip carried out of the diffusion on the free side to a via at y
proc core_bias::strip {name which y} {
    set x [get $name $which]
    set edge [wire_edge $name]
    set outward [expr {-[toward_gate $name]}]
    if {($y - $edge) * $outward > 0} {
        rect metal1 [expr {$x - 23}] [expr {$edge - 40 * $outward}] [expr {$x + 23}] $y
    }
    via1 $x $y
}

# Strip tied to the supply rail on the gate side. The metal1 leaves the strip sideways inside
# the diffusion and climbs at one spacing from the gate contact, which it must not touch.
proc core_bias::hook {name which} {
    set x [get $name $which]
    set gx [get $name gx]
    set pad [get $name pad]
    if {$which eq "right"} {
        set x1 [expr {$gx + $pad + 28}]
        set x2 [expr {max($x1 + 40, $x + 23)}]
    } else {
        set x2 [expr {$gx - $pad - 28}]
        set x1 [expr {min($x2 - 40, $x - 23)}]
    }
    set edge [gate_edge $name]
    rect metal1 $x1 [expr {$edge - 40 * [toward_gate $name]}] $x2 [rail_y $name]
}

# Gate contact carried to the supply rail, for dummies
proc core_bias::gate_tie {name} {
    set gx [get $name gx]
    set pad [get $name pad]
    rect metal1 [expr {$gx - $pad}] [expr {[get $name gy] - 23 * [toward_gate $name]}] \
        [expr {$gx + $pad}] [rail_y $name]
}

proc core_bias::gate_via {name} {
    via1 [get $name gx] [gate_y $name]
}

# Diode connection of a strip to its own gate contact
proc core_bias::diode {name which} {
    set x [get $name $which]
    set gx [get $name gx]
    set gy [get $name gy]
    set pad [get $name pad]
    set edge [gate_edge $name]
    set out [toward_gate $name]
    rect metal1 [expr {min($x - 23, $gx - $pad)}] [expr {$gy - 23}] [expr {max($x + 23, $gx + $pad)}] [expr {$gy + 23}]
    rect metal1 [expr {$x - 23}] [expr {$edge - 20 * $out}] [expr {$x + 23}] $gy
}

# Dummy device, every terminal on the rail
proc core_bias::dummy {name} {
    hook $name left
    hook $name right
    gate_tie $name
}

# Contacts from a rail down to the tap rings of a list of devices
proc core_bias::ring_ties {names} {
    foreach name $names {
        lassign [get $name ring] x1 y1 x2 y2
        set y [rail_y $name]
        for {set x [expr {$x1 + 40}]} {$x <= $x2 - 40} {incr x 72} {
            mcon $x $y
        }
    }
}

# Devices left to right from x, with a gap between rings; returns the right end
proc core_bias::row {devices x y side {gap 60}} {
    foreach {name type w l} $devices {
        set x [expr {[place $name $type $w $l $x $y $side] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Track through the vias at a list of x positions
proc core_bias::span {y xs} {
    set xs [lsort -integer $xs]
    track [expr {[lindex $xs 0] - 32}] [expr {[lindex $xs end] + 32}] $y
}

# Middle of the gap between the rings of two neighbours
proc core_bias::between {a b} {
    return [expr {([lindex [get $a ring] 2] + [lindex [get $b ring] 0]) / 2}]
}

# Named tracks: a height and the x of every via on it, drawn once all vias are known
proc core_bias::track_at {key y} {
    variable tracks
    set tracks($key,y) $y
    set tracks($key,x) {}
    lappend tracks(keys) $key
}

proc core_bias::level {key} {
    variable tracks
    return $tracks($key,y)
}

proc core_bias::on {key args} {
    variable tracks
    lappend tracks($key,x) {*}$args
}

proc core_bias::to {name which key} {
    strip $name $which [level $key]
    on $key [get $name $which]
}

proc core_bias::draw_tracks {} {
    variable tracks
    foreach key $tracks(keys) {
        span $tracks($key,y) $tracks($key,x)
    }
}

# Neighbouring strips of a series stack joined just outside the diffusion
proc core_bias::bridge {a b} {
    if {[get $a side] eq "top"} {
        set y [expr {min([get $a y1], [get $b y1]) - 60}]
    } else {
        set y [expr {max([get $a y2], [get $b y2]) + 60}]
    }
    set xa [get $a right]
    set xb [get $b left]
    foreach {name x} [list $a $xa $b $xb] {
        set edge [wire_edge $name]
        rect metal1 [expr {$x - 23}] $edge [expr {$x + 23}] $y
    }
    rect metal1 [expr {$xa - 23}] [expr {$y - 23}] [expr {$xb + 23}] [expr {$y + 23}]
}

# Start and finish of a drawing: the caller's edit cell, box and grid come back unchanged
proc core_bias::begin_cell {cell} {
    variable saved
    variable device
    variable tracks
    array unset device
    array unset tracks
    set tracks(keys) {}
    set saved [list [snap] [units]]
    units internal
    snap internal
    lappend saved [box values]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    cellname create $cell
    pushstack $cell
}

proc core_bias::end_cell {} {
    variable saved
    select clear
    popstack
    box values {*}[lindex $saved 2]
    snap [lindex $saved 0]
    units {*}[lindex $saved 1]
}

# Strip of one device run straight into the facing strip of the device across the channel
proc core_bias::link {upper lower which} {
    set x [get $lower $which]
    rect metal1 [expr {$x - 23}] [expr {[get $lower y2] - 40}] [expr {$x + 23}] [expr {[get $upper y1] + 40}]
}

# Bias generator
#
# From the bottom: the IBIAS mirror sinks, the switches, hold gates and enable inverter in one
# mixed row, the cascodes with the VBC self-cascode, then the VBP diode units and their switch
# copies. Signals leave on the left edge, VSS on the left spine and VDD on the right spine.

proc core_bias::bias_gen {} {
    begin_cell bias_gen
    set pitch 92
    set left 300

    # mirror sinks
    set sinks {XMN1 XMN2 XMN5 XMN6 XMN0 XMN7 XMN3 XMN4}
    set devices {DUMMY_SINK_L n 2 0.5}
    foreach name $sinks {lappend devices $name n 2 0.5}
    lappend devices DUMMY_SINK_R n 2 0.5
    set sink_end [row $devices $left 210 bottom]
    foreach name $sinks {
        hook $name left
        gate_via $name
    }
    dummy DUMMY_SINK_L
    dummy DUMMY_SINK_R
    diode XMN0 right

    set sp [expr {[get XMN1 y2] + 70}]
    set sc [expr {$sp + $pitch}]
    set st [expr {$sc + $pitch}]
    foreach name {XMN1 XMN2 XMN3 XMN4} {strip $name right $sp}
    foreach name {XMN5 XMN6} {strip $name right $sc}
    strip XMN7 right $st

    # switches, hold gates, enable inverter and VBT diode
    # The row stands high enough for its rails to clear the highest drain via of the sinks, and
    # its p side starts 2 um along so that drains climbing past the DC track miss the self-cascode
    # drains coming down into the same channel.
    set mixed_y [expr {$st + 250}]
    set nside [row {
        XMST n 1 0.15  XMSC n 1 0.15  XMSP n 2 0.15
        XHC1 n 0.42 0.15  XHP1 n 0.42 0.15  XIN n 0.42 0.15
    } $left $mixed_y bottom]
    set pside [row {
        XIP p 0.84 0.18  XHP2 p 0.42 0.18  XHC2 p 0.42 0.18
        XMT1 p 0.84 0.18  XMT p 2 0.5
    } [expr {$nside + 400}] $mixed_y bottom]
    foreach name {XIN XIP XMT1 XMT} {hook $name left}
    foreach name {XMST XMSC XMSP XHC1 XHP1 XIN XIP XHP2 XHC2 XMT1} {gate_via $name}
    diode XMT right

    set enb [expr {$mixed_y + 470}]
    set vbt [expr {$enb + $pitch}]
    set vbc [expr {$vbt + $pitch}]
    set vbp [expr {$vbc + $pitch}]
    set dc [expr {$vbp + $pitch}]
    set dp [expr {$dc + $pitch}]
    set ac [expr {$dp + $pitch}]
    set ap [expr {$ac + $pitch}]
    strip XMST right $vbt
    strip XMSC right $dc
    strip XMSP right $dp
    strip XHC1 left $dc
    strip XHC1 right $vbc
    strip XHP1 left $dp
    strip XHP1 right $vbp
    strip XIN right $enb
    strip XIP right $enb
    strip XHP2 left $dp
    strip XHP2 right $vbp
    strip XHC2 left $dc
    strip XHC2 right $vbc
    strip XMT1 right $ac
    strip XMT right $vbt

    # cascodes and the VBC self-cascode
    set cascodes {XMC1 XMC2 XMC3 XMC4 XMC5 XMC6}
    set selfcascode {XMD1 XMD2 XMD3 XMD4}
    set devices {DUMMY_CASCODE_L p 1.5 0.18}
    foreach name [concat $cascodes $selfcascode] {lappend devices $name p 1.5 0.18}
    lappend devices DUMMY_CASCODE_R p 1.5 0.18
    set cascode_y [expr {$ap + 70 + 300}]
    set cascode_end [row $devices $left $cascode_y top]
    foreach name [concat $cascodes $selfcascode] {gate_via $name}
    dummy DUMMY_CASCODE_L
    dummy DUMMY_CASCODE_R
    foreach name $cascodes {
        strip $name left $ap
        strip $name right $dp
    }
    foreach name $selfcascode {
        strip $name left $ac
        strip $name right $dc
    }

    # VBP diode units over their switch copies, two columns in from the cascodes
    set units {1 2 3 4 5 6}
    set column [expr {$left + 2 * ([lindex [get XMC1 ring] 0] - [lindex [get DUMMY_CASCODE_L ring] 0])}]
    set devices {DUMMY_UNIT_L p 2 0.18}
    foreach unit $units {lappend devices XMP$unit p 2 0.18}
    lappend devices DUMMY_UNIT_R p 2 0.18
    set unit_y [expr {$cascode_y + 428}]
    row $devices $column $unit_y bottom
    set devices {DUMMY_SWITCH_L p 1 0.18}
    foreach unit $units {lappend devices XMQ$unit p 1 0.18}
    lappend devices DUMMY_SWITCH_R p 1 0.18
    set switch_y [expr {[get XMP1 y2] + 284 + 200}]
    row $devices $column $switch_y top
    set ap_top [expr {[get XMP1 y2] + 142}]
    foreach unit $units {
        gate_via XMP$unit
        gate_via XMQ$unit
        hook XMQ$unit left
        strip XMP$unit left $ap_top
        link XMQ$unit XMP$unit right
    }
    foreach name {DUMMY_UNIT_L DUMMY_UNIT_R DUMMY_SWITCH_L DUMMY_SWITCH_R} {dummy $name}

    # tracks of the channel under the sinks' drains
    span $sp [list [get XMN1 right] [get XMN4 right] [get XMSP left]]
    span $sc [list [get XMN5 right] [get XMN6 right] [get XMSC left]]
    span $st [list [get XMN7 right] [get XMST left]]
    foreach {name net} [list XMSP $sp XMSC $sc XMST $st] {
        set x [get $name left]
        set y [expr {([get $name y1] + [get $name y2]) / 2}]
        via1 $x $y
        jumper $x $net $y
    }

    # tracks of the channel between the mixed row and the cascodes
    set enb_jumper [between XHP2 XHC2]
    set vbc_jumper [get XMT1 gx]
    span $enb [list [get XIN right] [get XIP right] $enb_jumper]
    span $vbt [list 32 [get XMST right] [get XMT right]]
    span $vbc [list 32 [get XHC1 right] [get XHC2 right] $vbc_jumper [between XMC1 XMC2]]
    span $vbp [list 32 [get XHP1 right] [get XHP2 right] [between DUMMY_UNIT_L XMP1]]
    span $dc [list [get XMSC right] [get XHC1 left] [get XHC2 left] [get XMD1 right] [get XMD4 right]]
    span $dp [list [get XMSP right] [get XHP1 left] [get XHP2 left] [get XMC1 right] [get XMC6 right]]
    span $ac [list [get XMT1 right] [get XMD1 left] [get XMD4 left]]
    span $ap [list [get XMC1 left] [get XMC6 left] [between XMP3 XMP4]]
    span $ap_top [list [get XMP1 left] [get XMP6 left] [between XMP3 XMP4]]

    # gate tracks
    set ibias [gate_y XMN1]
    span $ibias [list 32 [get XMN4 gx]]
    set en [gate_y XMST]
    span $en [list 32 [get XIP gx]]
    rect metal2 [expr {[get XIP gx] - 32}] [gate_y XIP] [expr {[get XIP gx] + 32}] $en
    set enb_gate [gate_y XHP2]
    span $enb_gate [list [get XHP2 gx] [get XHC2 gx]]
    jumper $enb_jumper $enb_gate $enb
    jumper $vbc_jumper [gate_y XMT1] $vbc
    set vbc_gate [gate_y XMC1]
    span $vbc_gate [list [get XMC1 gx] [get XMD4 gx]]
    jumper [between XMC1 XMC2] $vbc $vbc_gate
    set vbp_gate [gate_y XMP1]
    span $vbp_gate [list [between DUMMY_UNIT_L XMP1] [get XMP6 gx]]
    jumper [between DUMMY_UNIT_L XMP1] $vbp $vbp_gate
    jumper [between XMP3 XMP4] $ap $ap_top
    set vss_gate [gate_y XMQ1]
    span $vss_gate [list 50 [get XMQ6 gx]]

    # supply rails and spines
    set right [expr {max($cascode_end, $pside, $sink_end) + 200}]
    set top [expr {$vss_gate + 40}]
    set vdd_end [expr {$right + 100}]
    spine 0 100 0 $top
    via1 50 $vss_gate
    spine $right $vdd_end 0 [expr {[rail_y XMQ1] + 23}]
    rail 0 $sink_end [rail_y XMN1]
    ring_ties [concat DUMMY_SINK_L $sinks DUMMY_SINK_R]
    rail 0 $nside [rail_y XMST]
    ring_ties {XMST XMSC XMSP XHC1 XHP1 XIN}
    rail [lindex [get XIP ring] 0] $vdd_end [rail_y XIP]
    ring_ties {XIP XHP2 XHC2 XMT1 XMT}
    rect metal1 $left [expr {[rail_y XMC1] - 23}] $vdd_end [expr {[rail_y XMP1] + 23}]
    ring_ties [concat DUMMY_CASCODE_L $cascodes $selfcascode DUMMY_CASCODE_R]
    ring_ties [concat DUMMY_UNIT_L XMP1 XMP2 XMP3 XMP4 XMP5 XMP6 DUMMY_UNIT_R]
    rail $column $vdd_end [rail_y XMQ1]
    ring_ties [concat DUMMY_SWITCH_L XMQ1 XMQ2 XMQ3 XMQ4 XMQ5 XMQ6 DUMMY_SWITCH_R]

    # one well under the cascodes and units, one under the p side of the mixed row
    set bottom [lindex [get XMC1 well] 1]
    set ceiling [lindex [get XMQ1 well] 3]
    rect nwell [expr {$left - 36}] $bottom [expr {$cascode_end + 36}] $ceiling
    rect nwell [lindex [get XIP well] 0] [lindex [get XMT well] 1] [lindex [get XMT well] 2] [lindex [get XMT well] 3]

    # ports
    pin IBIAS 1 metal2 0 [expr {$ibias - 30}] 60 [expr {$ibias + 30}]
    pin EN 2 metal2 0 [expr {$en - 30}] 60 [expr {$en + 30}]
    pin VBP 3 metal2 0 [expr {$vbp - 30}] 60 [expr {$vbp + 30}]
    pin VBC 4 metal2 0 [expr {$vbc - 30}] 60 [expr {$vbc + 30}]
    pin VBT 5 metal2 0 [expr {$vbt - 30}] 60 [expr {$vbt + 30}]
    pin VDD 6 metal1 [expr {$vdd_end - 60}] 0 $vdd_end 60
    pin VSS 7 metal1 0 0 60 60
    end_cell
}

# Call as draw_bias_gen, then place the cell bias_gen with getcell
proc draw_bias_gen {} {
    core_bias::bias_gen
}

# Trip detector
#
# The comparator sits on top: the p row with the ABBA input pair, the tail, the gain stage
# source and the clamp of Y, then the n row with the mirror load, the gain device and the
# clamps of D1 and X. Below them the phase logic stands in columns, each a pfet over an nfet
# with the same gate, so that the gate nets join in the middle and the drains meet through the
# channels above and below.

proc core_bias::trip_detector {} {
    begin_cell trip_detector
    set pitch 92
    set left 300
    set column_pitch 416

    # phase logic columns: pfet, width, nfet, width
    set columns {
        XAP 1.3 XAN 0.65   XIP 1.3 XIN 0.65   XCP1 1.3 XCN1 1.3   XRP1 3 XRN1 0.65
        XFP1 2 XFN1 0.42   XFP2 2 XFN2 0.42   XDP 1.3 XDN 0.65    XRP2 3 XRN2 0.65
        XEP2 4 XEN2 1      XLP4 2 XLN4 0.65   XLP5 2 XLN5 0.65    XEP1 4 XEN1 1
        XCP2 1.3 XCN2 1.3  XGP 0.84 XGN 0.42   XBP 1.3 XBN 0.65    XLP3 2 XLN3 0.65
        XLP2 2 XLN2 0.65   XLP1 2 XLN1 2      XSP 2 XSN 0.42
    }
    set groups {
        CLK {1 2}  ARMI {3 4 5}  DONE {6 7}  DONEB {8}  MLRST {9 10}
        QB {11 12 13}  CHGB {14}  Q {15 16}  FS {17}  S {18}  Y {19}
    }

    # tracks under the logic, nearest the nfets last
    set y 100
    foreach nets {FS {C1 CHG} {DONE SAE} {MLRST BIASEN} {CHGB QB} {ARM ARMI DONEB Q S}} {
        foreach net $nets {track_at n_$net $y}
        incr y $pitch
    }
    set n_y [expr {$y - $pitch + 70 + 260}]
    set p_y [expr {$n_y + 495}]

    set column 0
    set center {}
    set logic {}
    foreach {pname pw nname nw} $columns {
        set x [expr {$left + $column * $column_pitch + 178}]
        lappend center $x
        place $pname p $pw 0.18 [expr {$x - 178}] $p_y bottom
        lappend logic $pname
        if {$nname ne {}} {
            place $nname n $nw 0.15 [expr {$x - 175}] $n_y top
            lappend logic $nname
        }
        incr column
    }
    set logic_end [expr {[lindex $center end] + 178}]

    # tracks over the logic, nearest the pfets first
    set y [expr {$p_y + 600 + 70}]
    foreach nets {{ARM ARMI R1 MLRST Q S} {CHGB QB} {DONEB SAE BIASEN} FS {E1 CHG}} {
        foreach net $nets {track_at p_$net $y}
        incr y $pitch
    }

    # comparator rows
    #
    # The 4 um devices of the p row are drawn as two 2 um halves, so that the row keeps the
    # pair's height. The mirror sits under the pair, its drains below theirs, and reaches down
    # into the space over the left end of the logic, where no track runs above CHGB.
    set clamp_y [expr {$y - $pitch + 240}]
    set row_top [expr {$clamp_y + 200}]
    set comparator_y [expr {$row_top + 70 + 4 * $pitch + 70 + 400}]
    set pair_end [row {
        DUMMY_PAIR_L p 2 0.18  XM1A p 2 0.18  XM2A p 2 0.18  XM2B p 2 0.18  XM1B p 2 0.18
        DUMMY_PAIR_R p 2 0.18  XMTS_A p 2 0.18  XMTS_B p 2 0.18
        XMT1_A p 2 0.5  XMT1_B p 2 0.5  XMT2_A p 2 0.5  XMT2_B p 2 0.5
        XM6_A p 2 0.5  XM6_B p 2 0.5  XM6S p 2 0.18
    } $left $comparator_y top]
    set mirror_end [row {
        DUMMY_MIRROR_L n 2 0.3  XM3 n 2 0.3  XM4 n 2 0.3  XM5 n 2 0.3  DUMMY_MIRROR_R n 2 0.3
    } $left [expr {$row_top - 400}] bottom]
    set clamp_end [row {XCD n 0.42 0.15  XCX n 0.42 0.15} [expr {$mirror_end + 60}] $clamp_y bottom]

    # The clamp of Y stands past the gain stage switch, its gate over the gap where CHG rises.
    set gap [expr {$column_pitch / 2}]
    set chg_riser [expr {[lindex $center 16] + $gap}]
    place XCY p 0.42 0.18 [expr {$chg_riser - 178}] $comparator_y top

    set y [expr {$row_top + 70}]
    foreach nets {Y X D1 {T0 Y0} TAIL} {
        foreach net $nets {track_at $net $y}
        incr y $pitch
    }
    set y [expr {[rail_y XM1A] + 81}]
    foreach net {RML VREF VBT CHGB} {
        track_at $net $y
        incr y $pitch
    }

    # comparator wiring
    set tail {XMT1_A XMT1_B XMT2_A XMT2_B}
    foreach name [list {*}$tail XM6_A XM6_B XCY XM3 XM4 XM5 XCD XCX] {hook $name left}
    foreach name {DUMMY_PAIR_L DUMMY_PAIR_R DUMMY_MIRROR_L DUMMY_MIRROR_R} {dummy $name}
    foreach name [list {*}$tail XMTS_A XMTS_B XM1A XM2A XM2B XM1B XM6_A XM6_B XM6S XCY XM3 XM4 XM5 XCD XCX] {
        gate_via $name
    }
    foreach name $tail {to $name right T0}
    foreach name {XMTS_A XMTS_B XM1A XM2A XM2B XM1B} {to $name left TAIL}
    to XMTS_A right T0
    to XMTS_B right T0
    to XM1A right D1
    to XM1B right D1
    to XM2A right X
    to XM2B right X
    to XM6_A right Y0
    to XM6_B right Y0
    to XM6S left Y0
    to XM6S right Y
    to XCY right Y
    to XM3 right D1
    to XCD right D1
    to XM4 right X
    to XCX right X
    to XM5 right Y
    diode XM3 right

    # The mirror's drains lie just beside the pair's on D1 and X, too close to stand apart.
    foreach {upper lower net} {XM1A XM3 D1  XM2A XM4 X} {
        rect metal1 [get $upper right] [expr {[level $net] - 32}] [get $lower right] [expr {[level $net] + 32}]
    }

    set gate [gate_y XM1A]
    span $gate [list [get XMT1_A gx] [get XM6_B gx]]
    span $gate [list [get XMTS_A gx] [get XMTS_B gx]]
    span $gate [list [get XM2A gx] [get XM2B gx]]
    foreach name {XM1A XM1B} {
        rect metal2 [expr {[get $name gx] - 30}] $gate [expr {[get $name gx] + 30}] [level RML]
        on RML [get $name gx]
    }
    on RML 32
    on VREF 32 [between XM2A XM2B]
    on VBT 32 [between XMT1_B XMT2_A]
    on CHGB [between XMTS_A XMTS_B] [get XM6S gx]
    jumper [between XM2A XM2B] $gate [level VREF]
    jumper [between XMT1_B XMT2_A] $gate [level VBT]
    jumper [get XM6S gx] $gate [level CHGB]

    # CHGB climbs from the logic past the clamps to the tail switches
    set switch [between XMTS_A XMTS_B]
    set clamp_gate [gate_y XCD]
    jumper $switch [level p_CHGB] [level CHGB]
    on p_CHGB $switch
    via2 $switch $clamp_gate
    via2 $switch $gate
    span $clamp_gate [list [get XCD gx] $switch]

    set mirror_gate [gate_y XM3]
    span $mirror_gate [list [get XM3 gx] [get XM4 gx]]
    jumper [get XM5 gx] $mirror_gate [level X]
    on X [get XM5 gx]

    # logic devices
    foreach name $logic {gate_via $name}
    foreach name {XAP XIP XCP1 XRP1 XFP1 XDP XLP4 XCP2 XGP XBP XSP} {hook $name left}
    foreach name {XEP1 XLP1 XCN2} {hook $name right}
    foreach name {XAN XIN XRN1 XFN1 XFN2 XDN XRN2 XEN2 XLN4 XLN5 XEN1 XGN XBN XLN3 XLN2 XLN1 XSN} {
        hook $name left
    }
    bridge XFP1 XFP2
    bridge XLP4 XLP5
    bridge XLP3 XLP2
    bridge XLP2 XLP1

    # verticals: outputs in the gaps between columns, gate nets over a column of their group
    foreach {net index} {ARM 0 CHGB 2 SAE 10 QB 12 BIASEN 14} {
        set vertical($net) [expr {[lindex $center $index] + $gap}]
    }
    foreach {net index} {ARMI 2 DONE 5 DONEB 7 MLRST 8 Q 14 FS 16 S 17 Y 18} {
        set vertical($net) [lindex $center $index]
    }

    foreach {name which net} {
        XAP right ARM  XIP right ARMI  XCP1 right CHGB  XCP2 right CHGB  XRP1 right R1  XRP2 left R1
        XFP2 right FS  XDP right DONEB  XRP2 right MLRST  XEP2 left SAE  XEP2 right E1  XEP1 left E1
        XLP5 right Q  XGP right CHG  XBP right BIASEN  XLP3 left QB  XSP right S
    } {
        to $name $which p_$net
    }
    foreach {name which net} {
        XAN right ARM  XIN right ARMI  XCN1 left CHGB  XCN1 right C1  XCN2 left C1
        XRN1 right MLRST  XRN2 right MLRST  XFN1 right FS  XFN2 right FS  XDN right DONEB
        XEN2 right SAE  XEN1 right SAE  XGN right CHG  XLN4 right Q  XLN5 right Q  XBN right BIASEN
        XLN3 right QB  XLN2 right QB  XLN1 right QB  XSN right S
    } {
        to $name $which n_$net
    }

    set p_gate [gate_y XAP]
    set n_gate [gate_y XAN]
    foreach {net members} $groups {
        set first [lindex $center [expr {[lindex $members 0] - 1}]]
        set last [lindex $center [expr {[lindex $members end] - 1}]]
        if {$net eq "CLK"} {set first 32}
        span $p_gate [list $first $last]
        span $n_gate [list $first $last]
        foreach member $members {
            set x [lindex $center [expr {$member - 1}]]
            rect metal2 [expr {$x - 30}] $n_gate [expr {$x + 30}] $p_gate
        }
    }

    foreach net {ARM ARMI CHGB DONEB MLRST SAE Q BIASEN QB FS S} {
        on p_$net $vertical($net)
        on n_$net $vertical($net)
        jumper $vertical($net) [level n_$net] [level p_$net]
    }
    foreach net {ARMI DONEB MLRST QB FS S Q Y} {
        via2 $vertical($net) $p_gate
    }
    on n_DONE $vertical(DONE)
    jumper $vertical(DONE) [level n_DONE] $p_gate

    # QB leaves its gates beside the column of CHG, whose gate takes CHGB from the tail switches
    span $p_gate [list [lindex $center 12] $vertical(QB)]
    set chgb_riser [expr {[lindex $center 13] + $gap}]
    span $p_gate [list [lindex $center 13] $chgb_riser]
    jumper $chgb_riser $p_gate [level CHGB]
    on CHGB $chgb_riser

    # CHG rises to the clamp of Y, Y comes down to the set inverter
    on n_CHG $chg_riser
    on p_CHG $chg_riser
    via2 $chg_riser [level p_CHG]
    jumper $chg_riser [level n_CHG] [gate_y XCY]
    jumper $vertical(Y) $p_gate [level Y]
    on Y $vertical(Y)

    # supply rails and spines
    set right [expr {max($logic_end, $pair_end, $clamp_end) + 200}]
    set vdd_end [expr {$right + 100}]
    spine 0 100 0 [expr {[rail_y XM3] + 23}]
    spine $right $vdd_end [expr {[rail_y XAP] - 23}] [expr {[rail_y XM1A] + 23}]
    rail 0 [lindex [get XSN ring] 2] [rail_y XAN]
    rail [lindex [get XAP ring] 0] $vdd_end [rail_y XAP]
    rail [lindex [get DUMMY_PAIR_L ring] 0] $vdd_end [rail_y XM1A]

    # the clamps' rail steps up from the mirror's in the gap between them
    set step [expr {$mirror_end + 30}]
    rail 0 [expr {$step + 20}] [rail_y XM3]
    spine [expr {$step - 20}] [expr {$step + 20}] [expr {[rail_y XM3] - 23}] [expr {[rail_y XCD] + 23}]
    rail [expr {$step - 20}] $clamp_end [rail_y XCD]

    ring_ties $logic
    ring_ties {DUMMY_MIRROR_L XM3 XM4 XM5 DUMMY_MIRROR_R XCD XCX}
    ring_ties {DUMMY_PAIR_L XM1A XM2A XM2B XM1B DUMMY_PAIR_R XMTS_A XMTS_B
               XMT1_A XMT1_B XMT2_A XMT2_B XM6_A XM6_B XM6S XCY}

    # ports
    foreach net {ARM CHGB MLRST DONE} {on n_$net 32}
    foreach net {BIASEN SAE} {on n_$net [expr {$vdd_end - 32}]}
    draw_tracks
    set index 1
    foreach {name key} {RML RML VREF VREF VBT VBT CLK {} DONE n_DONE BIASEN n_BIASEN SAE n_SAE
                        CHGB n_CHGB MLRST n_MLRST ARM n_ARM} {
        set y [expr {$key eq {} ? $n_gate : [level $key]}]
        if {$name in {BIASEN SAE}} {
            pin $name $index metal2 [expr {$vdd_end - 60}] [expr {$y - 30}] $vdd_end [expr {$y + 30}]
        } else {
            pin $name $index metal2 0 [expr {$y - 30}] 60 [expr {$y + 30}]
        }
        incr index
    }
    pin VDD 11 metal1 [expr {$vdd_end - 60}] [expr {[rail_y XAP] - 23}] $vdd_end [expr {[rail_y XAP] + 23}]
    pin VSS 12 metal1 0 0 60 60

    # wells under the two p rows
    rect nwell [lindex [get XAP well] 0] [lindex [get XAP well] 1] [lindex [get XSP well] 2] [lindex [get XRP1 well] 3]
    rect nwell [lindex [get DUMMY_PAIR_L well] 0] [lindex [get XM1A well] 1] [lindex [get XCY well] 2] [lindex [get XM1A well] 3]
    end_cell
}

# Call as draw_trip_detector, then place the cell trip_detector with getcell
proc draw_trip_detector {} {
    core_bias::trip_detector
}
