# First integrator layout

# Run with: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integrator1.tcl
# The GDS goes to $env(GDS_OUT).

set track_pitch 0.48
set column_pitch 0.5
set edge_pitch 0.8
set cap_pitch 8.0

# read the capacitor sizes that the netlists use
set sizes [dict create]
set file [open [file join [file dirname [file normalize [info script]]] .. netlist integrator_caps.spice]]
foreach line [split [read $file] "\n"] {
    if {[regexp {^\.param\s+(\w+)\s*=\s*([0-9.]+)u?\s*$} $line -> name value]} { dict set sizes $name $value }
}
close $file
set unit_side [dict get $sizes cap_unit_side]
set load_side [dict get $sizes int1_load_side]
if {$unit_side != 6.4 || [dict get $sizes int1_ci_units] != 12 || [dict get $sizes int1_cs_units] != 4} {
    error "the array is drawn for 6.4u units, Ci of 12 and Cs of 4; redraw it for the new values"
}

# Geometry helpers, all in microns
proc f {value} { return [format %.3f $value] }

set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# Vias are painted after the metals, so that no metal paints over them
set pending_vias {}
proc via {layer x y {half 0.1}} {
    if {$::dry} return
    lappend ::pending_vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
proc via_rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    lappend ::pending_vias [list $layer $x1 $y1 $x2 $y2]
}
proc flush_vias {} {
    foreach item $::pending_vias { rect {*}$item }
    set ::pending_vias {}
}

proc port_label {net x y layer} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c $layer
    port make
}

# Transistor rows
#
# A unit is one diffusion island, {type w l gate col0 col1 ...}: a gate finger between each two columns, all of
# them joined by a poly strap below the island. Each column rises on Metal2 to its net's Metal3 track in the
# channel above the row, and each gate strap drops on Metal2 to its track in the channel below. Tracks are
# joined across channels by Metal4 risers.

proc unit_width {l fingers} { expr {$fingers * $l + 0.68 + ($fingers - 1) * 0.38} }

# Measure a row: unit positions, the up stubs (columns) and the down stubs (gates and the tap)
proc plan_row {row x0} {
    lassign $row type bulk units
    set x [expr {$x0 + 1.0}]
    set placed {}
    set up {}
    set down [list [list [expr {$x0 + 0.4}] $bulk tap]]
    set wmax 0
    foreach unit $units {
        lassign $unit utype w l gate
        set cols [lrange $unit 4 end]
        set fingers [expr {[llength $cols] - 1}]
        set width [unit_width $l $fingers]
        set colx {}
        for {set i 0} {$i <= $fingers} {incr i} {
            if {$i == 0} {
                set cx [expr {$x + 0.15}]
            } else {
                set cx [expr {$x + 0.34 + $i * $l + ($i - 1) * 0.38 + 0.19}]
            }
            lappend colx $cx
            lappend up [list $cx [lindex $cols $i]]
        }
        set gx [expr {$x + $width / 2.0}]
        lappend down [list $gx $gate gate]
        lappend placed [list $x $w $l $fingers $colx $gx]
        if {$w > $wmax} { set wmax $w }
        set x [expr {$x + $width + 0.4}]
    }
    return [dict create type $type bulk $bulk placed $placed up $up down $down wmax $wmax x0 $x0 x1 $x]
}

# Draw a measured row with its base at yb; returns the row's top
proc draw_row {plan yb} {
    set type [dict get $plan type]
    set x0 [dict get $plan x0]
    set x1 [dict get $plan x1]
    set wmax [dict get $plan wmax]
    set yd [expr {$yb + 1.9}]
    if {$type eq "n"} {
        lassign {ndiff ndc nmos psd psc} diff contact channel tap tapc
    } else {
        lassign {pdiff pdc pmos nsd nsc} diff contact channel tap tapc
        rect nwell [expr {$x0 - 0.2}] [expr {$yb - 0.1}] [expr {$x1 + 0.4}] [expr {$yd + $wmax + 0.5}]
    }

    # draw the tap strip
    rect $tap [expr {$x0 + 0.2}] [expr {$yb + 0.3}] $x1 [expr {$yb + 0.74}]
    rect $tapc [expr {$x0 + 0.27}] [expr {$yb + 0.37}] [expr {$x1 - 0.07}] [expr {$yb + 0.67}]
    via via1 [expr {$x0 + 0.4}] [expr {$yb + 0.52}]

    foreach item [dict get $plan placed] {
        lassign $item x w l fingers colx gx
        set width [unit_width $l $fingers]
        rect $diff $x $yd [expr {$x + $width}] [expr {$yd + $w}]

        # draw the gate fingers and join them
        for {set i 0} {$i < $fingers} {incr i} {
            set gl [expr {$x + 0.34 + $i * ($l + 0.38)}]
            set gr [expr {$gl + $l}]
            rect poly $gl [expr {$yb + 1.3}] $gr [expr {$yd + $w + 0.18}]
            rect $channel $gl $yd $gr [expr {$yd + $w}]
            if {$i == 0} { set strap_left $gl }
        }
        rect poly [expr {min($strap_left, $gx - 0.15)}] [expr {$yb + 1.3}] [expr {max($gr, $gx + 0.15)}] [expr {$yb + 1.6}]
        rect metal1 [expr {$gx - 0.15}] [expr {$yb + 0.95}] [expr {$gx + 0.15}] [expr {$yb + 1.58}]
        rect pc [expr {$gx - 0.08}] [expr {$yb + 1.37}] [expr {$gx + 0.08}] [expr {$yb + 1.53}]
        via via1 $gx [expr {$yb + 1.1}]

        # contact the source and drain columns
        foreach cx $colx {
            rect metal1 [expr {$cx - 0.15}] [expr {$yd + 0.07}] [expr {$cx + 0.15}] [expr {$yd + $w - 0.07}]
            rect $contact [expr {$cx - 0.08}] [expr {$yd + 0.07}] [expr {$cx + 0.08}] [expr {$yd + $w - 0.07}]
            via_rect via1 [expr {$cx - 0.1}] [expr {$yd + 0.12}] [expr {$cx + 0.1}] [expr {$yd + $w - 0.12}]
        }
    }
    return [expr {$yd + $wmax + 0.5}]
}

# Pack a channel group's tracks by left edge: spans holds {net lo hi}; returns net -> slot. The virtual grounds
# and the sampling top plates keep the slots on either side empty, because a coupling that differs between the
# two sides turns the output's common-mode drift into a differential error.
set quiet_nets {SUMP SUMN TOPP TOPN}
proc pack_tracks {spans} {
    set slots {}
    set result [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set wide [expr {$net in $::quiet_nets}]
        set slot 0
        while 1 {
            set free 1
            foreach near [expr {$wide ? [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] : [list $slot]}] {
                if {$near >= 0 && $near < [llength $slots] && [lindex $slots $near] > $lo - 0.7} { set free 0 }
            }
            if {$free} break
            incr slot
        }
        foreach near [expr {$wide ? [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] : [list $slot]}] {
            if {$near < 0} continue
            while {[llength $slots] <= $near} { lappend slots -1e9 }
            lset slots $near $hi
        }
        dict set result $net $slot
    }
    return [list $result [llength $slots]]
}

# Place rows and channels from y0 up and drop every stub to its track. pins are {x net} stubs that come down from
# above into the last channel; pin_y in the result is where they start. The columns of the risers (net -> x)
# must be known, because a track runs from its stubs to its riser.
proc route_rows {rows x0 y0 pins columns min_channel} {
    set plans {}
    foreach row $rows { lappend plans [plan_row $row $x0] }

    set y $y0
    set tracks {}
    set channel_y {}
    set count [llength $plans]
    for {set k 0} {$k <= $count} {incr k} {
        set groups {}
        set lower {}
        if {$k > 0} { set lower [dict get [lindex $plans [expr {$k - 1}]] up] }
        set upper [expr {$k < $count ? [dict get [lindex $plans $k] down] : $pins}]

        # stack two groups: the row below's columns, then the row above's gates (or the pins)
        set start [expr {$y + 0.4}]
        set heights {}
        foreach group [list $lower $upper] {
            set ranges [dict create]
            foreach stub $group {
                lassign $stub sx net
                if {[dict exists $ranges $net]} {
                    lassign [dict get $ranges $net] lo hi
                    dict set ranges $net [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
                } else {
                    dict set ranges $net [list $sx $sx]
                }
            }
            set spans {}
            dict for {net range} $ranges {
                lassign $range lo hi
                if {[dict exists $columns $net]} {
                    set rx [dict get $columns $net]
                    set lo [expr {min($lo, $rx)}]
                    set hi [expr {max($hi, $rx)}]
                }
                lappend spans [list $net $lo $hi]
            }
            lassign [pack_tracks $spans] slots used
            set group_y [dict create]
            foreach span $spans {
                lassign $span net lo hi
                set ty [expr {$start + [dict get $slots $net] * $::track_pitch}]
                dict set group_y $net $ty
                lappend tracks [list $net $ty $lo $hi $k]
            }
            lappend heights $group_y
            set start [expr {$start + $used * $::track_pitch + 0.1}]
        }
        lassign $heights lower_y upper_y
        set top [expr {max($start + 0.2, $y + $min_channel)}]
        lappend channel_y [list $y $top]

        if {$k > 0} {
            set yd [dict get [lindex $plans [expr {$k - 1}]] ydiff]
            foreach stub $lower {
                lassign $stub sx net
                set ty [dict get $lower_y $net]
                rect metal2 [expr {$sx - 0.13}] [expr {$yd + 0.07}] [expr {$sx + 0.13}] [expr {$ty + 0.15}]
                via via2 $sx $ty
            }
        }

        if {$k < $count} {
            set plan [lindex $plans $k]
            set yb $top
            set row_top [draw_row $plan $yb]
            dict set plan ydiff [expr {$yb + 1.9}]
            lset plans $k $plan
            foreach stub $upper {
                lassign $stub sx net kind
                set ty [dict get $upper_y $net]
                set from [expr {$kind eq "tap" ? $yb + 0.67 : $yb + 1.25}]
                rect metal2 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] $from
                via via2 $sx $ty
            }
            set y $row_top
        } else {
            set pin_y [expr {$top + 0.3}]
            foreach pin $pins {
                lassign $pin sx net
                set ty [dict get $upper_y $net]
                rect metal2 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] [expr {$pin_y + 0.15}]
                rect metal3 [expr {$sx - 0.15}] [expr {$pin_y - 0.25}] [expr {$sx + 0.15}] [expr {$pin_y + 0.25}]
                via via2 $sx $ty
                via via2 $sx $pin_y
                via via3 $sx $pin_y
            }
            set y [expr {$pin_y + 0.4}]
        }
    }
    return [dict create tracks $tracks pin_y $pin_y top $y channel_y $channel_y]
}

# Metal3 tracks, with a via to the riser where the net has one
proc draw_tracks {tracks columns} {
    foreach track $tracks {
        lassign $track net ty lo hi
        set grow [expr {max(0.2, 0.5 - ($hi - $lo) / 2.0)}]
        rect metal3 [expr {$lo - $grow}] [expr {$ty - 0.12}] [expr {$hi + $grow}] [expr {$ty + 0.12}]
        if {[dict exists $columns $net]} { via via3 [dict get $columns $net] $ty }
    }
}

# Metal4 risers between heights lo and hi (clipped to the cell's part)
proc draw_risers {extents columns lo_clip hi_clip} {
    dict for {net extent} $extents {
        lassign $extent lo hi
        set lo [expr {max($lo, $lo_clip)}]
        set hi [expr {min($hi, $hi_clip)}]
        if {$hi <= $lo} continue
        set rx [dict get $columns $net]
        set grow [expr {max(0.0, 0.4 - ($hi - $lo) / 2.0)}]
        rect metal4 [expr {$rx - 0.12}] [expr {$lo - $grow}] [expr {$rx + 0.12}] [expr {$hi + $grow}]
    }
}

# Choose a riser column for every net that needs one: the free column nearest its stubs, longest risers first.
# Spans count channels, not microns, so that the choice does not move the tracks. A quiet net's riser has no
# neighbour in the next column.
proc choose_columns {wanted x_max} {
    set order {}
    dict for {net want} $wanted {
        lassign $want lo hi x
        lappend order [list $net [expr {$hi - $lo}] $lo $hi $x]
    }
    set used {}
    set columns [dict create]
    foreach entry [lsort -real -decreasing -index 1 $order] {
        lassign $entry net length lo hi x
        set best ""
        set limit [expr {int($x_max / $::column_pitch)}]
        for {set step 0} {$step <= 2 * $limit} {incr step} {
            set index [expr {round($x / $::column_pitch) + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$index < 1 || $index > $limit} continue
            set cx [expr {$index * $::column_pitch}]
            set free 1
            foreach other $used {
                lassign $other ox olo ohi oquiet
                set gap [expr {$oquiet || $net in $::quiet_nets ? 0.95 : 0.45}]
                if {abs($ox - $cx) < $gap && $lo <= $ohi && $hi >= $olo} { set free 0; break }
            }
            if {$free} { set best $cx; break }
        }
        if {$best eq ""} { error "no riser column for $net" }
        dict set columns $net $best
        lappend used [list $best $lo $hi [expr {$net in $::quiet_nets}]]
    }
    return $columns
}

# MIM units

# One unit centred at cx cy, as the kit's generator draws it
proc mim {cx cy {side 0}} {
    if {$side == 0} { set side $::unit_side }
    set half [expr {$side / 2.0}]
    rect metal5 [expr {$cx - $half - 0.6}] [expr {$cy - $half - 0.6}] [expr {$cx + $half + 0.6}] [expr {$cy + $half + 0.6}]
    rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect mimcc [expr {$cx - $half + 0.2}] [expr {$cy - $half + 0.2}] [expr {$cx + $half - 0.2}] [expr {$cy + $half - 0.2}]
}

# Stack from TopMetal1 down to Metal4 at x y (the caller draws the TopMetal1 pad)
proc drop_top_plate {x y} {
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via5 $x $y 0.31
    via via4 $x $y
}

# Devices
proc nmos {w l gate args} { return [list n $w $l $gate {*}$args] }
proc pmos {w l gate args} { return [list p $w $l $gate {*}$args] }

# Spell a row of units from a pattern of A and B
proc pattern {code a b} {
    set units {}
    foreach letter [split $code ""] { lappend units [expr {$letter eq "A" ? $a : $b}] }
    return $units
}

# OTA rows
#
# Every device keeps the schematic's finger width (w / ng): the kit's model sets a finger's threshold by its
# width, and near threshold 8 fingers of 13.5u carry a quarter more current than 18 of 6u of the same total.
# From the bottom: CMFB sinks in two rows; NMOS cascodes, their gate drivers and the CMFB NMOS switches; PMOS
# cascodes, the cascode gate keepers and the CMFB PMOS switches; PMOS current sources; tail in two rows; input
# pair in its own well. The nets are the integrator's (INP is SUMP, OUTP is X1P).

set ota_rows {}

# CMFB sinks, 18 fingers of 6u a side: each row mirrors itself and the two rows swap sides, so both centroids
# meet in the middle of the pair of rows
set a [nmos 6 2 CMC VSS FP VSS]
set b [nmos 6 2 CMC VSS FN VSS]
set dummy [nmos 6 2 VSS VSS VSS]
lappend ota_rows [list n VSS [list $dummy {*}[pattern ABABABABA $a $b] $dummy]]
lappend ota_rows [list n VSS [list $dummy {*}[pattern BABABABAB $a $b] $dummy]]

set a [nmos 4 1.5 GP FP X1P FP]
set b [nmos 4 1.5 GN FN X1N FN]
set dummy [nmos 4 1.5 VSS VSS VSS]
lappend ota_rows [list n VSS [list \
    [nmos 0.5 0.13 PH1 X1P TP1] [nmos 0.5 0.13 PH1 CMC BP1] [nmos 0.5 0.13 PH2 VCM TP1] [nmos 0.5 0.13 PH2 VBN BP1] \
    [nmos 1 0.13 RST CMC VBN] \
    $dummy [nmos 0.5 0.5 VBNC GP VDD] [nmos 5 1 FP VSS GP VSS GP VSS] {*}[pattern ABBAAB $a $b] \
    [nmos 5 1 FN VSS GN VSS GN VSS] [nmos 0.5 0.5 VBNC GN VDD] $dummy \
    [nmos 0.5 0.13 PH2 VBN BP2] [nmos 0.5 0.13 PH2 VCM TP2] [nmos 0.5 0.13 PH1 CMC BP2] [nmos 0.5 0.13 PH1 X1N TP2]]]

set a [pmos 6 0.5 VBPC PP X1P PP]
set b [pmos 6 0.5 VBPC PN X1N PN]
set dummy [pmos 6 0.5 VDD VDD VDD]
lappend ota_rows [list p VDD [list \
    [pmos 1 0.13 PH1B TP1 X1P] [pmos 1 0.13 PH1B BP1 CMC] [pmos 1 0.13 PH2B TP1 VCM] [pmos 1 0.13 PH2B BP1 VBN] \
    $dummy [pmos 8 1 VBP VDD GP VDD] {*}[pattern ABBAAB $a $b] [pmos 8 1 VBP VDD GN VDD] $dummy \
    [pmos 1 0.13 PH2B BP2 VBN] [pmos 1 0.13 PH2B TP2 VCM] [pmos 1 0.13 PH1B BP2 CMC] [pmos 1 0.13 PH1B TP2 X1N]]]

set a [pmos 8 1 VBP VDD PP VDD]
set b [pmos 8 1 VBP VDD PN VDD]
set dummy [pmos 8 1 VDD VDD VDD]
lappend ota_rows [list p VDD [list $dummy {*}[pattern ABBAABBAABBA $a $b] $dummy]]

# tail, 48 fingers of 8u in two rows
set a [pmos 8 1 VBP VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD]
set dummy [pmos 8 1 VDD VDD VDD]
lappend ota_rows [list p VDD [list $dummy $a $a $a $dummy]]
lappend ota_rows [list p VDD [list $dummy $a $a $a $dummy]]

# input pair, 15 fingers of 8u a side, one island each; the second half of the row mirrors the first with the
# sides swapped, which leaves the centroids half a finger apart (an odd count cannot do better in one row)
set a [pmos 8 0.5 SUMP TAIL FP]
set b [pmos 8 0.5 SUMN TAIL FN]
set dummy [pmos 8 0.5 TAIL TAIL TAIL]
set half ABBAABBAABBAABB
lappend ota_rows [list p TAIL [list $dummy {*}[pattern $half $a $b] {*}[pattern [string reverse $half] $b $a] $dummy]]

# CMFB capacitors CC1, CC2, CS1, CS2 as {top bottom}; they sit beside the rows with the loads
set cmfb_caps {{X1P CMC} {X1N CMC} {TP1 BP1} {TP2 BP2}}

# Switch and DAC rows
#
# NMOS and PMOS rows of the integrator's switches and the four DAC units, whose gates are drawn as transistors
# equal to the kit's nand2, nor2 and inverter.

proc dac_nmos {i} {
    set s "SEL$i"
    return [list \
        [nmos 4 0.5 PH1 INP BOTP$i] [nmos 1.5 0.13 gnp$i BOTP$i VREFN] \
        [nmos 0.74 0.13 $s gpp$i nand$i] [nmos 0.74 0.13 PH2 nand$i VSS] [nmos 0.74 0.13 gpp$i gnn$i VSS] \
        [nmos 0.74 0.13 $s gnp$i VSS] [nmos 0.74 0.13 PH2B gnp$i VSS] [nmos 0.74 0.13 gnp$i gpn$i VSS] \
        [nmos 1.5 0.13 gnn$i BOTN$i VREFN] [nmos 4 0.5 PH1 INN BOTN$i]]
}
proc dac_pmos {i} {
    set s "SEL$i"
    return [list \
        [pmos 4 0.2 PH1B BOTP$i INP] [pmos 2 0.13 gpp$i BOTP$i VREFP] \
        [pmos 1.12 0.13 $s gpp$i VDD] [pmos 1.12 0.13 PH2 gpp$i VDD] [pmos 1.12 0.13 gpp$i gnn$i VDD] \
        [pmos 1.12 0.13 $s nor$i VDD] [pmos 1.12 0.13 PH2B gnp$i nor$i] [pmos 1.12 0.13 gnp$i gpn$i VDD] \
        [pmos 2 0.13 gpn$i BOTN$i VREFP] [pmos 4 0.2 PH1B BOTN$i INN]]
}

set n_units [list [nmos 2 0.13 PH1E VCMI TOPP] [nmos 4 0.13 PH2E TOPP SUMP] [nmos 1 0.13 RST SUMP VCMI] \
    [nmos 2 0.5 RST X1P VCM]]
set p_units [list [pmos 2 0.3 RSTB X1P VCM]]
foreach i {0 1 2 3} {
    lappend n_units {*}[dac_nmos $i]
    lappend p_units {*}[dac_pmos $i]
}
lappend n_units [nmos 2 0.5 RST X1N VCM] [nmos 1 0.13 RST SUMN VCMI] [nmos 4 0.13 PH2E TOPN SUMN] \
    [nmos 2 0.13 PH1E VCMI TOPN]
lappend p_units [pmos 2 0.3 RSTB X1N VCM]
set top_rows [list [list n VSS $n_units] [list p VDD $p_units]]

# Capacitor array
#
# Four rows of eight units inside a dummy ring. Rows 1 and 4 hold the P side (Ci units under SUMP, Cs units under
# TOPP), rows 2 and 3 the N side, so that every group's centroid is the array's centre. Top plates join on two
# TopMetal2 straps a row, bottom plates on Metal4 lines under it; P rows leave on the left, N rows on the right,
# each line or strap dropping on its own Metal4 column, the lowest nearest the array.
set array_rows {
    {P {X1P X1P BOTP0 X1P X1P BOTP1 X1P X1P}}
    {N {X1N X1N BOTN0 X1N X1N BOTN1 X1N X1N}}
    {N {X1N X1N BOTN2 X1N X1N BOTN3 X1N X1N}}
    {P {X1P X1P BOTP2 X1P X1P BOTP3 X1P X1P}}
}
set array_columns 10
set array_x0 14.0

# Bottom-plate lines of a row from the bottom: first Cs unit, Ci, second Cs unit, so that the output's line never
# runs beside a strap's drop
proc plate_lines {nets} {
    set cs [lsearch -all -inline -glob $nets BOT*]
    return [list [lindex $cs 0] [lindex [lsearch -all -inline -glob $nets X1*] 0] [lindex $cs 1]]
}

# Rows 2 and 4 turn their straps over, so that like straps of two rows meet and each side's virtual ground sees
# the same neighbours
proc strap_side {row} { expr {$row % 2 ? 1 : -1} }

# Edge items {y net} from the lowest unit row's centre
set left_items [list [list -5.15 VSS]]
set right_items {}
set row 1
foreach entry $array_rows {
    lassign $entry side nets
    set cy [expr {$row * $cap_pitch}]
    if {$side eq "P"} { lassign {SUMP TOPP} ci cs } else { lassign {SUMN TOPN} ci cs }
    set items [list [list [expr {$cy - 2 * [strap_side $row]}] $ci] [list [expr {$cy + 2 * [strap_side $row]}] $cs]]
    set offset -1
    foreach net [plate_lines $nets] {
        lappend items [list [expr {$cy + $offset}] $net]
        incr offset
    }
    if {$side eq "P"} { lappend left_items {*}$items } else { lappend right_items {*}$items }
    incr row
}
set left_items [lsort -real -index 0 $left_items]
set right_items [lsort -real -index 0 $right_items]

proc unit_x {column} { expr {$::array_x0 + $::cap_pitch / 2.0 + $column * $::cap_pitch} }
set array_left [expr {[unit_x 0] - 3.8}]
set array_right [expr {[unit_x [expr {$array_columns - 1}]] + 3.8}]

set edge_x [dict create]
set top_pins {}
foreach {items side} [list $left_items left $right_items right] {
    set index 0
    foreach item $items {
        lassign $item y net
        set x [expr {$side eq "left" ? $array_left - 2.5 - $index * $edge_pitch : $array_right + 2.5 + $index * $edge_pitch}]
        dict set edge_x "$side $y" $x
        lappend top_pins [list $x $net]
        incr index
    }
}

# Ports
set ota_ports {SUMP SUMN X1P X1N VCM PH1 PH1B PH2 PH2B RST VBP VBPC VBN VBNC VDD VSS}
set top_ports {INP INN SEL0 SEL1 SEL2 SEL3 X1P X1N VREFP VREFN VCM VCMI PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
    RST RSTB VBP VBPC VBN VBNC VDD VSS}

# Riser columns
#
# A dry pass places every row and track with no riser columns, to learn which channels each net's tracks are in.
# The columns are chosen from that, and the second pass draws. Channels are counted through both cells: the
# OTA's run from 0 up, its top edge is half a channel above its last, and the integrator's follow.

proc route_all {columns} {
    global ota_rows top_rows top_pins ota_top
    load ota -silent
    set ota [route_rows $ota_rows 0 0 {} $columns 2.6]
    set ota_top [expr {[dict get $ota top] + 0.5}]
    load integrator1 -silent
    set top [route_rows $top_rows 0 [expr {$ota_top + 0.2}] $top_pins $columns 2.6]
    return [list $ota $top]
}

puts "integrator1: placing the rows"
set dry 1
lassign [route_all [dict create]] ota_plan top_plan
set dry 0
set ota_edge [expr {[llength $ota_rows] + 0.5}]
set rows_right 0
foreach row [concat $ota_rows $top_rows] { set rows_right [expr {max($rows_right, [dict get [plan_row $row 0] x1])}] }

set channels [dict create]
set stub_x [dict create]
foreach plan [list $ota_plan $top_plan] shift [list 0 [expr {[llength $ota_rows] + 1}]] {
    foreach track [dict get $plan tracks] {
        lassign $track net ty lo hi k
        dict lappend channels $net [expr {$k + $shift}]
        dict lappend stub_x $net [expr {($lo + $hi) / 2.0}]
    }
}
foreach net $ota_ports { dict lappend channels $net $ota_edge }

# the capacitors beside the rows meet their risers low down, so these reach further than their tracks
foreach net {X1P X1N VSS} { dict lappend channels $net 0 }
foreach net {TP1 BP1} { dict lappend channels $net 2 }
foreach net {TP2 BP2} { dict lappend channels $net 5 }

set wanted [dict create]
dict for {net list} $channels {
    if {[llength [lsort -unique $list]] < 2 && $net ni $top_ports} continue
    set xs [lsort -real [dict get $stub_x $net]]
    set x [expr {$net in {X1P X1N VSS} ? $rows_right : [lindex $xs [expr {[llength $xs] / 2}]]}]
    dict set wanted $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $x]
}

set columns [choose_columns $wanted [expr {$rows_right + 0.5}]]
puts "integrator1: [dict size $columns] riser columns chosen" 

# OTA cell
puts "integrator1: drawing the rows and their wiring"
lassign [route_all $columns] ota_plan top_plan
set extents [dict create]
foreach plan [list $ota_plan $top_plan] {
    foreach track [dict get $plan tracks] {
        lassign $track net ty
        if {![dict exists $columns $net]} continue
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] lo hi
            dict set extents $net [list [expr {min($lo, $ty - 0.15)}] [expr {max($hi, $ty + 0.15)}]]
        } else {
            dict set extents $net [list [expr {$ty - 0.15}] [expr {$ty + 0.15}]]
        }
    }
}
foreach net $ota_ports {
    lassign [dict get $extents $net] lo hi
    dict set extents $net [list $lo [expr {max($hi, $ota_top + 0.5)}]]
}

# Capacitors beside the rows, from the bottom: the CMFB units, then the loads. Each plate reaches its riser on a
# tab (TopMetal1 for the top plate, Metal5 for the bottom), at a height that the riser's channels cover.
proc reach {net y} {
    lassign [dict get $::extents $net] lo hi
    dict set ::extents $net [list [expr {min($lo, $y - 0.3)}] [expr {max($hi, $y + 0.3)}]]
}
proc allowed {net} {
    lassign [dict get $::wanted $net] first last
    set heights [dict get $::ota_plan channel_y]
    set lo [lindex $heights [expr {min($first, [llength $heights] - 1)}] 0]
    set hi [expr {$last >= [llength $heights] ? 1e6 : [lindex $heights $last 1]}]
    return [list [expr {$lo + 0.3}] [expr {$hi - 0.3}]]
}
set side_x [expr {$rows_right + 1.5}]
set cy 3.8
set cap_places {}
foreach cap $cmfb_caps {
    lassign $cap top bottom
    lassign [allowed $top] top_lo top_hi
    lassign [allowed $bottom] bottom_lo bottom_hi
    set cy [expr {max($cy, $top_lo - 1.5, $bottom_lo + 1.5)}]
    if {$cy + 1.5 > $top_hi || $cy - 1.5 > $bottom_hi} { error "no room for the $top $bottom capacitor" }
    reach $top [expr {$cy + 1.5}]
    reach $bottom [expr {$cy - 1.5}]
    lappend cap_places [list $top $bottom $cy]
    set cy [expr {$cy + $cap_pitch}]
}
set load_y(X1P) [expr {$cy - $cap_pitch + 3.8 + 0.6 + $load_side / 2.0 + 0.6}]
set load_y(X1N) [expr {$load_y(X1P) + $load_side + 3.0}]
foreach net {X1P X1N} {
    reach $net [expr {$load_y($net) - 10.0}]
    reach VSS [expr {$load_y($net) - 6.0}]
}

proc side_cap {cx cy top bottom} {
    mim $cx $cy
    set rx [dict get $::columns $top]
    set y [expr {$cy + 1.5}]
    rect metal6 [expr {$rx - 1.0}] [expr {$y - 1.0}] [expr {$cx - 2.8}] [expr {$y + 1.0}]
    drop_top_plate $rx $y
    set rx [dict get $::columns $bottom]
    set y [expr {$cy - 1.5}]
    rect metal5 [expr {$rx - 0.4}] [expr {$y - 0.4}] [expr {$cx - 3.8}] [expr {$y + 0.4}]
    via via4 $rx $y
}

load ota -silent
draw_tracks [dict get $ota_plan tracks] $columns
draw_risers $extents $columns -1 $ota_top
foreach place $cap_places {
    lassign $place top bottom cy
    side_cap [expr {$side_x + 3.8}] $cy $top $bottom
}
flush_vias

# Integrator cell
load integrator1 -silent
box values 0 0 0 0
getcell ota child 0 0 parent 0 0
draw_tracks [dict get $top_plan tracks] $columns
draw_risers $extents $columns [expr {$ota_top - 0.3}] 1e6

# draw the array's units
puts "integrator1: drawing the capacitors"
set pin_y [dict get $top_plan pin_y]
set base [expr {$pin_y + 6.0}]
proc unit_y {row} { expr {$::base + $row * $::cap_pitch} }
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        mim [unit_x $column] [unit_y $row]
    }
}

# join the dummy ring's plates on Metal5 and TopMetal1, short them at one corner and tie them to VSS
set ring {}
for {set column 0} {$column < $array_columns} {incr column} { lappend ring [list $column 0] }
for {set row 1} {$row < 6} {incr row} { lappend ring [list [expr {$array_columns - 1}] $row] }
for {set column [expr {$array_columns - 2}]} {$column >= 0} {incr column -1} { lappend ring [list $column 5] }
for {set row 4} {$row >= 1} {incr row -1} { lappend ring [list 0 $row] }
for {set i 0} {$i < [llength $ring]} {incr i} {
    lassign [lindex $ring $i] c1 r1
    lassign [lindex $ring [expr {($i + 1) % [llength $ring]}]] c2 r2
    set x1 [expr {min([unit_x $c1], [unit_x $c2]) - 1.0}]
    set x2 [expr {max([unit_x $c1], [unit_x $c2]) + 1.0}]
    set y1 [expr {min([unit_y $r1], [unit_y $r2]) - 1.0}]
    set y2 [expr {max([unit_y $r1], [unit_y $r2]) + 1.0}]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
}
set x [unit_x 0]
set y [unit_y 0]
rect metal5 [expr {$x - 0.5}] [expr {$y - 5.3}] [expr {$x + 0.5}] [expr {$y - 3.8}]
rect metal6 [expr {$x - 1.0}] [expr {$y - 5.4}] [expr {$x + 1.0}] [expr {$y - 2.9}]
via_rect via5 [expr {$x - 0.31}] [expr {$y - 4.9}] [expr {$x + 0.31}] [expr {$y - 4.28}]

# Drop an edge item to the pins on its Metal4 column
proc edge_drop {side y_item} {
    set x [dict get $::edge_x "$side $y_item"]
    rect metal4 [expr {$x - 0.15}] [expr {$::pin_y - 0.15}] [expr {$x + 0.15}] [expr {$::base + $y_item + 0.15}]
    return $x
}

set row 1
foreach entry $array_rows {
    lassign $entry side nets
    set cy [expr {$row * $cap_pitch}]
    set edge [expr {$side eq "P" ? "left" : "right"}]

    # join the bottom plates
    set offset -1
    foreach net [plate_lines $nets] {
        set y_item [expr {$cy + $offset}]
        set y [expr {$base + $y_item}]
        set ex [edge_drop $edge $y_item]
        set far $ex
        for {set column 0} {$column < 8} {incr column} {
            if {[lindex $nets $column] ne $net} continue
            set ux [expr {[unit_x [expr {$column + 1}]] - 3.5}]
            via via4 $ux $y
            set far [expr {$side eq "P" ? max($far, $ux) : min($far, $ux)}]
        }
        rect metal4 [expr {min($far, $ex) - 0.15}] [expr {$y - 0.15}] [expr {max($far, $ex) + 0.15}] [expr {$y + 0.15}]
        incr offset
    }

    # join the top plates on their straps
    foreach {y_item kind} [list [expr {$cy - 2 * [strap_side $row]}] ci [expr {$cy + 2 * [strap_side $row]}] cs] {
        set ex [edge_drop $edge $y_item]
        set y [expr {$base + $y_item}]
        for {set column 0} {$column < 8} {incr column} {
            set is_cs [string match BOT* [lindex $nets $column]]
            if {($kind eq "cs") != $is_cs} continue
            via via6 [unit_x [expr {$column + 1}]] $y 0.95
        }
        set far [expr {$side eq "P" ? [unit_x 8] + 1.0 : [unit_x 1] - 1.0}]
        rect metal7 [expr {min($far, $ex - 1.0)}] [expr {$y - 1.0}] [expr {max($far, $ex + 1.0)}] [expr {$y + 1.0}]
        rect metal6 [expr {$ex - 1.0}] [expr {$y - 1.0}] [expr {$ex + 1.0}] [expr {$y + 1.0}]
        via via6 $ex $y 0.95
        drop_top_plate $ex $y
    }
    incr row
}

# tie the ring to VSS
set ex [edge_drop left -5.15]
via via4 [unit_x 0] [expr {$base - 5.15}]
rect metal4 [expr {$ex - 0.15}] [expr {$base - 5.3}] [expr {[unit_x 0] + 0.15}] [expr {$base - 5.0}]

# draw the loads
set half [expr {$load_side / 2.0}]
set load_x [expr {$side_x + 0.6 + $half}]
foreach net {X1P X1N} {
    set cy $load_y($net)
    mim $load_x $cy $load_side
    set left [expr {$load_x - $half}]
    set y [expr {$cy - 10.0}]
    set rx [dict get $columns $net]
    rect metal6 [expr {$rx - 1.0}] [expr {$y - 1.0}] [expr {$left + 0.2}] [expr {$y + 1.0}]
    drop_top_plate $rx $y
    set rx [dict get $columns VSS]
    set y [expr {$y + 4.0}]
    rect metal5 [expr {$rx - 0.4}] [expr {$y - 0.4}] [expr {$left - 0.6}] [expr {$y + 0.4}]
    via via4 $rx $y
}

flush_vias

# label each port at the upper end of its riser; the unused ports get a piece of Metal4 of their own
set spare [expr {$array_right + 2.5 + [llength $right_items] * $edge_pitch}]
foreach net $top_ports {
    if {[dict exists $columns $net]} {
        set x [dict get $columns $net]
        set y [expr {[lindex [dict get $extents $net] 1] - 0.03}]
    } else {
        set x $spare
        set y [expr {$pin_y - 1.0}]
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
        set spare [expr {$spare + $edge_pitch}]
    }
    port_label $net $x $y metal4
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "integrator1: [f [expr {$x2 - $x1}]] x [f [expr {$y2 - $y1}]] um, writing $env(GDS_OUT)"
gds write $env(GDS_OUT)
quit -noprompt
