# ----------------------------------------------------------------------------
# comparator_pair.tcl    Magic generator of the comparator pair layout
# ----------------------------------------------------------------------------

set root      [file normalize [file join [file dirname [info script]] ..]]
set netlist   [file join $root netlist comparator_pair.spice]
set outdir    [file join $root build layout]
set topcell   comparator_pair

file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc read_subckt {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set cut [string first "\$" $line]
        if {$cut >= 0} {set line [string trim [string range $line 0 [expr {$cut - 1}]]]}
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set ports {}
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {[string index $head 0] ne "x"} continue

        set name [lindex $words 0]
        set nodes {}
        set model ""
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string match "*=*" $word]} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match "sky130_*" $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        dict set devices $name [dict create model $model nodes $nodes params $params]
    }
    return [list $ports $devices]
}

lassign [read_subckt $netlist $topcell] ports devices

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {error "device $name is not in the netlist"}
    return [dict get $devices $name]
}

proc size {name key {default 1}} {
    set params [dict get [device $name] params]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    return $default
}

proc terminal {name index} {
    return [lindex [dict get [device $name] nodes] $index]
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [ongrid $value]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Rectangles of a written cell, per layer, in microns
proc read_mag {cellname} {
    set handle [open $cellname.mag]
    set text [read $handle]
    close $handle

    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<<\s*(\S+)\s*>>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc shapes_of {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {lappend found {*}[dict get $shapes $layer]}
    }
    return [lsort -real -index 0 $found]
}

proc bounds {shapes} {
    set first 1
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$first} {
                lassign $rect lx ly ux uy
                set first 0
            }
            set lx [expr {min($lx, $x1)}]
            set ly [expr {min($ly, $y1)}]
            set ux [expr {max($ux, $x2)}]
            set uy [expr {max($uy, $y2)}]
        }
    }
    return [list $lx $ly $ux $uy]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

set cell_cache [dict create]
set placed {}

# Resistor and MIM sizes are drawn as given, without the dialog limits that
# would clip a 40 um MIM or a 0.5 um high-resistance poly to the kit's presets.
proc make_cell {generator params} {
    global cell_cache
    set key [list $generator $params]
    if {[dict exists $cell_cache $key]} {return [dict get $cell_cache $key]}
    set name [magic::gencell_makecell sky130::$generator {*}$params]
    writeall force $name
    set entry [list $name [read_mag $name]]
    dict set cell_cache $key $entry
    return $entry
}

proc pin {net x y side kind {role column}} {
    return [dict create net $net x $x y $y side $side kind $kind role $role]
}

# An item is a placeable block: size, cells with their origins, pins and
# extra paint, all relative to its lower left corner.
proc item_from_cell {entry pins {extra {}}} {
    lassign $entry name shapes
    lassign [bounds $shapes] lx ly ux uy
    set moved {}
    foreach p $pins {
        dict set p x [expr {[dict get $p x] - $lx}]
        dict set p y [expr {[dict get $p y] - $ly}]
        lappend moved $p
    }
    set paint {}
    foreach shape $extra {
        lassign $shape layer x1 y1 x2 y2
        lappend paint [list $layer [expr {$x1 - $lx}] [expr {$y1 - $ly}] [expr {$x2 - $lx}] [expr {$y2 - $ly}]]
    }
    return [dict create width [expr {$ux - $lx}] height [expr {$uy - $ly}] \
        cells [list [list $name [expr {-$lx}] [expr {-$ly}]]] pins $moved paint $paint]
}

proc mos_cell {model wf l nf guard flip} {
    set params [list w [format %.2f $wf] l $l nf $nf guard $guard \
        topc [expr {!$flip}] botc $flip full_metal 1]
    return [make_cell $model $params]
}

# Pins of a transistor cell: one per source or drain column, one per gate
# contact, and the left side of its guard ring.
proc mos_pins {shapes columns gate bulk flip} {
    set sd_side   [expr {$flip ? "up" : "down"}]
    set gate_side [expr {$flip ? "down" : "up"}]
    set pins {}

    set contacts [shapes_of $shapes {ndiffc pdiffc mvndiffc mvpdiffc}]
    if {[llength $contacts] != [llength $columns]} {
        error "expected [llength $columns] diffusion columns, found [llength $contacts]"
    }
    foreach rect $contacts net $columns {
        lassign $rect x1 y1 x2 y2
        if {$flip} {
            set y [expr {max($y2 - 0.13, $y1 + 0.12)}]
        } else {
            set y [expr {min($y1 + 0.13, $y2 - 0.12)}]
        }
        lappend pins [pin $net [expr {($x1 + $x2) / 2.0}] $y $sd_side m1]
    }

    foreach rect [shapes_of $shapes polycont] {
        lassign $rect x1 y1 x2 y2
        lappend pins [pin $gate [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $gate_side m1 gate]
    }

    if {$bulk ne ""} {
        set ring [shapes_of $shapes {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]
        set side {}
        foreach rect $ring {
            lassign $rect x1 y1 x2 y2
            if {$y2 - $y1 > $x2 - $x1} {lappend side $rect}
        }
        lassign [lindex [lsort -real -index 0 $side] 0] x1 y1 x2 y2
        lappend pins [pin $bulk [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $sd_side li]
    }
    return $pins
}

# Source and drain nets across the columns, source first
proc alternate {source drain nf} {
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    return $columns
}

proc mos_item {name {flip 0} {keep_ring 0}} {
    lappend ::placed $name
    set model [dict get [device $name] model]
    lassign [dict get [device $name] nodes] drain gate source bulk
    set nf [expr {int([size $name nf])}]
    set wf [expr {[size $name w] / $nf}]
    set entry [mos_cell $model $wf [size $name l] $nf 1 $flip]
    set columns [alternate $source $drain $nf]
    set pins [mos_pins [lindex $entry 1] $columns $gate $bulk $flip]
    set extra {}

    # A flipped device whose first column shares the body net joins its ring
    # on local interconnect, because the two stacked pins would sit too close.
    # With keep_ring the ring pin stays and the column pin goes instead, which
    # leaves room beside the drain of a 0.15 um device for a metal 2 riser.
    if {$flip && [lindex $columns 0] eq $bulk} {
        set shapes [lindex $entry 1]
        lassign [lindex [shapes_of $shapes {ndiffc pdiffc mvndiffc mvpdiffc}] 0] cx1 cy1 cx2 cy2
        set ring {}
        foreach rect [shapes_of $shapes {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}] {
            lassign $rect x1 y1 x2 y2
            if {$y2 - $y1 > $x2 - $x1} {lappend ring $rect}
        }
        lassign [lindex [lsort -real -index 0 $ring] 0] rx1 ry1 rx2 ry2
        set y [expr {($cy1 + $cy2) / 2.0}]
        lappend extra [list li $rx1 [expr {$y - 0.2}] $cx2 [expr {$y + 0.2}]]
        if {$keep_ring} {
            set pins [lrange $pins 1 end]
        } else {
            set pins [lrange $pins 0 end-1]
        }
    }

    # The summing diodes join gate and drain inside the cell, so that the
    # summing node meets one channel only.
    if {$name in {XMDIF XMDIR}} {
        set shapes [lindex $entry 1]
        lassign [lindex [shapes_of $shapes {ndiffc pdiffc mvndiffc mvpdiffc}] 1] dx1 dy1 dx2 dy2
        lassign [lindex [shapes_of $shapes polycont] 0] gx1 gy1 gx2 gy2
        set gy [expr {($gy1 + $gy2) / 2.0}]
        set dx [expr {($dx1 + $dx2) / 2.0}]
        lappend extra [list m1 [expr {($gx1 + $gx2) / 2.0 - 0.13}] [expr {$gy - 0.13}] [expr {$dx + 0.13}] [expr {$gy + 0.13}]]
        lappend extra [list m1 [expr {$dx - 0.13}] [expr {min($gy, $dy1 + 0.2)}] [expr {$dx + 0.13}] [expr {max($gy, $dy2 - 0.2)}]]
        set pins [lmap p $pins {expr {[dict get $p role] eq "gate" ? [continue] : $p}}]
    }
    return [item_from_cell $entry $pins $extra]
}

# ----------------------------------------------------------------------------
# Rings, deep n-well and passives
# ----------------------------------------------------------------------------

# Tap ring on the centre line of a rectangle, contacted up to metal 1
proc ring_paint {x1 y1 x2 y2 kind} {
    if {$kind eq "n"} {
        set diff mvnsd
        set contact mvnsc
    } else {
        set diff mvpsd
        set contact mvpsc
    }
    set paint {}
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
        [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach layer_width [list [list $diff 0.37] [list li 0.17] [list $contact 0.17] \
            [list mcon 0.17] [list m1 0.23]] {
        lassign $layer_width layer width
        set half [expr {$width / 2.0}]
        set trim [expr {$layer in [list $contact mcon] ? 0.3 : 0.0}]
        foreach side $sides {
            lassign $side a b c d
            if {$b == $d} {
                lappend paint [list $layer [expr {$a - $half + $trim}] [expr {$b - $half}] \
                    [expr {$c + $half - $trim}] [expr {$d + $half}]]
            } else {
                lappend paint [list $layer [expr {$a - $half}] [expr {$b - $half + $trim}] \
                    [expr {$c + $half}] [expr {$d + $half - $trim}]]
            }
        }
    }
    if {$kind eq "n"} {
        foreach side $sides {
            lassign $side a b c d
            lappend paint [list nwell [expr {$a - 1.0}] [expr {$b - 1.0}] \
                [expr {$c + 1.0}] [expr {$d + 1.0}]]
        }
    }
    return $paint
}

# Transistor whose body is not VSS, in an isolated well over deep n-well
proc isolated_item {name {well VDC}} {
    set inner [mos_item $name]
    set margin 2.3
    set width  [expr {[dict get $inner width] + 2 * $margin}]
    set height [expr {[dict get $inner height] + 2 * $margin}]
    set outer 0.7

    set cells {}
    foreach cell [dict get $inner cells] {
        lassign $cell cellname dx dy
        lappend cells [list $cellname [expr {$dx + $margin + $outer}] [expr {$dy + $margin + $outer}]]
    }
    set pins {}
    foreach p [dict get $inner pins] {
        dict set p x [expr {[dict get $p x] + $margin + $outer}]
        dict set p y [expr {[dict get $p y] + $margin + $outer}]
        lappend pins $p
    }
    lappend pins [pin $well [expr {$outer - 0.03}] [expr {$outer + $height / 2.0}] down li]
    set well_box [list $outer $outer [expr {$outer + $width}] [expr {$outer + $height}]]
    return [dict create width [expr {$width + 2 * $outer}] height [expr {$height + 2 * $outer}] \
        cells $cells pins $pins paint {} deep $well_box]
}

proc resistor_item {name segments} {
    lappend ::placed $name
    lassign [dict get [device $name] nodes] first second
    # The generator pulls each end in by its mask clearance of 2.16 um, so
    # the segments are lengthened until the extracted length meets the netlist.
    set total [expr {[size $name l] + 4.16 + 0.02 * ($segments - 1)}]
    set params [list w [size $name w] l [format %.3f [expr {$total / $segments}]] nx $segments \
        snake 1 guard 0 full_metal 1]
    set entry [make_cell sky130_fd_pr__res_high_po_0p35 $params]
    set ends [shapes_of [lindex $entry 1] xpolycontact]
    set pins {}
    foreach rect $ends net [list $first $second] {
        lassign $rect x1 y1 x2 y2
        lappend pins [pin $net [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.25}] down li]
    }
    return [item_from_cell $entry $pins]
}

# Plate pins on metal 4 at the upper edge, or at the lower edge with side down
proc capacitor_item {name {side up}} {
    lappend ::placed $name
    lassign [dict get [device $name] nodes] top bottom
    set params [list w [size $name w] l [size $name l]]
    set entry [make_cell sky130_fd_pr__cap_mim_m3_1 $params]
    set shapes [lindex $entry 1]
    set pins {}
    foreach net [list $top $bottom] layer {mimcapcontact via3} index {0 end} {
        lassign [lindex [shapes_of $shapes $layer] $index] x1 y1 x2 y2
        set y [expr {$side eq "up" ? $y2 - 0.3 : $y1 + 0.3}]
        lappend pins [pin $net [expr {($x1 + $x2) / 2.0}] $y $side m4]
    }
    set item [item_from_cell $entry $pins]
    lassign [bounds $shapes] lx
    lassign [lindex [shapes_of $shapes mimcapcontact] 0] x1 y1 x2 y2
    dict set item plate [list $top [expr {$x1 - $lx}] [expr {$x2 - $lx}]]
    return $item
}

# ----------------------------------------------------------------------------
# Common-centroid arrays
# ----------------------------------------------------------------------------

# Half of one array device: a piece with its columns, mirrored on the right
proc array_piece {name fingers wf right} {
    set model [dict get [device $name] model]
    lassign [dict get [device $name] nodes] drain gate source bulk
    set entry [mos_cell $model $wf [size $name l] $fingers 0 0]
    if {$fingers % 2} {
        set columns [alternate $source $drain $fingers]
        if {$right} {set columns [lreverse $columns]}
    } else {
        set columns [alternate $drain $source $fingers]
    }
    return [item_from_cell $entry [mos_pins [lindex $entry 1] $columns $gate "" 0]]
}

proc whole_piece {name} {
    set model [dict get [device $name] model]
    lassign [dict get [device $name] nodes] drain gate source bulk
    set nf [expr {int([size $name nf])}]
    set entry [mos_cell $model [expr {[size $name w] / $nf}] [size $name l] $nf 0 0]
    return [item_from_cell $entry [mos_pins [lindex $entry 1] [alternate $source $drain $nf] $gate "" 0]]
}

proc dummy_piece {model wf l} {
    set entry [mos_cell $model $wf $l 1 0 0]
    return [item_from_cell $entry [mos_pins [lindex $entry 1] {VSS VSS} VSS "" 0]]
}

# Halves of each device mirrored about the array centre, dummies at both ends,
# then a VSS tap ring and a VDC guard ring. A device too narrow to halve is
# drawn whole in the middle.
proc array_item {devices dummy gap} {
    set order {}
    set middle {}
    foreach name $devices {
        lappend ::placed $name
        if {[size $name w] < 0.84} {
            lappend middle $name
        } else {
            lappend order $name
        }
    }

    set fingers_of [dict create]
    foreach name $order {
        dict set fingers_of $name [expr {max(1, int(ceil([size $name w] / 22.0)))}]
    }

    # Fingers are drawn on a 10 nm grid. Where a half cannot be exact, the
    # right half takes the remainder, so the total stays within the netlist's.
    set left {}
    set right {}
    foreach name $order {
        set fingers [dict get $fingers_of $name]
        set total [expr {round([size $name w] * 100)}]
        set left_w [expr {$total / (2 * $fingers)}]
        set right_w [expr {round(double($total - $fingers * $left_w) / $fingers)}]
        lappend left  [array_piece $name $fingers [expr {$left_w / 100.0}] 0]
        lappend right [array_piece $name $fingers [expr {$right_w / 100.0}] 1]
    }
    set centre {}
    foreach name $middle {lappend centre [whole_piece $name]}
    lassign $dummy model wf l
    set pieces [concat [list [dummy_piece $model $wf $l]] [lreverse $left] $centre $right \
        [list [dummy_piece $model $wf $l]]]

    set height 0
    set width [expr {-$gap}]
    foreach piece $pieces {
        set height [expr {max($height, [dict get $piece height])}]
        set width [expr {$width + [dict get $piece width] + $gap}]
    }

    set tap 1.2
    set guard 4.0
    set border [expr {$guard + 1.2}]
    set cells {}
    set pins {}
    set x $border
    foreach piece $pieces {
        set dy [expr {$border + ($height - [dict get $piece height]) / 2.0}]
        foreach cell [dict get $piece cells] {
            lassign $cell cellname cx cy
            lappend cells [list $cellname [expr {$cx + $x}] [expr {$cy + $dy}]]
        }
        foreach p [dict get $piece pins] {
            dict set p x [expr {[dict get $p x] + $x}]
            dict set p y [expr {[dict get $p y] + $dy}]
            lappend pins $p
        }
        set x [expr {$x + [dict get $piece width] + $gap}]
    }

    set x1 [expr {$border - $tap}]
    set y1 [expr {$border - $tap}]
    set x2 [expr {$border + $width + $tap}]
    set y2 [expr {$border + $height + $tap}]
    set paint [ring_paint $x1 $y1 $x2 $y2 p]
    lappend pins [pin VSS $x1 [expr {($y1 + $y2) / 2.0}] down m1]
    set x1 [expr {$border - $guard}]
    set y1 [expr {$border - $guard}]
    set x2 [expr {$border + $width + $guard}]
    set y2 [expr {$border + $height + $guard}]
    lappend paint {*}[ring_paint $x1 $y1 $x2 $y2 n]
    lappend pins [pin VDC $x1 [expr {($y1 + $y2) / 2.0}] down m1]

    return [dict create width [expr {$width + 2 * $border}] height [expr {$height + 2 * $border}] \
        cells $cells pins $pins paint $paint]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

magic::suspendall
load $topcell -force
box 0 0 0 0

set rows {}

# Rows from the bottom: the reference capacitors, the rise switches, array
# and stage, the bias with the cascode string, clamp replica and XCL, then
# the fall switches, array and stage with the output group on top. The fall
# array node then crosses one row on its way to the fall stage.
set rise_units  [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] XMRU*]]
set rise_codes  [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] XMRS*]]
set fall_units  [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] XMFU*]]
set fall_codes  [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] XMFS*]]

# NMOS with a body other than VSS in an isolated well
proc device_item {name flip {keep_ring 0}} {
    set model [dict get [device $name] model]
    set bulk [terminal $name 3]
    if {[string match *nfet* $model] && $bulk ne "VSS"} {return [isolated_item $name]}
    return [mos_item $name $flip $keep_ring]
}

# A name followed by a star is drawn flipped, drains and sources up. A caret
# flips it too, and its source leaves through the tap ring.
proc group_row {names gap margin} {
    set items {}
    foreach name $names {
        set keep_ring [string match {*^} $name]
        set flip [expr {$keep_ring || [string match {*\*} $name]}]
        lappend items [device_item [string trimright $name {*^}] $flip $keep_ring]
    }
    return [dict create items $items gap $gap margin $margin]
}

# reference capacitors, and resistors for the replica row
set items {}
set resistors {}
foreach name [dict keys $devices] {
    set model [dict get [device $name] model]
    if {$name eq "XCL"} continue
    if {[string match *cap_mim* $model]} {
        lappend items [capacitor_item $name]
    } elseif {[string match *res_* $model]} {
        lappend resistors [resistor_item $name [expr {2 * int(ceil([size $name l] / 50.0))}]]
    }
}
lappend rows [dict create items $items gap 4.0 margin 2.5]

# rise code switches, drains up to the array channel
set items {}
foreach name $rise_codes {lappend items [mos_item $name 1]}
lappend rows [dict create items $items gap 2.5 margin 2.0]

# rise array: reference diodes, then units
set order [concat XMRL XMR0 $rise_units]
lappend rows [dict create items [list [array_item $order \
    [list sky130_fd_pr__nfet_g5v0d10v5 1.0 [size XMR0 l]] 1.0]] gap 2.0 margin 2.0]

# rise references, stage and output
lappend rows [group_row {XMRLP XMR0P XMSL XMS0 XMGUX XMRLX XMR0X XMHP1 XMHP2 XMHN1 XMHN2} 3.0 2.0]
lappend rows [group_row {XMIN2R XMIP2R XMDIR* XMKAR* XMCASR* XMSRCR XMCLPR XMLIMR} 3.0 3.0]
lappend rows [group_row {XMYXR* XMMIR* XMIN1R XMIP1R XMLDR*} 3.0 2.0]

# thin-oxide bias, lead inverter and code inverters
set names {XMPBP XMNB XMNBP XMLIP XMLIN}
foreach index {1 2 3 4 5 6 7} {lappend names XMRIP$index XMRIN$index}
lappend rows [group_row $names 3.0 2.0]

# bias and enable
lappend rows [group_row {XMPB XMPBX XMPCB XMPCX XMPNB XMRFP XMEP XMEN XMNCS XMNBX XMFRX} 3.0 2.0]

# cascode string and the whole clamp replica, with its gate capacitor
# XCL faces down, where the channel already carries VCL and VSS. Facing up
# it would add a VSS track under the fall rows and lengthen VCPF.
set row [group_row {XMPLB XMNLD XMNLX XMPLR} 3.0 3.0]
dict set row items [concat $resistors [dict get $row items] [list [capacitor_item XCL down]]]
lappend rows $row

# fall code switches and the reference cascode, drains up to the array channel
set items {}
foreach name [concat $fall_codes XMFRS] {lappend items [mos_item $name 1]}
lappend rows [dict create items $items gap 1.5 margin 2.0]

# fall array: reference at the centre, then units widest first
set order [concat XMFR [lsort -real -decreasing -command {apply {{a b} {
    expr {[size $a w] < [size $b w] ? -1 : ([size $a w] > [size $b w])}
}}} $fall_units]]
lappend rows [dict create items [list [array_item $order \
    [list sky130_fd_pr__nfet_g5v0d10v5 3.0 [size XMFR l]] 1.0]] gap 2.0 margin 2.0]

# fall stage, then the whole output group in the top row, where its three
# nets close on straps in the row margins
lappend rows [group_row {XMDIF* XMKAF* XMCASF* XMSRCF XMCLPF XMLIMF} 3.0 3.0]
set row [group_row {XMYXF* XMMIF* XMLDF* XMIN1F XMIP1F XMIN2F^ XMIP2F^} 0.8 2.0]
dict set row align top
lappend rows $row

# every device drawn exactly once
foreach name [dict keys $devices] {
    set count [llength [lsearch -all -exact $placed $name]]
    if {$count != 1} {error "device $name is drawn $count times"}
}

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------

set row_count [llength $rows]
set right_edge 0
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set x 0.0
    set height 0.0
    set positioned {}
    set last_deep 0
    foreach item [dict get $row items] {
        # deep n-well keeps its own clearance from every other well
        if {$x > 0 && ($last_deep || [dict exists $item deep])} {
            set x [expr {$x + 8.0 - [dict get $row gap]}]
        }
        dict set item x $x
        lappend positioned $item
        set x [expr {$x + [dict get $item width] + [dict get $row gap]}]
        set last_deep [dict exists $item deep]
        set height [expr {max($height, [dict get $item height])}]
    }
    dict set row items $positioned
    dict set row height $height
    lset rows $r $row
    set right_edge [expr {max($right_edge, $x)}]
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

# Channel r lies below row r; a row's down pins go to its own channel, its up
# pins to the next one.
# The gain-stage outputs and the fall output buffer bypass the channels.
# Each of these nets has its pins on one side of one row, and a strap in
# that row's margin joins them, because every femtofarad on YF adds about
# 80 ps to the fall delay.
set strap_nets {YF YR ZF FALL}
set strap_pins [dict create]
set channel_pins [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set index 0
    foreach item [dict get [lindex $rows $r] items] {
        foreach p [dict get $item pins] {
            set channel [expr {[dict get $p side] eq "down" ? $r : $r + 1}]
            dict set p x [ongrid [expr {[dict get $p x] + [dict get $item x]}]]
            dict set p row $r
            dict set p item $index
            if {[dict get $p net] in $strap_nets} {
                dict lappend strap_pins [dict get $p net] $p
            } else {
                dict lappend channel_pins $channel $p
            }
        }
        incr index
    }
}

set net_channels [dict create]
dict for {channel pins} $channel_pins {
    foreach p $pins {
        set net [dict get $p net]
        if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $channel
        }
    }
}

set global_nets {}
foreach net [dict keys $net_channels] {
    if {[llength [dict get $net_channels $net]] > 1} {lappend global_nets $net}
}
foreach net $ports {
    if {![dict exists $net_channels $net] && ![dict exists $strap_pins $net]} {
        error "port $net reaches no device"
    }
}

proc track_width {net} {
    switch -- $net {
        AC      {return 3.0}
        VDC     -
        VSS     -
        VDD18   {return 1.0}
        default {return 0.5}
    }
}

proc trunk_width {net} {
    switch -- $net {
        AC      {return 3.0}
        VDC     -
        VSS     -
        VDD18   {return 2.0}
        default {return 0.6}
    }
}

set trunk_x [dict create]
set spare_x [expr {$right_edge + 2.0}]

# Every net that spans channels takes a free metal 4 column near the middle
# of its pins, which keeps its tracks short. Levels count channel c as 2c
# and row r as 2r+1.
set blocked {}
for {set c 0} {$c <= $row_count} {incr c} {
    if {![dict exists $channel_pins $c]} continue
    foreach p [dict get $channel_pins $c] {
        set level [expr {2 * [dict get $p row] + 1}]
        if {[dict get $p side] eq "up"} {
            set levels [list $level [expr {$level + 1}]]
        } elseif {[dict get $p kind] eq "m4"} {
            set levels [list [expr {$level - 1}] $level]
        } else {
            continue
        }
        set x [dict get $p x]
        lappend blocked [list [dict get $p net] [expr {$x - 0.17}] [expr {$x + 0.17}] {*}$levels]
    }
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach item [dict get [lindex $rows $r] items] {
        foreach p [dict get $item pins] {
            if {[dict get $p kind] ne "m4"} continue
            set x1 [dict get $item x]
            set owner ""
            set window {}
            if {[dict exists $item plate]} {
                lassign [dict get $item plate] owner plate_x1 plate_x2
                set window [list [expr {$x1 + $plate_x1}] [expr {$x1 + $plate_x2}]]
            }
            lappend blocked [list $owner $x1 [expr {$x1 + [dict get $item width]}] \
                [expr {2 * $r + 1}] [expr {2 * $r + 1}] {*}$window]
            break
        }
    }
}

# A trunk may cross the top plate of its own net's capacitor and joins it
# there. It keeps clear of the bottom-plate strip at the plate's side.
proc column_free {net x1 x2 l1 l2} {
    global blocked
    foreach block $blocked {
        lassign $block owner bx1 bx2 bl1 bl2 wx1 wx2
        if {$bl2 < $l1 || $bl1 > $l2} continue
        if {$wx1 ne "" && $owner eq $net && $x1 >= $wx1 && $x2 <= $wx2} continue
        if {$bx2 + 0.5 <= $x1 || $bx1 - 0.5 >= $x2} continue
        return 0
    }
    return 1
}

# Wide trunks go first, then the fall comparator's bias and array nets, so
# that these take the columns nearest their pins.
proc trunk_rank {net} {
    set rank [lsearch {XAF VCL VCPF VBP} $net]
    return [expr {$rank < 0 ? 100 : $rank}]
}

foreach net [lsort -command {apply {{a b} {
    if {[trunk_width $a] != [trunk_width $b]} {
        return [expr {[trunk_width $a] > [trunk_width $b] ? -1 : 1}]
    }
    expr {[trunk_rank $a] - [trunk_rank $b]}
}}} $global_nets] {
    set levels {}
    set xs {}
    dict for {channel pins} $channel_pins {
        foreach p $pins {
            if {[dict get $p net] ne $net} continue
            lappend levels [expr {2 * $channel}]
            lappend xs [dict get $p x]
        }
    }
    set l1 [tcl::mathfunc::min {*}$levels]
    set l2 [tcl::mathfunc::max {*}$levels]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set hw [expr {[trunk_width $net] / 2.0}]
    set found ""
    for {set step 0} {$step < 4000 && $found eq ""} {incr step} {
        foreach sign {1 -1} {
            set x [ongrid [expr {$centre + $sign * $step * 0.1}]]
            if {$x - $hw < 0 || $x + $hw > $right_edge} continue
            if {[column_free $net [expr {$x - $hw}] [expr {$x + $hw}] $l1 $l2]} {
                set found $x
                break
            }
        }
    }
    if {$found eq ""} {
        set found [expr {$spare_x + $hw}]
        set spare_x [expr {$spare_x + 2 * $hw + 1.0}]
    }
    dict set trunk_x $net $found
    lappend blocked [list $net [expr {$found - $hw}] [expr {$found + $hw}] $l1 $l2]
}

# left-edge assignment of metal 3 tracks in each channel
set track_gap 0.6
set channels {}
for {set c 0} {$c <= $row_count} {incr c} {
    set spans [dict create]
    if {[dict exists $channel_pins $c]} {
        foreach p [dict get $channel_pins $c] {
            set net [dict get $p net]
            set x [dict get $p x]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span lo hi
        set hw [expr {[track_width $net] / 2.0}]
        set lo [expr {$lo - 0.3 - $hw}]
        set hi [expr {$hi + 0.3 + $hw}]
        if {$net in $global_nets} {
            set half [expr {[trunk_width $net] / 2.0}]
            set lo [expr {min($lo, [dict get $trunk_x $net] - $half)}]
            set hi [expr {max($hi, [dict get $trunk_x $net] + $half)}]
        }
        lappend intervals [list $net $lo $hi]
    }
    set tracks {}
    set assigned [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net lo hi
        set width [track_width $net]
        set chosen -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            lassign [lindex $tracks $t] track_w end
            if {$track_w == $width && $end + 1.0 < $lo} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            lappend tracks [list $width $hi]
            set chosen [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $chosen [list $width $hi]
        }
        dict set assigned $net [list $chosen $lo $hi]
    }
    set height 0.0
    foreach track $tracks {set height [expr {$height + [lindex $track 0] + $track_gap}]}
    lappend channels [dict create tracks $tracks assigned $assigned height $height]
}

# ----------------------------------------------------------------------------
# Vertical placement
# ----------------------------------------------------------------------------

set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel [lindex $channels $c]
    set below [expr {$c > 0 ? [dict get [lindex $rows [expr {$c - 1}]] margin] : 1.0}]
    set above [expr {$c < $row_count ? [dict get [lindex $rows $c] margin] : 1.0}]
    set top [expr {$y + $below + [dict get $channel height] + $above}]

    # track centres from the top of the channel down
    set track_y {}
    set cursor [expr {$top - $above + $track_gap / 2.0}]
    foreach track [dict get $channel tracks] {
        set width [lindex $track 0]
        set cursor [expr {$cursor - $track_gap - $width / 2.0}]
        lappend track_y [ongrid $cursor]
        set cursor [expr {$cursor - $width / 2.0}]
    }
    dict set channel track_y $track_y
    lset channels $c $channel
    set y $top

    if {$c < $row_count} {
        set row [lindex $rows $c]
        dict set row y $y
        lset rows $c $row
        set y [expr {$y + [dict get $row height]}]
    }
}
set top_edge $y

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Items sit on the centre line of their row, or under its top edge where the
# row carries an upper strap, which keeps the strap's risers short.
proc item_bottom {row item} {
    set spare [expr {[dict get $row height] - [dict get $item height]}]
    if {[dict exists $row align] && [dict get $row align] eq "top"} {
        return [expr {[dict get $row y] + $spare}]
    }
    return [expr {[dict get $row y] + $spare / 2.0}]
}

# Gate pads lie across the gate, because the contact sits close to the ends
# of the diffusion columns on short devices.
proc pad_m1 {x y role} {
    if {$role eq "gate"} {
        paint_centred m1 $x $y 0.36 0.26
    } else {
        paint_centred m1 $x $y 0.26 0.36
    }
}

proc via_stack {x y role} {
    pad_m1 $x $y $role
    paint_centred via1 $x $y 0.26 0.26
    paint_centred m2   $x $y 0.38 0.30
    paint_centred via2 $x $y 0.28 0.28
    paint_centred m3   $x $y 0.34 0.72
    paint_centred via3 $x $y 0.32 0.32
}

foreach row $rows {
    set row_y [dict get $row y]
    set row_h [dict get $row height]
    foreach item [dict get $row items] {
        set ix [dict get $item x]
        set iy [item_bottom $row $item]
        foreach cell [dict get $item cells] {
            lassign $cell cellname dx dy
            box values [um [expr {$ix + $dx}]] [um [expr {$iy + $dy}]] \
                [um [expr {$ix + $dx}]] [um [expr {$iy + $dy}]]
            getcell $cellname child 0 0 parent [um [expr {$ix + $dx}]] [um [expr {$iy + $dy}]]
        }
        foreach shape [dict get $item paint] {
            lassign $shape layer x1 y1 x2 y2
            paint_box $layer [expr {$ix + $x1}] [expr {$iy + $y1}] [expr {$ix + $x2}] [expr {$iy + $y2}]
        }
        if {[dict exists $item deep]} {
            lassign [dict get $item deep] x1 y1 x2 y2
            box values [um [expr {$ix + $x1}]] [um [expr {$iy + $y1}]] \
                [um [expr {$ix + $x2}]] [um [expr {$iy + $y2}]]
            sky130::mvdeep_nwell_draw
        }
    }
}

# Pins, stubs and tracks. Inner nets are labelled too, so that benches can
# probe them on the extracted netlist.
set labelled {}
for {set c 0} {$c <= $row_count} {incr c} {
    if {![dict exists $channel_pins $c]} continue
    set channel [lindex $channels $c]
    set assigned [dict get $channel assigned]
    set track_y [dict get $channel track_y]

    foreach p [dict get $channel_pins $c] {
        set net [dict get $p net]
        set row [lindex $rows [dict get $p row]]
        set item [lindex [dict get $row items] [dict get $p item]]
        set item_y [item_bottom $row $item]
        set x [dict get $p x]
        set y [ongrid [expr {[dict get $p y] + $item_y}]]
        set ty [lindex $track_y [lindex [dict get $assigned $net] 0]]

        if {[dict get $p kind] eq "li"} {
            paint_centred mcon $x $y 0.17 0.17
        }
        if {[dict get $p side] eq "down" && [dict get $p kind] ne "m4"} {
            pad_m1 $x $y [dict get $p role]
            paint_centred via1 $x $y 0.26 0.26
            paint_box m2 [expr {$x - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.16}]
            paint_centred via2 $x $ty 0.28 0.28
        } else {
            if {[dict get $p kind] ne "m4"} {via_stack $x $y [dict get $p role]}
            paint_box m4 [expr {$x - 0.17}] [expr {min($y, $ty) - 0.17}] \
                [expr {$x + 0.17}] [expr {max($y, $ty) + 0.17}]
            paint_centred via3 $x $ty 0.32 0.32
        }
    }

    dict for {net span} $assigned {
        lassign $span index lo hi
        set ty [lindex $track_y $index]
        set hw [expr {[track_width $net] / 2.0}]
        paint_box m3 $lo [expr {$ty - $hw}] $hi [expr {$ty + $hw}]
        if {$net in $labelled || ($net in $ports && $net in $global_nets)} continue
        lappend labelled $net
        box values [um $lo] [um [expr {$ty - $hw}]] [um [expr {$lo + 1.0}]] [um [expr {$ty + $hw}]]
        label $net c metal3
        if {$net in $ports} {port make [expr {[lsearch $ports $net] + 1}]}
    }
}

# trunks with their track crossings and the port labels
foreach net $global_nets {
    set tx [dict get $trunk_x $net]
    set hw [expr {[trunk_width $net] / 2.0}]
    set ys {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set channel [lindex $channels $c]
        if {![dict exists [dict get $channel assigned] $net]} continue
        set ty [lindex [dict get $channel track_y] [lindex [dict get [dict get $channel assigned] $net] 0]]
        lappend ys $ty
        set th [expr {[track_width $net] / 2.0}]
        paint_box via3 [expr {$tx - $hw + 0.05}] [expr {$ty - $th + 0.05}] \
            [expr {$tx + $hw - 0.05}] [expr {$ty + $th - 0.05}]
    }
    set lo [expr {min([tcl::mathfunc::min {*}$ys] - 0.5, [tcl::mathfunc::max {*}$ys] - 2.0)}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    paint_box m4 [expr {$tx - $hw}] $lo [expr {$tx + $hw}] $hi
    if {$net in $ports} {
        box values [um [expr {$tx - $hw}]] [um $lo] [um [expr {$tx + $hw}]] [um [expr {$lo + 1.0}]]
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# straps in the row margins
# An upper strap runs on metal 2, which only the metal 4 stubs of the row's
# own up pins cross. A lower strap stays on metal 3 above the metal 2 stubs
# of the down pins.
dict for {net pins} $strap_pins {
    set sides [lsort -unique [lmap p $pins {dict get $p side}]]
    set rows_of [lsort -unique [lmap p $pins {dict get $p row}]]
    if {[llength $sides] != 1 || [llength $rows_of] != 1} {error "strap net $net leaves its row"}
    set row [lindex $rows $rows_of]
    set margin [dict get $row margin]
    if {$sides eq "up"} {
        set sy [ongrid [expr {[dict get $row y] + [dict get $row height] + min($margin / 2.0, 1.0)}]]
        set layer m2
        set label_layer metal2
    } else {
        set sy [ongrid [expr {[dict get $row y] - min($margin / 2.0, 1.0)}]]
        set layer m3
        set label_layer metal3
    }
    set xs {}
    foreach p $pins {
        set item [lindex [dict get $row items] [dict get $p item]]
        set item_y [item_bottom $row $item]
        set x [dict get $p x]
        set y [ongrid [expr {[dict get $p y] + $item_y}]]
        lappend xs $x
        if {[dict get $p kind] eq "li"} {paint_centred mcon $x $y 0.17 0.17}
        pad_m1 $x $y [dict get $p role]
        paint_centred via1 $x $y 0.26 0.26
        if {$sides eq "down"} {
            paint_box m2 [expr {$x - 0.14}] [expr {$sy - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.16}]
            paint_centred via2 $x $sy 0.28 0.28
        } else {
            paint_box m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$sy + 0.15}]
        }
    }
    paint_box $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$sy - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$sy + 0.2}]
    box values [um [tcl::mathfunc::min {*}$xs]] [um [expr {$sy - 0.2}]] \
        [um [expr {[tcl::mathfunc::min {*}$xs] + 0.3}]] [um [expr {$sy + 0.2}]]
    label $net c $label_layer
    if {$net in $ports} {port make [expr {[lsearch $ports $net] + 1}]}
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

magic::resumeall
select top cell
units microns
puts "cell size [box width] x [box height] um"
save $topcell
writeall force
gds write $topcell.gds
quit -noprompt
