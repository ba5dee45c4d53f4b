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

    set device($name,type) $type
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

# Height of the via on the gate contact, where the gate track runs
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

# Strip tied to the supply rail on the gate side, around the gate contact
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

# Left and right ends of a row of devices, by their rings
proc core_bias::row_span {names} {
    set x1 {}
    set x2 {}
    foreach name $names {
        lassign [get $name ring] a b c d
        if {$x1 eq {} || $a < $x1} {set x1 $a}
        if {$x2 eq {} || $c > $x2} {set x2 $c}
    }
    return [list $x1 $x2]
}

# Start and finish of a drawing: the caller's edit cell, box and grid come back unchanged
proc core_bias::begin_cell {cell} {
    variable saved
    variable device
    array unset device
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
    set sinks {XMN1 XMN2 XMN5 XMN0 XMN7 XMN3 XMN4}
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
    strip XMN5 right $sc
    strip XMN7 right $st

    # switches, hold gates, enable inverter and VBT diode
    set mixed_y [expr {$st + 250}]
    set nside [row {
        XMST n 1 0.15  XMSC n 1 0.15  XMSP n 2 0.15
        XHC1 n 0.42 0.15  XHP1 n 0.42 0.15  XIN n 0.42 0.15
    } $left $mixed_y bottom]
    set pside [row {
        XIP p 0.84 0.18  XHP2 p 0.42 0.18  XHC2 p 0.42 0.18
        XMT1 p 0.42 0.18  XMT p 2 0.5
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
    span $sc [list [get XMN5 right] [get XMSC left]]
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
