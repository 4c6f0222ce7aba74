# Dahrin current core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout]

# Shapes, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Draw a Metal1 to Metal2 via centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a substrate tap ring on the contact centre lines given
proc tap_ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "hv"} {
        sg13g2::hvsubconn_guard_draw
    } else {
        sg13g2::subconn_guard_draw
    }
}

# Place a generated cell with its origin on x y
# The wiring below is drawn against the generator's geometry, so a cell of
# another size stops the script instead of being wired wrongly.
proc place {cell x y {width ""} {height ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set extent [box values]
    set drawn [list [format %.3f [expr {[lindex $extent 2] - [lindex $extent 0]}]] \
        [format %.3f [expr {[lindex $extent 3] - [lindex $extent 1]}]]]
    foreach size [list $width $height] found $drawn {
        if {$size ne "" && abs($size - $found) > 0.001} {
            error "$cell is drawn [join $drawn { by }] um, which the wiring here does not fit"
        }
    }
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# sense_element
proc draw_sense_element {} {
    new_cell sense_element

    # Place the lv device, four fingers of 4 um between two dummies
    set top [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 2.1 nf 6 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set lvx 9.5
    set lvy 4.5
    set pitch 2.48
    place $top $lvx $lvy 15.18 4.55
    set west [expr {$lvx - 3 * $pitch - 0.13}]
    set east [expr {$lvx + 3 * $pitch + 0.13}]

    # Tie gates, sources and both dummies to OUT, drains to VDD
    # Even fingers leave OUT on both outer diffusions, so each dummy has
    # gate, drain and source on OUT.
    rect m1 $west [expr {$lvy + 2.045}] $east [expr {$lvy + 2.505}]
    rect m1 $west [expr {$lvy - 2.9}] $east [expr {$lvy - 2.5}]
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$lvx + ($k - 3) * $pitch}]
        if {$k == 2 || $k == 4} {
            rect m1 [expr {$x - 0.13}] [expr {$lvy - 2.6}] [expr {$x + 0.13}] [expr {$lvy - 1.9}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$lvy + 1.7}] [expr {$x + 0.13}] [expr {$lvy + 2.1}]
        }
    }
    tap_ring lv [expr {$lvx - 8.19}] [expr {$lvy - 3.5}] [expr {$lvx + 8.19}] [expr {$lvy + 3.105}]

    # Place the hv diode, two fingers of 2 um
    set diode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 1 nf 2 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set hvx 22.3
    set hvy 4.5
    place $diode $hvx $hvy 3.06 2.55

    # Tie gate and drain to OUT, sources to its ring
    set ringwest [expr {$hvx - 2.23}]
    set ringeast [expr {$hvx + 2.23}]
    rect m1 [expr {$hvx - 1.51}] [expr {$hvy + 1.045}] [expr {$hvx + 1.51}] [expr {$hvy + 1.505}]
    rect m1 [expr {$hvx - 0.13}] [expr {$hvy + 0.7}] [expr {$hvx + 0.13}] [expr {$hvy + 1.1}]
    rect m1 $ringwest [expr {$hvy - 1.9}] $ringeast [expr {$hvy - 1.5}]
    foreach x [list [expr {$hvx - 1.38}] [expr {$hvx + 1.38}]] {
        rect m1 [expr {$x - 0.13}] [expr {$hvy - 1.6}] [expr {$x + 0.13}] [expr {$hvy - 0.9}]
    }
    tap_ring hv $ringwest [expr {$hvy - 2.5}] $ringeast [expr {$hvy + 2.105}]

    # Join the two rings in Metal1
    # LVS takes a source fed only through the substrate as open.
    rect m1 [expr {$lvx + 8.11}] 3.0 [expr {$ringwest + 0.08}] 3.4

    # Route OUT over the rings in Metal2, VDD down to the bottom edge
    via1 $lvx [expr {$lvy + 2.275}]
    via1 $hvx [expr {$hvy + 1.275}]
    rect m2 [expr {$lvx - 0.2}] [expr {$lvy + 2.0}] [expr {$lvx + 0.2}] 8.8
    rect m2 [expr {$hvx - 0.2}] [expr {$hvy + 1.0}] [expr {$hvx + 0.2}] 8.8
    rect m2 [expr {$lvx - 0.2}] 8.4 [expr {$hvx + 0.2}] 8.8
    via1 $lvx [expr {$lvy - 2.7}]
    rect m2 [expr {$lvx - 0.2}] 0 [expr {$lvx + 0.2}] [expr {$lvy - 2.5}]

    # Place the 2 pF MIM from the generator's draw routine
    # Its check clips a side to 30 um, so it is made without the check.
    set hold [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 doports 0]
    place $hold 19.25 29.35 37.7 37.7

    # Bring the top plate down to OUT
    set stack [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1]
    place $stack 15.0 8.6
    rect m6 14.18 7.78 15.82 12.0

    # Tie the bottom plate to the lv ring
    set ground [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2]
    place $ground 3.0 8.8
    rect m1 2.7 [expr {$lvy + 3.025}] 3.3 9.1
    rect m5 2.7 8.5 3.3 11.0

    pin VDD m2 [expr {$lvx - 0.2}] 0 [expr {$lvx + 0.2}] 0.4 1
    pin VSS m1 [expr {$lvx - 8.27}] 3.0 [expr {$lvx - 8.11}] 4.0 2
    pin OUT m2 17.0 8.4 18.0 8.8 3
}

# rppd_array and rhigh_array
# Units in series, with a dummy strip at each side whose ends are on VSS
proc draw_resistor_array {name device length count} {
    new_cell $name
    set strips [expr {$count + 2}]
    set pitch 0.98
    set array [magic::gencell_makecell sg13g2::$device w 0.5 l $length nx $strips \
        guard 0 bar 0 vias 0 doports 0]
    place $array 0 0 [expr {($strips - 1) * $pitch + 0.5}]
    set head [expr {$length / 2.0 + 0.28}]
    set left [expr {-($strips - 1) * $pitch / 2.0}]

    # Join neighbouring units at alternate ends
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$left + $k * $pitch}]
        set y [expr {($k % 2) ? -$head : $head}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + $pitch + 0.23}] [expr {$y + 0.15}]
    }

    # Draw the ring 1.15 um clear of the strips
    # Magic joins pSD shapes less than 0.37 um apart, so a nearer ring would
    # share the strips' pSD, and the markers copied from it would cover the taps.
    set ringx [expr {-$left + 0.25 + 1.15}]
    set ringy [expr {$head + 0.15 + 1.15}]
    tap_ring lv [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy

    # Tie both ends of each dummy to the ring
    foreach y [list $head [expr {-$head}]] {
        rect m1 [expr {-$ringx}] [expr {$y - 0.15}] [expr {$left + 0.23}] [expr {$y + 0.15}]
        rect m1 [expr {-$left - 0.23}] [expr {$y - 0.15}] $ringx [expr {$y + 0.15}]
    }

    # Label both ends of the chain, which an even count leaves at the top
    set first [expr {$left + $pitch}]
    set last [expr {$left + $count * $pitch}]
    foreach x [list $first $last] {
        rect m1 [expr {$x - 0.23}] [expr {$head - 0.15}] [expr {$x + 0.23}] [expr {$head + 0.4}]
    }
    pin TOP m1 [expr {$first - 0.23}] [expr {$head - 0.15}] [expr {$first + 0.23}] [expr {$head + 0.4}] 1
    pin BOTTOM m1 [expr {$last - 0.23}] [expr {$head - 0.15}] [expr {$last + 0.23}] [expr {$head + 0.4}] 2
    pin VSS m1 [expr {-$ringx - 0.08}] -1.0 [expr {-$ringx + 0.08}] 1.0 3
}

# Transistor rows
# Each device is one finger from the kit's generator, with its gate contact on
# the side away from its diffusion contacts, so gates leave a row on one side
# and sources and drains on the other. Source is the left contact.
array generated {}

proc mos_cell {kind w l} {
    global generated
    set key $kind/$w/$l
    if {![info exists generated($key)]} {
        if {$kind eq "pmos"} {
            set sides {topc 1 botc 0}
        } else {
            set sides {topc 0 botc 1}
        }
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf 1 \
            guard 0 {*}$sides conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    return $generated($key)
}

# Register an x on the track at y
proc reach {y x} {
    global reached
    lappend reached([format %.3f $y]) $x
}

# Draw a Metal1 to Metal2 via on a track
proc track_via {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    reach $y $x
}

# Draw a Metal2 to Metal3 via on a track
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    reach $y $x
}

# Join tracks with a Metal3 jumper at x
proc jumper {x args} {
    foreach y $args {
        via2 $x $y
    }
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# Draw a Metal1 stub from y1 to a via on the track at y2
proc stub {x y1 y2} {
    set low [expr {min($y1, $y2 - 0.2)}]
    set high [expr {max($y1, $y2 + 0.2)}]
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    track_via $x $y2
}

# Draw every track over the x range registered on it
proc draw_tracks {} {
    global reached
    foreach y [array names reached] {
        set xs [lsort -real $reached($y)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

proc forget_tracks {} {
    global reached
    array unset reached
}

# Label a port at the west end of its track
proc track_pin {name y index} {
    global reached
    set x [lindex [lsort -real $reached([format %.3f $y])] 0]
    pin $name m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

# Place a row of single fingers from its left active edge
# Devices are {gate source drain w l}, dummies {D net w l}. The gate line is
# the top of the gate for pmos and its bottom for nmos, and tracks maps each
# net to its track on the gate side and on the diffusion side.
proc draw_row {kind line x devices gatetracks sidetracks} {
    set gap 0.8
    foreach device $devices {
        lassign $device gate source drain w l
        if {$gate eq "D"} {
            lassign $device gate net w l
        }
        set half [expr {$l / 2.0 + 0.34}]
        set contact [expr {$l / 2.0 + 0.19}]
        set cx [expr {$x + $half}]
        if {$kind eq "pmos"} {
            set y [expr {$line - $w / 2.0}]
            place [mos_cell pmos $w $l] $cx $y [expr {$l + 1.3}] [expr {$w + 0.68}]
            set gatey [expr {$line + 0.045}]
            set padlow [expr {$line - $w - 0.025}]
            set padhigh [expr {$line - 0.165}]
            set sidey $padhigh
            set filllow $padlow
            set fillhigh [expr {$line + 0.205}]
        } else {
            set y [expr {$line + $w / 2.0}]
            place [mos_cell nmos $w $l] $cx $y [expr {$l + 0.68}] [expr {$w + 0.55}]
            set gatey [expr {$line - 0.045}]
            set padlow [expr {$line + 0.165}]
            set padhigh [expr {$line + $w + 0.025}]
            set sidey $padlow
            set filllow [expr {$line - 0.205}]
            set fillhigh $padhigh
        }
        if {$gate eq "D"} {
            # Short gate, source and drain of a dummy under Metal1
            rect m1 [expr {$cx - $contact - 0.13}] $filllow [expr {$cx + $contact + 0.13}] $fillhigh
            stub [expr {$cx - $contact}] $sidey [dict get $sidetracks $net]
        } else {
            stub $cx $gatey [dict get $gatetracks $gate]
            stub [expr {$cx - $contact}] $sidey [dict get $sidetracks $source]
            stub [expr {$cx + $contact}] $sidey [dict get $sidetracks $drain]
        }
        set x [expr {$cx + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# Draw a well tap strip on the centre line y
# The layers go down in the kit's guard ring order, diffusion last.
proc tap_strip {contact diffusion x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

# Map net names to tracks from a first y at a fixed pitch
proc tracks {first nets} {
    set map {}
    set y $first
    foreach net $nets {
        dict set map $net $y
        set y [expr {$y + 0.8}]
    }
    return $map
}

# Draw the pmos nwell and its tap strip, tied to VDD down the west side
proc draw_nwell {east vdd strip} {
    rect nwell 1.4 [expr {$vdd + 0.1}] [expr {$east + 0.8}] [expr {$strip + 0.5}]
    tap_strip nsc nsd 2.6 [expr {$east + 0.4}] $strip
    rect m1 1.8 [expr {$strip - 0.08}] 2.7 [expr {$strip + 0.08}]
    rect m1 1.8 [expr {$vdd - 0.2}] 2.2 [expr {$strip + 0.08}]
    track_via 2.0 $vdd
}

# Draw the tracks and the guard ring, with VSS joined to it on the west
proc close_cell {vss east top} {
    reach $vss 0.8
    draw_tracks
    track_via 0.8 $vss
    rect m1 0 [expr {$vss - 0.2}] 1.0 [expr {$vss + 0.2}]
    tap_ring lv 0 0 $east $top
    pin VSS m1 -0.08 [expr {$vss - 0.5}] 0.08 [expr {$vss + 0.5}] 2
}

# Label ports on their tracks, leaving index 2 to VSS
proc track_pins {pins} {
    set index 1
    foreach {name y} $pins {
        track_pin $name $y $index
        incr index [expr {$index == 1 ? 2 : 1}]
    }
    forget_tracks
}

# opamp
# Input pair and load mirror are two fingers each in ABBA between dummies.
# Each row has its own diffusion channel, since stubs from both rows would
# meet in a shared one.
proc draw_opamp {} {
    new_cell opamp

    # Assign the tracks of the four channels
    set low [tracks 1.2 {ENABLE_B STAGE1 FOLD}]
    set nside [tracks 8.6 {VSS OUT STAGE1 FOLD}]
    set pside [tracks 12.0 {FOLD STAGE1 OUT TAIL SUPPLY BIAS VDD}]
    set high [tracks 22.4 {INN INP BIAS ENABLE ENABLE_B}]
    set nline 3.6
    set pline 21.6
    set strip 26.6
    set top 28.2
    set start 7.0

    # Place the pmos row
    set pair {INN TAIL FOLD 0.5 1}
    set other {INP TAIL STAGE1 0.5 1}
    set pend [draw_row pmos $pline $start [list \
        {BIAS VDD BIAS 2 2} {ENABLE VDD BIAS 0.3 0.13} {ENABLE_B VDD SUPPLY 0.5 0.13} \
        {BIAS SUPPLY TAIL 2 2} {D VDD 0.5 1} $pair $other $other $pair {D VDD 0.5 1} \
        {BIAS SUPPLY OUT 4 2}] $high $pside]

    # Place the nmos row
    set diode {FOLD VSS FOLD 0.5 2}
    set load {FOLD VSS STAGE1 0.5 2}
    set nend [draw_row nmos $nline $start [list \
        {D VSS 0.5 2} $diode $load $load $diode {D VSS 0.5 2} \
        {STAGE1 VSS OUT 4 2} {ENABLE_B VSS STAGE1 0.3 0.13} {ENABLE_B VSS OUT 0.3 0.13}] \
        $low $nside]

    # Join the channels through Metal3
    jumper 2.8 [dict get $high BIAS] [dict get $pside BIAS]
    jumper 3.6 [dict get $high ENABLE_B] [dict get $low ENABLE_B]
    foreach net {FOLD STAGE1} x {4.4 5.2} {
        jumper $x [dict get $pside $net] [dict get $nside $net] [dict get $low $net]
    }
    jumper 6.0 [dict get $pside OUT] [dict get $nside OUT]

    # Tie the nwell to VDD
    draw_nwell $pend [dict get $pside VDD] $strip

    # Place the Miller capacitor right of the rows, top plate to STAGE1
    set stage1 [dict get $nside STAGE1]
    set out [dict get $nside OUT]
    set upper [expr {max($pend, $nend) + 1.5}]
    set lower [expr {$upper + 2.0}]
    set mimx [expr {$lower + 1.0 + 7.6}]
    set mimy 12.8
    place [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14 doports 0] $mimx $mimy 15.2 15.2
    place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1] \
        $upper $stage1 1.64 1.64
    reach $stage1 $upper
    rect m6 [expr {$upper - 0.82}] [expr {$stage1 - 0.82}] $mimx [expr {$stage1 + 0.82}]
    place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2] \
        $lower $out 0.7 0.7
    reach $out $lower
    rect m5 [expr {$lower - 0.35}] [expr {$out - 0.35}] [expr {$lower + 1.5}] [expr {$out + 0.35}]

    # Close the cell and label its ports
    close_cell [dict get $nside VSS] [expr {$mimx + 7.6 + 1.2}] $top
    track_pins [list VDD [dict get $pside VDD] INP [dict get $high INP] \
        INN [dict get $high INN] OUT [dict get $nside OUT] BIAS [dict get $pside BIAS] \
        ENABLE [dict get $high ENABLE] ENABLE_B [dict get $low ENABLE_B]]
}

# converter_mirror
# Master and copies are units of 2 um in MMLMBMMBMLMM between dummies, and
# the follower is two fingers of 4 um.
proc draw_converter_mirror {} {
    new_cell converter_mirror

    # Assign the tracks of the four channels
    set low [tracks 1.2 {GATE ENABLE VL ENABLE_B}]
    set nside [tracks 9.4 {VSS FOLLOWER SOURCE VL COPYLOW BIAS_OUT COPYBIAS VH}]
    set pside [tracks 16.0 {VH COPYLOW COPYBIAS VDD}]
    set high [tracks 22.0 {VH ENABLE}]
    set nline 4.4
    set pline 21.2
    set strip 23.8
    set top 25.4
    set start 7.0

    # Place the pmos row
    set master {VH VDD VH 2 1}
    set copylow {VH VDD COPYLOW 2 1}
    set copybias {VH VDD COPYBIAS 2 1}
    set dummy {D VDD 2 1}
    set pend [draw_row pmos $pline $start [list $dummy \
        $master $master $copylow $master $copybias $master \
        $master $copybias $master $copylow $master $master \
        $dummy {ENABLE VDD VH 0.3 0.13}] $high $pside]

    # Place the nmos row
    set follower {GATE FOLLOWER VH 4 2}
    set nend [draw_row nmos $nline $start [list $follower $follower \
        {ENABLE SOURCE FOLLOWER 1 0.13} {VL VSS VL 1 1} {ENABLE_B VSS VL 0.3 0.13} \
        {ENABLE VL COPYLOW 1 0.13} {ENABLE BIAS_OUT COPYBIAS 0.5 0.13}] $low $nside]

    # Join the channels through Metal3
    jumper 2.8 [dict get $high ENABLE] [dict get $low ENABLE]
    jumper 3.6 [dict get $high VH] [dict get $pside VH] [dict get $nside VH]
    jumper 4.4 [dict get $pside COPYLOW] [dict get $nside COPYLOW]
    jumper 5.2 [dict get $pside COPYBIAS] [dict get $nside COPYBIAS]
    jumper 6.0 [dict get $nside VL] [dict get $low VL]

    # Tie the nwell to VDD
    draw_nwell $pend [dict get $pside VDD] $strip

    # Close the cell and label its ports
    close_cell [dict get $nside VSS] [expr {max($pend + 1.9, $nend + 1.2)}] $top
    track_pins [list VDD [dict get $pside VDD] GATE [dict get $low GATE] \
        SOURCE [dict get $nside SOURCE] VH [dict get $nside VH] VL [dict get $nside VL] \
        BIAS_OUT [dict get $nside BIAS_OUT] ENABLE [dict get $high ENABLE] \
        ENABLE_B [dict get $low ENABLE_B]]
}

# Resistor markers
# Magic writes no EXTBlock over rppd and rhigh and no nSD over rhigh, and
# reads neither resistor back without them. Both are copied from the pSD
# that Magic writes around the strips.
set markers {
import sys
import klayout.db as db

path, name, with_nsd = sys.argv[1], sys.argv[2], sys.argv[3] == "1"
layout = db.Layout()
layout.read(path)
top = layout.cell(name)

def merged(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

implant = merged(14, 0).interacting(merged(128, 0))
if implant.is_empty():
    sys.exit(f"{name}: no pSD over a resistor")
if not implant.interacting(merged(1, 0)).is_empty():
    sys.exit(f"{name}: the pSD over a resistor reaches Activ")
top.shapes(layout.layer(111, 0)).insert(implant)
if with_nsd:
    top.shapes(layout.layer(7, 0)).insert(implant)
layout.write(path)
print(f"{name}: EXTBlock{' and nSD' if with_nsd else ''} over {implant.count()} resistor areas", file=sys.stderr)
}

# Write one cell and its markers
# Magic's DRC is not run here: after a drc check, gds write leaves out the
# pSD of rppd and rhigh, even with the GDS output style set again.
proc write_cell {name resistor} {
    global folder markers
    set path [file join $folder $name.gds]
    file delete $path
    load $name
    select top cell
    puts stderr "$name: extent [box values] um"
    select clear
    gds write $path
    if {$resistor ne ""} {
        if {[catch {exec python3 -c $markers $path $name [expr {$resistor eq "rhigh"}] 2>@ stderr} message]} {
            file delete $path
            error "$name: markers not added: $message"
        }
    }
    puts stderr "$name: wrote $path"
}

# Cells, their drawing and the resistor whose markers they need
set cells {
    sense_element {draw_sense_element} {}
    rppd_array {draw_resistor_array rppd_array rppd 100 16} rppd
    rhigh_array {draw_resistor_array rhigh_array rhigh 18.6 10} rhigh
    opamp {draw_opamp} {}
    converter_mirror {draw_converter_mirror} {}
}

proc main {} {
    global folder cells
    file mkdir $folder
    cd $folder
    foreach {name drawing resistor} $cells {
        eval $drawing
        write_cell $name $resistor
    }
}

if {[catch main message]} {
    puts stderr "current_core.tcl: $message"
    exit 1
}
quit -noprompt
