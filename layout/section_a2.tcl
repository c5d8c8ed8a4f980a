# Section A2 layout

# Paths
set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir

# Resistor segments, each value drawn as two equal segments in series
# Their lengths come from cells/section_a2.spice, so the two never disagree.
set res_prefix [dict create rb XRB ra XRA rif XRF rbs XRBS rfs XRFS]
set res_names {IN IP QN QP}

# Mode devices, one size and kind to a group
set mos_groups [dict create \
    mode_switch {XSBIN XSBIP XSBQN XSBQP XSFIN XSFIP XSFQN XSFQP} \
    mode_p {XMWP} \
    mode_n {XMWN}]

# Array geometry
# Column pitch holds six top-plate tracks, a vss shield and one bottom-plate track
set column_pitch 22.0
# Row pitch keeps the MIM layer 1.2 um apart
set row_pitch 12.6
set track_pitch 0.8
set track_width 0.5
# Bus pitches leave room for a vss shield between neighbouring buses
set bus_pitch 2.0
set bus_width 0.6
set upper_pitch 1.6
set upper_width 0.5

# Banks in array column order: a=0..15 holds A B C D D C B A A B C D D C B A
set bank_names {in qn ip qp}
set bank_top [dict create in sni qn snq ip spi qp spq]
set bank_bottom [dict create in oip qn oqp ip oin qp oqn]
set column_banks {0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 0}

# Unit groups down an outer and an inner column of one bank
# f is the fixed part, 0 to 4 the trim bits, d a dummy, x the bit-0 slot
set outer_groups {f 4 3 f 4 2 f 4 3 f 4 f}
set inner_groups {4 f 3 4 1 x f 4 2 3 f 4}

puts "section_a2: start"

# Read each resistor's segment length from the schematic
# Every value needs NAME_0 and NAME_1 on all four resistors, all of one length.
proc schematic_segments {path prefixes names} {
    set f [open $path]
    set text [read $f]
    close $f
    set lengths [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_1p41\s+l=([0-9.]+)\s*$} \
                $line -> name length]} {
            dict set lengths [string toupper $name] $length
        }
    }
    set result [dict create]
    dict for {key prefix} $prefixes {
        set seen {}
        foreach n $names {
            foreach k {0 1} {
                set name ${prefix}${n}_$k
                if {![dict exists $lengths $name]} {
                    error "$path has no segment $name"
                }
                lappend seen [dict get $lengths $name]
            }
        }
        if {[llength [lsort -unique -real $seen]] != 1} {
            error "$path gives the segments of ${prefix}* unequal lengths: $seen"
        }
        dict set result $key [lindex $seen 0]
    }
    return $result
}
# Read each MOS group's kind and size from the schematic
# A group's size is {device finger_width length fingers}.
proc schematic_mos {path groups} {
    set f [open $path]
    set text [read $f]
    close $f
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} \
                $line -> name device params]} continue
        set p [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=([0-9.]+)} $params] {
            dict set p [string tolower $k] $v
        }
        foreach k {w l nf} {
            if {![dict exists $p $k]} { error "$path gives $name no $k" }
        }
        dict set sizes [string toupper $name] [list [string tolower $device] \
            [expr {[dict get $p w] / double([dict get $p nf])}] [dict get $p l] [dict get $p nf]]
    }
    set result [dict create]
    dict for {key names} $groups {
        set seen {}
        foreach name $names {
            if {![dict exists $sizes $name]} { error "$path has no device $name" }
            lappend seen [dict get $sizes $name]
        }
        if {[llength [lsort -unique $seen]] != 1} {
            error "$path gives the devices of $key unequal sizes: $seen"
        }
        dict set result $key [lindex $seen 0]
    }
    return $result
}
if {[catch {
    set res_length [schematic_segments [file join $root cells section_a2.spice] $res_prefix $res_names]
    set mos_size [schematic_mos [file join $root cells section_a2.spice] $mos_groups]
} err]} {
    puts "section_a2: $err"
    exit 1
}
puts "section_a2: segments $res_length"
puts "section_a2: mode devices $mos_size"

# ---------------------------------------------------------------- helpers

# Round to the 5 nm grid
proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Paint a horizontal or vertical wire of width w
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Draw a contact cut centred on a point, with its pads
proc cut {lower upper layer pad half x y} {
    set x [g $x]; set y [g $y]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { cut metal1 metal2 via1 0.16 0.13 $x $y }
proc via2 {x y} { cut metal2 metal3 via2 0.25 0.14 $x $y }
proc via3 {x y} { cut metal3 metal4 via3 0.25 0.16 $x $y }
proc mcon {x y} {
    set x [g $x]; set y [g $y]
    rect locali [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    cut metal1 metal1 mcon 0.16 0.085 $x $y
}
# Stack from metal2 to metal4
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
}

# Start an empty cell in memory, never the copy on disk
proc fresh_cell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        # Step off the cell first, since deleting the edit cell crashes Magic
        if {[lsearch [cellname list allcells] blank] < 0} {
            cellname create blank
        }
        load blank -silent
        cellname delete $name -noprompt
    }
    cellname create $name
    load $name -silent
}

# Draw a device from its generator into a new cell and save it
proc device_cell {name device changes} {
    fresh_cell $name
    set p [sky130::${device}_defaults]
    foreach {k v} $changes { dict set p $k $v }
    box 0 0 0 0
    sky130::${device}_draw $p
    save $name
}

# Read the rectangles of one layer from a saved cell, in um
proc cell_rects {name layer} {
    set f [open $name.mag]
    set text [read $f]
    close $f
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {
        set scale [expr {0.01 * $a / double($b)}]
    }
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
            continue
        }
        if {$inside && [string match "rect *" $line]} {
            lassign $line - x1 y1 x2 y2
            lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

# Place a subcell with its origin at a point
proc place {name x y {orient ""}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    if {$orient eq ""} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- op-amp

# Read the drawn op-amp's pins and outline
# The copy is renamed so that build/layout/opamp.mag stays the op-amp's own output
proc opamp_drawn {schematic} {
    set pins [opamp_layout::build $schematic]
    set bbox [dict get $pins bbox]
    cellname rename opamp section_a2_opamp
    save section_a2_opamp
    return [dict create pins $pins bbox $bbox]
}

# Build the op-amp, and stop if it fails
# A section without its op-amps must never reach the build folder.
if {[catch {
    namespace eval :: [list source [file join $root layout opamp.tcl]]
    set opamp_info [opamp_drawn [file join $root cells opamp.spice]]
} err]} {
    puts "section_a2: the op-amp did not build: $err"
    exit 1
}
lassign [dict get $opamp_info bbox] ox1 oy1 ox2 oy2
set opamp_width [expr {$ox2 - $ox1}]
set opamp_height [expr {$oy2 - $oy1}]

# ---------------------------------------------------------------- unit cells

puts "section_a2: device cells"

# Draw the unit, 11.03 um square for 250 fF as in cells/cap_bank.spice
device_cell cap_unit sky130_fd_pr__cap_mim_m3_1 {w 11.03 l 11.03}

# Cut the top plate's landing to a 2 by 2 array of via3 cuts
# The generator lands metal4 on the whole top plate, and Magic's extraction
# couples that metal4 to the metal3 bottom plate through the MIM layer, about
# 11.4 fF a unit. Silicon has no such part, since the kit's MIM model already
# holds the plate's area and edge capacitance. The small landing sits at the
# plate's left edge, under the top-plate stub. A lone unit extracts 0.28 fF.

# Find the plate's outline
set plate_x1 1e9; set plate_y1 1e9; set plate_x2 -1e9; set plate_y2 -1e9
foreach r [concat [cell_rects cap_unit mimcap] [cell_rects cap_unit mimcapcontact]] {
    lassign $r x1 y1 x2 y2
    set plate_x1 [expr {min($plate_x1, $x1)}]
    set plate_y1 [expr {min($plate_y1, $y1)}]
    set plate_x2 [expr {max($plate_x2, $x2)}]
    set plate_y2 [expr {max($plate_y2, $y2)}]
}

# Landing on the plate's left edge, 0.2 um inside it as the generator draws
set landing_size 0.72
set landing_x1 [expr {$plate_x1 + 0.2}]
set landing_x2 [expr {$landing_x1 + $landing_size}]
set landing_half [expr {$landing_size / 2.0}]
# Replace the full landing with the small one
load cap_unit -silent
box [g $plate_x1]um [g $plate_y1]um [g $plate_x2]um [g $plate_y2]um
erase metal4
erase mimcc
paint mimcap
rect mimcc $landing_x1 -$landing_half $landing_x2 $landing_half
rect metal4 [expr {$landing_x1 - 0.005}] [expr {-$landing_half - 0.005}] \
    [expr {$landing_x2 + 0.005}] [expr {$landing_half + 0.005}]
save cap_unit

# Draw the dummy unit with its plates shorted on metal4
fresh_cell cap_dummy
place cap_unit 0 0
rect metal4 $landing_x1 -0.25 6.0 0.25
save cap_dummy

# Draw the resistor segments
foreach {name length} $res_length {
    device_cell res_$name sky130_fd_pr__res_high_po_1p41 \
        [list l [g $length] guard 1]
}

# Draw a MOS cell with its strips joined on metal2 and its gates on metal1
# Even strips join above the centre out to the left at xl, odd strips below
# out to the right at xr. The gates come out on metal1 at gx, down to gy
# below the ring. The ring ties up to metal2 at the centre of its top side.
proc mos_cell {name device w l nf} {
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    set diffc [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]
    set tapc [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    device_cell $name $device [list w $w l $l nf $nf]
    set strips [lsort -real -index 0 [cell_rects $name $diffc]]
    set gates [cell_rects $name polycont]
    set taps [cell_rects $name $tapc]
    load $name -silent
    # Join even strips above the centre and odd strips below on metal2
    set yv [expr {$w / 4.0}]
    set i 0
    set xs {}
    foreach s $strips {
        lassign $s x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        lappend xs $x
        if {$i % 2 == 0} { via1 $x $yv } else { via1 $x [expr {-$yv}] }
        incr i
    }
    set ring_top [lindex [lsort -real -index 3 $taps] end 3]
    set ring_bottom [lindex [lsort -real -index 1 $taps] 0 1]
    set ring_left [lindex [lsort -real -index 0 $taps] 0 0]
    set ring_right [lindex [lsort -real -index 2 $taps] end 2]
    set xl [expr {$ring_left - 1.0}]
    set xr [expr {$ring_right + 1.0}]
    hwire metal2 $xl [lindex $xs end] $yv 0.3
    hwire metal2 [lindex $xs 1] $xr [expr {-$yv}] 0.3
    # Join the gate contacts on metal1 and bring them out below
    set top_gates {}
    set bottom_gates {}
    foreach c $gates {
        lassign $c x1 y1 x2 y2
        if {$y1 > 0} { lappend top_gates $c } else { lappend bottom_gates $c }
    }
    set gx [expr {[lindex $xs 0] - 0.6}]
    foreach group [list $top_gates $bottom_gates] {
        if {[llength $group] == 0} continue
        set yc [expr {([lindex $group 0 1] + [lindex $group 0 3]) / 2.0}]
        set xmax [lindex [lsort -real -index 2 $group] end 2]
        hwire metal1 $gx [expr {$xmax + 0.03}] $yc 0.23
    }
    set ytop [expr {([lindex $gates 0 1] + [lindex $gates 0 3]) / 2.0}]
    if {[llength $top_gates]} {
        set ytop [expr {([lindex $top_gates 0 1] + [lindex $top_gates 0 3]) / 2.0}]
    }
    vwire metal1 $gx [expr {$ring_bottom - 0.8}] [expr {$ytop + 0.115}] 0.3
    # Tie the guard ring on its top side, up to metal2
    set yt [expr {$ring_top - 0.085}]
    mcon 0 $yt
    via1 0 $yt
    save $name
    return [dict create xl $xl xr $xr yv $yv gx $gx gt [expr {$ytop + 0.115}] \
        gy [expr {$ring_bottom - 0.8}] ty $yt top $ring_top bottom $ring_bottom]
}

# Draw the switches, W = 1 2 4 8 16 um as in cells/cap_bank.spice
set switch_size {0 {1 1} 1 {2 1} 2 {2 2} 3 {2 4} 4 {2 8}}
foreach {bit size} $switch_size {
    lassign $size w nf
    dict set switch_info $bit [mos_cell switch_$bit sky130_fd_pr__nfet_01v8_lvt $w 0.15 $nf]
}

# Draw the mode switches and the mode inverter's devices
foreach key {mode_switch mode_p mode_n} {
    lassign [dict get $mos_size $key] device w l nf
    dict set mode_info $key [mos_cell $key $device [g $w] $l $nf]
}

# ---------------------------------------------------------------- floorplan

puts "section_a2: floorplan"
fresh_cell section_a2

# Columns and rows of the array, with the dummy ring at c = 0, 17 and r = 0, 13
set edge_channel 10.0
set trunk_channel 16.0
set array_left [expr {$edge_channel + $opamp_width + $trunk_channel}]
set x_col0 [expr {$array_left + 6.445}]
proc cx {c} { global x_col0 column_pitch; return [expr {$x_col0 + $c * $column_pitch}] }
set array_right [expr {[cx 17] + 6.445}]
set width [expr {$array_right + $trunk_channel + $opamp_width + $edge_channel}]
set centre_x [expr {$width / 2.0}]

# Rows from the bottom up
set y_vss_strap 0.0
set strap_height 6.0
set y_vcm 8.0
set y_tbus {10.0 11.0 12.0 13.0 14.0}
set y_switch 19.0
set y_lower_vss 23.5
set y_lower0 [expr {$y_lower_vss + $bus_pitch}]
set n_lower 24
set y_lower_top [expr {$y_lower0 + ($n_lower - 1) * $bus_pitch}]
set y_row0 [expr {$y_lower_top + 1.5 + 5.715 + 1.0}]
proc cy {r} { global y_row0 row_pitch; return [expr {$y_row0 + $r * $row_pitch}] }
set array_top [expr {[cy 13] + 5.715}]
set y_upper0 [expr {$array_top + 1.5}]

# Upper buses from the bottom up
# The summing nodes run on top, next to the resistors and mode switches.
set upper_nets {vss oip oin oqp oqn ip in qp qn sni spi snq spq}
set i 0
foreach net $upper_nets {
    dict set y_upper $net [expr {$y_upper0 + $i * $upper_pitch}]
    incr i
}
set upper_top [expr {$y_upper0 + ([llength $upper_nets] - 1) * $upper_pitch}]
set upper_shields {}
# Add a shield above the top bus
for {set k 0} {$k < [llength $upper_nets]} {incr k} {
    lappend upper_shields [expr {$y_upper0 + ($k + 0.5) * $upper_pitch}]
}
set y_top_shield [lindex $upper_shields end]

# Lower buses: one per bank and group, f being the summing node
set i 0
foreach grp {f 0 1 2 3 4} {
    foreach bank $bank_names {
        dict set y_lower $bank,$grp [expr {$y_lower0 + $i * $bus_pitch}]
        incr i
    }
}

# Op-amps beside the array, centred on it
set opamp_y [expr {([cy 0] + [cy 13]) / 2.0 - $opamp_height / 2.0 - $oy1}]
set opamp_i_x [expr {$edge_channel - $ox1}]
set opamp_q_x [expr {$width - $edge_channel + $ox1}]

# ---------------------------------------------------------------- array

puts "section_a2: capacitor array"

# Unit slots: bank, group and column kind for every active column
proc slot_group {a b} {
    global column_banks outer_groups inner_groups
    set bank [lindex $column_banks $a]
    # Columns of one bank in order are outer, inner, inner, outer.
    # The second half mirrors the first through the array centre, so every
    # group has its centroid there. Bit 0 has one unit, and its mirror slot
    # holds a dummy.
    set cols {}
    for {set k 0} {$k < 16} {incr k} {
        if {[lindex $column_banks $k] == $bank} { lappend cols $k }
    }
    set j [lsearch $cols $a]
    switch $j {
        0 { set grp [lindex $outer_groups $b] }
        1 { set grp [lindex $inner_groups $b] }
        2 { set grp [lindex $inner_groups [expr {11 - $b}]] }
        3 { set grp [lindex $outer_groups [expr {11 - $b}]] }
    }
    if {$grp eq "x"} { set grp [expr {$j == 1 ? 0 : "d"}] }
    return $grp
}

# Track x of a group in the channel left of column c
proc track_x {c grp} {
    global track_pitch
    set k [expr {$grp eq "f" ? 0 : $grp + 1}]
    return [expr {[cx $c] - 8.8 - $k * $track_pitch}]
}
# Bottom-plate track of column c, in the channel to its right
proc bottom_x {c} {
    return [expr {[cx [expr {$c + 1}]] - 14.7}]
}

set unit_count 0
for {set c 0} {$c < 18} {incr c} {
    for {set r 0} {$r < 14} {incr r} {
        set x [cx $c]
        set y [cy $r]
        if {$c == 0 || $c == 17 || $r == 0 || $r == 13} {
            place cap_dummy $x $y
            continue
        }
        set a [expr {$c - 1}]
        set b [expr {$r - 1}]
        set grp [slot_group $a $b]
        if {$grp eq "d"} {
            place cap_dummy $x $y
        } else {
            place cap_unit $x $y
            incr unit_count
            # Bring the top plate out left to its group track
            # The metal3 stub keeps 1.34 um from the MIM layer (capm.11)
            rect metal4 [expr {$x - 8.1}] [expr {$y - 0.25}] [expr {$x - 6.0}] [expr {$y + 0.25}]
            via3 [expr {$x - 7.85}] $y
            set xt [track_x $c $grp]
            hwire metal3 [expr {$x - 7.85}] $xt $y 0.5
            via3 $xt $y
        }
        # Join the bottom plate to the column's bottom track
        set xb [bottom_x $c]
        rect metal4 [expr {$x + 6.1}] [expr {$y - 1.0}] [expr {$xb + $track_width / 2.0}] [expr {$y + 1.0}]
    }
}
puts "section_a2: $unit_count active units"

# Join the dummy ring on metal3
set x_left [expr {[cx 0] - 6.445}]
set x_right [expr {[cx 17] + 6.445}]
foreach r {0 13} {
    rect metal3 $x_left [expr {[cy $r] - 5.715}] $x_right [expr {[cy $r] + 5.715}]
}
foreach c {0 17} {
    rect metal3 [expr {[cx $c] - 6.445}] [expr {$y_lower_vss - 0.3}] \
        [expr {[cx $c] + 6.445}] [expr {[cy 13] + 5.715}]
    # Tie the ring to the upper vss bus and shields
    rect metal3 [expr {[cx $c] - 2.0}] [cy 13] [expr {[cx $c] + 2.0}] \
        [expr {$y_top_shield + 0.3}]
    foreach y [concat [dict get $y_upper vss] $upper_shields] {
        foreach dx {-1.0 0.0 1.0} {
            via2 [expr {[cx $c] + $dx}] $y
        }
    }
}

# Shield each bottom-plate track from the next column's bit-4 track
# Without it a bank couples its own output to its bit-4 plates in some columns
# and not in others, 24 fF apart between banks.
for {set c 1} {$c <= 17} {incr c} {
    set x [expr {[cx $c] - 13.75}]
    vwire metal4 $x [expr {[cy 0] - 0.25}] [expr {[cy 13] + 0.25}] 0.3
    via3 $x [cy 0]
    via3 $x [cy 13]
}

# Draw the tracks of every active column
set bus_left [expr {[cx 1] - 13.4}]
set bus_right [expr {[cx 16] + 8.0}]
for {set c 1} {$c <= 16} {incr c} {
    set a [expr {$c - 1}]
    set bank [lindex $column_banks $a]
    set bname [lindex $bank_names $bank]
    set used {}
    for {set b 0} {$b < 12} {incr b} {
        set grp [slot_group $a $b]
        if {$grp ne "d" && [lsearch $used $grp] < 0} { lappend used $grp }
    }
    foreach grp $used {
        set xt [track_x $c $grp]
        set yb [dict get $y_lower $bname,$grp]
        if {$grp eq "f"} {
            # Summing node runs from the lower to the upper buses
            set yu [dict get $y_upper [dict get $bank_top $bname]]
            vwire metal4 $xt [expr {$yb - 0.25}] [expr {$yu + 0.25}] $track_width
            via23 $xt $yu
        } else {
            vwire metal4 $xt [expr {$yb - 0.25}] [expr {[cy 12] + 0.25}] $track_width
        }
        via3 $xt $yb
    }
    # Bottom plates run up to the output bus
    set xb [bottom_x $c]
    set yu [dict get $y_upper [dict get $bank_bottom $bname]]
    vwire metal4 $xb [expr {[cy 1] - 1.0}] [expr {$yu + 0.25}] $track_width
    via23 $xb $yu
}

# Draw the lower buses with vss shields between them
# The shields end on the dummy columns, which are vss
dict for {key y} $y_lower {
    hwire metal3 $bus_left $bus_right $y $bus_width
    hwire metal3 $x_left $x_right [expr {$y + $bus_pitch / 2.0}] 0.6
}
hwire metal3 [expr {[cx 0] - 6.445}] [expr {[cx 17] + 6.445}] $y_lower_vss $bus_width

# ---------------------------------------------------------------- switches

puts "section_a2: switches"

# One switch per bank and bit, in bit-major order across the array
set switch_pitch [expr {($bus_right - $bus_left - 10.0) / 19.0}]
set j 0
foreach bit {0 1 2 3 4} {
    foreach bname $bank_names {
        set x [expr {$bus_left + 5.0 + $j * $switch_pitch}]
        place switch_$bit $x $y_switch
        set si [dict get $switch_info $bit]
        # Source to the summing node, drain to the bit's top plates
        set xl [expr {$x + [dict get $si xl]}]
        set xr [expr {$x + [dict get $si xr]}]
        set yv [dict get $si yv]
        set ys [dict get $y_lower $bname,f]
        set yd [dict get $y_lower $bname,$bit]
        vwire metal2 $xl [expr {$y_switch + $yv - 0.15}] [expr {$ys + 0.25}] 0.4
        via2 $xl $ys
        vwire metal2 $xr [expr {$y_switch - $yv - 0.15}] [expr {$yd + 0.25}] 0.4
        via2 $xr $yd
        # Gate down to the trim bus
        set gx [expr {$x + [dict get $si gx]}]
        set yt [lindex $y_tbus $bit]
        vwire metal1 $gx [expr {$yt - 0.2}] [expr {$y_switch + [dict get $si gy]}] 0.3
        via1 $gx $yt
        # Guard ring up to the lower vss bus
        set ty [expr {$y_switch + [dict get $si ty]}]
        vwire metal2 $x $ty [expr {$y_lower_vss + 0.25}] 0.4
        via2 $x $y_lower_vss
        incr j
    }
}

# ---------------------------------------------------------------- resistors

puts "section_a2: resistors"

# Segment order D A B C D D C B A D, each resistor a pair nested about the centre
# Each entry: resistor, net of its left segment, net of its right segment
set res_nets [dict create \
    rb  {{oip sni} {oqp snq} {oin spi} {oqn spq}} \
    ra  {{ip sni} {qp snq} {in spi} {qn spq}} \
    rif {{oqp sni} {oin snq} {oqn spi} {oip spq}}]

set res_pitch 2.54
set y_res_base [expr {$upper_top + 2.5}]

# Name the switched branches' nets
dict set res_nets rbs {{oip sni} {oqp snq} {oin spi} {oqn spq}}
dict set res_nets rfs {{oqp sni} {oin snq} {oqn spi} {oip spq}}
set switched {rbs rfs}

# Lay out the mode row under the resistors
# The wide bus runs under the switches. Each switch's source rises to its
# segment on a link level of its own, the farther switches higher.
set sw [dict get $mode_info mode_switch]
set y_wide $y_res_base
set y_switch_row [expr {$y_wide - [dict get $sw gy]}]
set link_pitch 0.8
set y_link0 [expr {$y_switch_row + [dict get $sw top] + 1.0}]
set y_array_base [expr {$y_link0 + 3 * $link_pitch + 1.0}]
set switch_step [expr {[dict get $sw xr] - [dict get $sw xl] + 1.5}]
# Leave room for the ring tie before the switches
set switch_offset [expr {1.27 + 1.5 - [dict get $sw xl]}]

# Place the arrays, R_A at the centre
# A switched array is its segments and then its four switches.
set res_order {rbs rb ra rif rfs}
set fixed_span [expr {12 * $res_pitch}]
set switched_span [expr {9 * $res_pitch + $switch_offset + 3 * $switch_step \
    + [dict get $sw xr] + 3 * $res_pitch}]
set x_ra [expr {$centre_x - 4.5 * $res_pitch}]
dict set res_x rb [expr {$x_ra - $fixed_span}]
dict set res_x rbs [expr {$x_ra - $fixed_span - $switched_span}]
dict set res_x ra $x_ra
dict set res_x rif [expr {$x_ra + $fixed_span}]
dict set res_x rfs [expr {$x_ra + 2 * $fixed_span}]

set res_top 0
set wide_right 0
foreach name $res_order {
    set x_res [dict get $res_x $name]
    set is_switched [expr {[lsearch $switched $name] >= 0}]
    set ends [cell_rects res_$name xpolycontact]
    set taps [cell_rects res_$name psubdiffcont]
    set end_top [lindex [lsort -real -index 3 $ends] end]
    set half [expr {([lindex $end_top 1] + [lindex $end_top 3]) / 2.0}]
    set ring [lindex [lsort -real -index 3 $taps] end 3]
    # Put the guard ring 1 um above the top link level
    set yc [expr {$y_array_base + $ring}]
    set order {d 0 1 2 3 3 2 1 0 d}
    set seen {}
    for {set p 0} {$p < 10} {incr p} {
        set x [expr {$x_res + $p * $res_pitch}]
        place res_$name $x $yc
        set yb [expr {$yc - $half}]
        set yt [expr {$yc + $half}]
        set k [lindex $order $p]
        if {$k eq "d"} {
            # Tie both ends of a dummy to its guard ring
            set side [expr {$p == 0 ? -1.27 : 1.27}]
            foreach ye [list $yb $yt] {
                hwire metal1 $x [expr {$x + $side}] $ye 0.3
                mcon [expr {$x + $side}] $ye
            }
            continue
        }
        set first [expr {[lsearch $seen $k] < 0}]
        lappend seen $k
        set net [lindex [dict get $res_nets $name] $k [expr {$first ? 0 : 1}]]
        if {$is_switched && !$first} {
            # Draw the switch of this branch, in order of the segments
            set i [expr {3 - $k}]
            set xs [expr {$x_res + 9 * $res_pitch + $switch_offset + $i * $switch_step}]
            place mode_switch $xs $y_switch_row
            # Source up to the segment on its link level
            set yl [expr {$y_link0 + $i * $link_pitch}]
            vwire metal1 $x [expr {$yl - 0.2}] $yb 0.3
            via1 $x $yl
            set xl [expr {$xs + [dict get $sw xl]}]
            hwire metal2 $x [expr {$xl + 0.15}] $yl 0.3
            vwire metal2 $xl [expr {$y_switch_row + [dict get $sw yv] - 0.15}] [expr {$yl + 0.15}] 0.3
            # Drain down to the summing node
            set xd [expr {$xs + [dict get $sw xr]}]
            set yd [expr {$y_switch_row - [dict get $sw yv]}]
            set yn [dict get $y_upper $net]
            via1 $xd $yd
            vwire metal1 $xd [expr {$yn - 0.2}] [expr {$yd + 0.15}] 0.3
            via1 $xd $yn
            # Gate to the wide bus
            set xg [expr {$xs + [dict get $sw gx]}]
            via1 $xg $y_wide
            set wide_right [expr {max($wide_right, $xg + 0.2)}]
            # Guard ring down to the top vss shield
            set yt_ring [expr {$y_switch_row + [dict get $sw ty]}]
            via2 $xs $yt_ring
            vwire metal3 $xs [expr {$y_top_shield - 0.25}] [expr {$yt_ring + 0.25}] 0.5
            via2 $xs $y_top_shield
        } else {
            # Bottom end down to its bus
            set yn [dict get $y_upper $net]
            vwire metal1 $x [expr {$yn - 0.2}] $yb 0.3
            via1 $x $yn
        }
        # Join the top ends, outer pairs higher
        set level [expr {$yt + 1.0 + (3 - $k) * 0.6}]
        vwire metal1 $x $yt [expr {$level + 0.15}] 0.3
        if {$first} {
            set partner [expr {$x + (9 - 2 * $p) * $res_pitch}]
            hwire metal1 $x $partner $level 0.3
        }
        set res_top [expr {max($res_top, $level + 1.0)}]
    }
    # Tie the guard ring down to the top vss shield
    set yr [expr {$yc - $ring + 0.085}]
    foreach p {0 9} {
        set x [expr {$x_res + $p * $res_pitch + ($p == 0 ? -1.27 : 1.27)}]
        mcon $x $yr
        vwire metal1 $x [expr {$y_top_shield - 0.2}] $yr 0.3
        via1 $x $y_top_shield
    }
}

# ---------------------------------------------------------------- mode inverter

puts "section_a2: mode inverter"

# Stack the pfet over the nfet, left of the switched R_B
# The nfet's gates end on the wide bus's level, where narrow leaves to the
# left edge and wide to the right.
set mn [dict get $mode_info mode_n]
set mp [dict get $mode_info mode_p]
set x_drain_rel [expr {max([dict get $mn xr], [dict get $mp xr])}]
set x_inv [expr {[dict get $res_x rbs] - 1.27 - 3.0 - $x_drain_rel}]
set x_drain [expr {$x_inv + $x_drain_rel}]
set y_n [expr {$y_wide - [dict get $mn gy]}]
set y_p [expr {$y_n + [dict get $mn top] + 2.0 - [dict get $mp gy]}]
place mode_n $x_inv $y_n
place mode_p $x_inv $y_p

# Join the gates, and take narrow to the left edge
set gxn [expr {$x_inv + [dict get $mn gx]}]
set gxp [expr {$x_inv + [dict get $mp gx]}]
set y_gate_join [expr {$y_n + [dict get $mn top] + 1.0}]
vwire metal1 $gxn [expr {$y_n + [dict get $mn gt] - 0.15}] [expr {$y_gate_join + 0.15}] 0.3
hwire metal1 $gxn $gxp $y_gate_join 0.3
vwire metal1 $gxp [expr {$y_gate_join - 0.15}] [expr {$y_p + [dict get $mp gy] + 0.15}] 0.3
via1 $gxn $y_wide
hwire metal2 0 $gxn $y_wide 0.4
port_label narrow metal2 0 [expr {$y_wide - 0.2}] 0.5 [expr {$y_wide + 0.2}]

# Join the drains, and run the wide bus under the switches
foreach {info y} [list $mn $y_n $mp $y_p] {
    set yd [expr {$y - [dict get $info yv]}]
    hwire metal2 [expr {$x_inv + [dict get $info xr] - 0.15}] $x_drain $yd 0.3
}
vwire metal2 $x_drain [expr {$y_wide - 0.2}] [expr {$y_p - [dict get $mp yv] + 0.15}] 0.3
hwire metal2 [expr {$x_drain - 0.15}] $wide_right $y_wide 0.4

# Take the nfet's source and ring down to the top vss shield
foreach x [list [expr {$x_inv + [dict get $mn xl]}] $x_inv] \
        y [list [expr {$y_n + [dict get $mn yv]}] [expr {$y_n + [dict get $mn ty]}]] {
    via2 $x $y
    vwire metal3 $x [expr {$y_top_shield - 0.25}] [expr {$y + 0.25}] 0.5
    via2 $x $y_top_shield
}
# Keep the pfet's source and ring for the vdd strap
set vdd_drops [list [expr {$x_inv + [dict get $mp xl]}] [expr {$y_p + [dict get $mp yv]}] \
    $x_inv [expr {$y_p + [dict get $mp ty]}]]

# ---------------------------------------------------------------- op-amps

puts "section_a2: op-amps"
place section_a2_opamp $opamp_i_x $opamp_y
place section_a2_opamp $opamp_q_x $opamp_y h

# Route the op-amp pins, I on the left and Q mirrored
# The op-amp cell brings its own guard ring
set inner_pins {inp inn outp outn}
set pin_nets_i [dict create inp spi inn sni outp oip outn oin vcm vcm ibias ibias_i]
set pin_nets_q [dict create inp spq inn snq outp oqp outn oqn vcm vcm ibias ibias_q]
set upper_left $width
set upper_right 0
set trunks [dict create]
foreach side {i q} {
    set k_inner 0
    set k_outer 0
    foreach pin {inp inn outp outn vcm ibias} {
        lassign [dict get $opamp_info pins $pin] px py player
        set y [expr {$opamp_y + $py}]
        set pw 0.5
        set inner [expr {$px > ($ox1 + $ox2) / 2.0}]
        if {$side eq "i"} {
            set net [dict get $pin_nets_i $pin]
            set edge [expr {$opamp_i_x + $px}]
            set dir [expr {$inner ? 1 : -1}]
        } else {
            set net [dict get $pin_nets_q $pin]
            set edge [expr {$opamp_q_x - $px}]
            set dir [expr {$inner ? -1 : 1}]
        }
        if {$net eq "ibias_i" || $net eq "ibias_q"} {
            # Bias current straight to the cell edge
            set xe [expr {$dir > 0 ? $width : 0}]
            hwire metal2 $edge $xe $y $pw
            port_label $net metal2 [expr {$xe - ($dir > 0 ? 0.5 : 0)}] [expr {$y - $pw / 2.0}] \
                [expr {$xe + ($dir > 0 ? 0 : 0.5)}] [expr {$y + $pw / 2.0}]
            continue
        }
        # Stub to a trunk in the channel beside the op-amp
        if {$inner} {
            set xt [expr {$edge + $dir * (3.0 + 2.5 * $k_inner)}]
            incr k_inner
        } else {
            set xt [expr {$edge + $dir * (2.0 + 2.5 * $k_outer)}]
            incr k_outer
        }
        hwire metal2 $edge [expr {$xt + $dir * 0.25}] $y $pw
        via2 $xt $y
        dict set trunks $side,$pin [list $xt $y $dir]
        if {$net eq "vcm"} {
            # Down to the common-mode bus
            vwire metal3 $xt [expr {$y_vcm - 0.25}] [expr {$y + 0.25}] 0.5
            via2 $xt $y_vcm
        } else {
            # Up to the net's bus
            set yu [dict get $y_upper $net]
            vwire metal3 $xt [expr {$y - 0.25}] [expr {$yu + 0.25}] 0.5
            via2 $xt $yu
            set upper_left [expr {min($upper_left, $xt)}]
            set upper_right [expr {max($upper_right, $xt)}]
        }
    }
    # Tie each sense pin to its output's trunk, extended down to it
    foreach {pin out} {sensep outp sensen outn} {
        lassign [dict get $opamp_info pins $pin] px py player
        set y [expr {$opamp_y + $py}]
        set edge [expr {$side eq "i" ? $opamp_i_x + $px : $opamp_q_x - $px}]
        lassign [dict get $trunks $side,$out] xt yo dir
        hwire metal2 $edge [expr {$xt + $dir * 0.25}] $y 0.5
        via2 $xt $y
        vwire metal3 $xt [expr {min($y, $yo) - 0.25}] [expr {max($y, $yo) + 0.25}] 0.5
    }
}

# Supply rails of the op-amps to the straps on metal3
set y_vdd_strap [expr {max($res_top, $upper_top + 2.0) + 2.0}]
set height [expr {$y_vdd_strap + $strap_height}]
foreach {ox orient} [list $opamp_i_x 1 $opamp_q_x -1] {
    foreach {rail ystrap} [list vdd $y_vdd_strap vss [expr {$y_vss_strap + $strap_height}]] {
        lassign [dict get $opamp_info pins $rail] px py player
        set ry [expr {$opamp_y + $py}]
        set x [expr {$ox + $orient * $px}]
        if {$player eq "metal1"} { via1 $x $ry }
        if {$player ne "metal3"} { via2 $x $ry }
        vwire metal3 $x $ry $ystrap 3.0
    }
}
foreach {x y} $vdd_drops {
    via2 $x $y
    vwire metal3 $x [expr {$y - 0.25}] [expr {$y_vdd_strap + 0.5}] 0.5
}

# ---------------------------------------------------------------- buses and ports

puts "section_a2: buses and ports"

# Shield the upper buses from each other with vss lines
foreach y $upper_shields {
    hwire metal2 0 $width $y 0.5
}

# Upper buses, port nets to their edge
foreach net $upper_nets {
    set y [dict get $y_upper $net]
    switch $net {
        ip - in - oip - oin { set x1 0; set x2 [expr {$centre_x + 60}] }
        qp - qn - oqp - oqn { set x1 [expr {$centre_x - 60}]; set x2 $width }
        vss { set x1 $x_left; set x2 $x_right }
        default { set x1 [expr {$upper_left - 0.25}]; set x2 [expr {$upper_right + 0.25}] }
    }
    if {[string match o* $net]} {
        set x1 [expr {min($x1, $upper_left - 0.25)}]
        set x2 [expr {max($x2, $upper_right + 0.25)}]
    }
    hwire metal2 $x1 $x2 $y $upper_width
    if {[lsearch {ip in oip oin} $net] >= 0} {
        port_label $net metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    }
    if {[lsearch {qp qn oqp oqn} $net] >= 0} {
        port_label $net metal2 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
}

# Trim buses to the left edge
for {set bit 0} {$bit < 5} {incr bit} {
    set y [lindex $y_tbus $bit]
    hwire metal2 0 [expr {$bus_right + 1.0}] $y 0.4
    port_label t$bit metal2 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
}

# Common-mode bus across the cell
hwire metal2 0 $width $y_vcm 0.5
port_label vcm metal2 0 [expr {$y_vcm - 0.25}] 0.5 [expr {$y_vcm + 0.25}]

# Lower vss bus down to the strap at both ends
foreach c {0 17} {
    rect metal3 [expr {[cx $c] - 6.445}] $y_vss_strap [expr {[cx $c] + 6.445}] $y_lower_vss
}

# Supply straps along the bottom and top edges
rect metal3 0 $y_vss_strap $width [expr {$y_vss_strap + $strap_height}]
rect metal3 0 $y_vdd_strap $width $height
port_label vss metal3 0 $y_vss_strap $width [expr {$y_vss_strap + $strap_height}]
port_label vdd metal3 0 $y_vdd_strap $width $height

# ---------------------------------------------------------------- write

puts "section_a2: size [g $width] x [g $height] um"
save section_a2
select top cell
drc check
drc catchup
set count [drc list count total]
puts "section_a2: magic drc $count"
gds write section_a2.gds
puts "section_a2: done"
quit -noprompt
