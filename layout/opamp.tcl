# robiq op-amp layout

namespace eval opamp_layout {

    # Sizes read from cells/opamp.spice by read_schematic
    # MOS: W (total of nf fingers), L, nf and the kit's device
    variable mos_sizes
    # Resistors: width, segment length and count of equal segments in series
    variable res_sizes
    # MIM capacitors: sides and the top and bottom plate nets
    variable cap_sizes

    # Set units per side of the interleaved cascodes and sinks
    variable units 6

    variable dev
    variable wires
    variable pins
}

# Read every device's size from the op-amp's schematic
# A resistor written as NAME_0, NAME_1 and so on is NAME drawn as that many
# equal segments in series.
proc opamp_layout::read_schematic {path} {
    variable mos_sizes
    variable res_sizes
    variable cap_sizes
    set mos_sizes [dict create]
    set res_sizes [dict create]
    set cap_sizes [dict create]
    set segments [dict create]
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+opamp\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $tokens 0]]
        set values [dict create]
        foreach token $tokens {
            if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        set model [lsearch -inline -glob $tokens sky130_fd_pr__*]
        switch -glob -- $model {
            sky130_fd_pr__?fet_* {
                foreach key {w l nf} {
                    if {![dict exists $values $key]} {error "$path: $name has no $key"}
                }
                dict set mos_sizes $name [dict create W [dict get $values w] \
                    L [dict get $values l] nf [dict get $values nf] type $model]
            }
            sky130_fd_pr__res_high_po_* {
                regexp {res_high_po_(\w+)$} $model -> width
                if {![regexp {^(.+)_([0-9]+)$} $name -> base k]} {
                    set base $name
                    set k 0
                }
                dict lappend segments $base [list $k [dict get $values l] $width]
            }
            sky130_fd_pr__cap_mim_m3_1 {
                dict set cap_sizes $name [dict create w [dict get $values w] \
                    l [dict get $values l] top [lindex $tokens 1] bottom [lindex $tokens 2]]
            }
            default {
                error "$path: $name is no device that the layout draws"
            }
        }
    }
    if {[dict size $mos_sizes] == 0} {error "$path holds no subcircuit opamp"}

    # Check that each resistor's segments run from 0 and share one length
    dict for {base list} $segments {
        set list [lsort -integer -index 0 $list]
        set n [llength $list]
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $list $k 0] != $k} {error "$path: ${base} lacks segment $k"}
        }
        set lengths [lsort -unique -real [lmap s $list {lindex $s 1}]]
        if {[llength $lengths] != 1} {
            error "$path: the segments of $base have unequal lengths $lengths"
        }
        dict set res_sizes $base [dict create w [lindex $list 0 2] l [lindex $lengths 0] n $n]
    }
}

# Round to the 5 nm grid
proc opamp_layout::g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Paint one rectangle in um
proc opamp_layout::rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Record a routing rectangle for the spacing check
proc opamp_layout::wire {layer net x1 y1 x2 y2} {
    variable wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# Draw vias with their landing pads
proc opamp_layout::via1 {x y {net ""}} {
    rect metal1 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    wire metal2 $net [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc opamp_layout::via2 {x y {net ""}} {
    wire metal2 $net [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    wire metal3 $net [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc opamp_layout::via3 {x y {net ""}} {
    wire metal3 $net [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    wire metal4 $net [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Draw an m2 bus, an m3 column and an m4 track
proc opamp_layout::bus {net y x1 x2} {
    wire metal2 $net $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}
proc opamp_layout::column {net x y1 y2 {land 1}} {
    wire metal3 $net [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    # Widen a stub between stacked vias to the metal3 minimum area
    if {abs($y2 - $y1) < 0.2} {
        set y [expr {($y1 + $y2) / 2.0}]
        wire metal3 $net [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    }
    if {$land} {via2 $x $y1 $net}
}
proc opamp_layout::track {net y x1 x2} {
    wire metal4 $net $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# Draw a tap strip with contacts up to metal1
proc opamp_layout::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$horizontal} {
        rect $diff [expr {$x1-0.12}] [expr {$yc-0.205}] [expr {$x2+0.12}] [expr {$yc+0.205}]
        rect $cont $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
        rect locali [expr {$x1-0.08}] [expr {$yc-0.085}] [expr {$x2+0.08}] [expr {$yc+0.085}]
        rect viali $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
        rect metal1 [expr {$x1-0.06}] [expr {$yc-0.3}] [expr {$x2+0.06}] [expr {$yc+0.3}]
    } else {
        rect $diff [expr {$xc-0.205}] [expr {$y1-0.12}] [expr {$xc+0.205}] [expr {$y2+0.12}]
        rect $cont [expr {$xc-0.085}] $y1 [expr {$xc+0.085}] $y2
        rect locali [expr {$xc-0.085}] [expr {$y1-0.08}] [expr {$xc+0.085}] [expr {$y2+0.08}]
        rect viali [expr {$xc-0.085}] $y1 [expr {$xc+0.085}] $y2
        rect metal1 [expr {$xc-0.3}] [expr {$y1-0.06}] [expr {$xc+0.3}] [expr {$y2+0.06}]
    }
}

# Draw a rectangular tap ring through the centres given
proc opamp_layout::ring {kind x1 y1 x2 y2} {
    # Square the corners so the contacts meet without notches
    set xa [expr {min($x1, $x2) - 0.085}]
    set xb [expr {max($x1, $x2) + 0.085}]
    tap $kind $xa $y1 $xb $y1
    tap $kind $xa $y2 $xb $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Place one generated device flat in the cell, centred at x y
proc opamp_layout::place {name type parameters x y} {
    set temporary opamp_device_$name
    load $temporary -silent
    sky130::${type}_draw $parameters
    load opamp -silent
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $temporary child 0 0
    identify opamp_instance_$name
    flatten -doinplace opamp_instance_$name
    cellname delete $temporary
}

# Draw a MOS row device and record its geometry
proc opamp_layout::mos {name type w l nf x y {topc 1} {botc 1} {extra {}}} {
    variable dev
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    foreach {key value} $extra {dict set p $key $value}
    place $name $type $p $x $y
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    # The generator centres the outline, so one-sided gate contacts shift the gate
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    if {$topc == $botc} {set shift 0}
    if {$topc} {set shift [expr {-$shift}]}
    set dev($name) [dict create x $x y [expr {$y + $shift}] w $w l $l nf $nf \
        p [expr {$l + 0.29}] kind $kind]
}

# Return device geometry: contact x, finger x, diffusion edges, gate pad y
proc opamp_layout::cx {name j} {
    variable dev
    dict with dev($name) {}
    return [expr {$x + ($j - $nf / 2.0) * $p}]
}
proc opamp_layout::fx {name i} {
    variable dev
    dict with dev($name) {}
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * $p}]
}
proc opamp_layout::top {name} {
    variable dev
    dict with dev($name) {}
    return [expr {$y + $w / 2.0}]
}
proc opamp_layout::bottom {name} {
    variable dev
    dict with dev($name) {}
    return [expr {$y - $w / 2.0}]
}
proc opamp_layout::gate_y {name side} {
    variable dev
    dict with dev($name) {}
    # The generator sets PMOS gate contacts 45 nm further out
    set offset [expr {[dict get $dev($name) kind] eq "p" ? 0.32 : 0.275}]
    if {$side eq "top"} {
        return [expr {$y + $w / 2.0 + $offset}]
    }
    return [expr {$y - $w / 2.0 - $offset}]
}

# Join gate pads of the given fingers with metal1
proc opamp_layout::gate_strap {name side first last} {
    variable dev
    set gy [gate_y $name $side]
    set l [dict get $dev($name) l]
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[fx $name $first] - $half}] [expr {$gy - 0.115}] \
        [expr {[fx $name $last] + $half}] [expr {$gy + 0.115}]
}

# Drop a via1 on one gate pad, kept clear of the source and drain metal
proc opamp_layout::gate_via {name side i net} {
    set gy [gate_y $name $side]
    if {$side eq "top"} {set gy [expr {$gy + 0.06}]} else {set gy [expr {$gy - 0.06}]}
    via1 [fx $name $i] $gy $net
    return $gy
}

# Drop a via1 on one source or drain contact
proc opamp_layout::contact_via {name j y net} {
    via1 [cx $name $j] $y $net
}

# Extend source contacts in metal1 to a strap above the device
proc opamp_layout::source_up {name contacts ytop} {
    foreach j $contacts {
        set x [cx $name $j]
        rect metal1 [expr {$x - 0.115}] [top $name] [expr {$x + 0.115}] $ytop
    }
}

# Extend source contacts in metal1 to a strap below the device
proc opamp_layout::source_down {name contacts ybottom} {
    foreach j $contacts {
        set x [cx $name $j]
        rect metal1 [expr {$x - 0.115}] $ybottom [expr {$x + 0.115}] [bottom $name]
    }
}

# Tie a diode: bridge the gate strap on one side to one drain contact
proc opamp_layout::diode {name j {side bottom}} {
    set gy [gate_y $name $side]
    set x [cx $name $j]
    if {$side eq "bottom"} {
        rect metal1 [expr {$x - 0.115}] [expr {$gy - 0.115}] [expr {$x + 0.115}] [expr {[bottom $name] + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[top $name] - 0.2}] [expr {$x + 0.115}] [expr {$gy + 0.115}]
    }
    rect metal1 [expr {[fx $name 0] - 0.1}] [expr {$gy - 0.115}] [expr {$x + 0.115}] [expr {$gy + 0.115}]
}

# Short end dummies: contacts jlo to jhi, gates to the outer contact
proc opamp_layout::dummy_short {name jlo jhi outer} {
    variable dev
    set l [dict get $dev($name) l]
    set half [expr {$l / 2.0 - 0.02}]
    set xa [expr {[cx $name $jlo] - 0.115}]
    set xb [expr {[cx $name $jhi] + 0.115}]
    rect metal1 $xa [bottom $name] $xb [top $name]
    # Cover only the dummy pads, clear of the next finger
    set ya [expr {[gate_y $name bottom] - 0.115}]
    set yb [expr {[gate_y $name top] + 0.115}]
    if {$outer eq "left"} {
        rect metal1 $xa $ya [expr {[fx $name [expr {$jhi - 1}]] + $half}] $yb
    } else {
        rect metal1 [expr {[fx $name $jlo] - $half}] $ya $xb $yb
    }
}

# Interleave a shared diffusion's two halves as ABBA, with a dummy at each end
# Odd contacts carry the shared source. Half A takes its gates from the top
# and half B from the bottom.
proc opamp_layout::interleave {name nf source_y source a_y a_net a_gate b_y b_net b_gate} {
    for {set j 1} {$j <= $nf - 1} {incr j} {
        set k [expr {$j - 1}]
        if {$k % 2 == 0} {
            contact_via $name $j $source_y $source
            continue
        }
        set d [expr {($k - 1) / 2}]
        if {$d % 4 == 0 || $d % 4 == 3} {
            contact_via $name $j $a_y $a_net
            gate_via $name top [expr {$j - 1}] $a_gate
            gate_via $name top $j $a_gate
        } else {
            contact_via $name $j $b_y $b_net
            gate_via $name bottom [expr {$j - 1}] $b_gate
            gate_via $name bottom $j $b_gate
        }
    }
    dummy_short $name 0 1 left
    dummy_short $name [expr {$nf - 1}] $nf right
}


# Return the top or bottom head of segment k of a resistor group as {x y}
proc opamp_layout::rhead {group k side} {
    variable dev
    set h [lindex [dict get $dev($group) heads] $k]
    if {$k < 0} {set h [lindex [dict get $dev($group) heads] end]}
    if {$side eq "top"} {return [list [lindex $h 0] [lindex $h 1]]}
    return [list [lindex $h 0] [lindex $h 2]]
}

# Draw one MIM capacitor with its plate's lower left corner at x y
# The top plate lands on a 2 by 2 array of via3 cuts at the plate's top edge,
# centred on xt. The generator lands metal4 on the whole plate, and Magic's
# extraction couples that metal4 to the metal3 bottom plate by about 4.5 % of
# the device, which the kit's MIM model already holds and silicon does not have.
proc opamp_layout::mim {name w l x y xt} {
    variable dev
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p bconnect 0
    dict set p tconnect 0
    # The generator centres its outline, which holds the bottom plate's contact
    # on the right, so the plate sits 0.73 um left of the centre
    place $name sky130_fd_pr__cap_mim_m3_1 $p [expr {$x + $w / 2.0 + 0.73}] [expr {$y + $l / 2.0}]
    # Replace the full landing with the small one
    box values [g $x]um [g $y]um [g [expr {$x + $w}]]um [g [expr {$y + $l}]]um
    erase metal4
    erase mimcc
    paint mimcap
    set yt [expr {$y + $l - 0.2}]
    rect mimcc [expr {$xt - 0.36}] [expr {$yt - 0.72}] [expr {$xt + 0.36}] $yt
    rect metal4 [expr {$xt - 0.365}] [expr {$yt - 0.725}] [expr {$xt + 0.365}] [expr {$yt + 0.005}]
    set dev($name) [dict create x $x y $y w $w l $l]
}

# Return the height that a column from the band rises to
proc opamp_layout::reach_y {net tracks landing} {
    if {[dict exists $tracks $net]} {return [dict get $tracks $net]}
    return [dict get $landing $net]
}

# Return the x nearest x0 in lo to hi where an m3 column of net from y1 to y2
# keeps the rule from the routing drawn and from the columns taken
proc opamp_layout::clear_x {x0 lo hi net y1 y2 taken} {
    variable wires
    set ya [expr {min($y1, $y2) - 0.5}]
    set yb [expr {max($y1, $y2) + 0.5}]
    set blocked {}
    foreach w $wires {
        lassign $w layer other x1 wy1 x2 wy2
        if {$layer ne "metal3" || $other eq "" || $other eq $net} continue
        if {$wy2 < $ya || $wy1 > $yb} continue
        lappend blocked [list [expr {$x1 - 0.55}] [expr {$x2 + 0.55}]]
    }
    foreach t $taken {
        lassign $t xt other
        if {$other eq $net} continue
        lappend blocked [list [expr {$xt - 0.95}] [expr {$xt + 0.95}]]
    }
    set x0 [expr {min(max($x0, $lo), $hi)}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [g [expr {$x0 + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * 0.05}]]
        if {$x < $lo || $x > $hi} continue
        set free 1
        foreach b $blocked {
            if {$x > [lindex $b 0] && $x < [lindex $b 1]} {set free 0; break}
        }
        if {$free} {return $x}
    }
    error "no clear place for a $net lead between $lo and $hi"
}

# Report routing shapes of different nets that come closer than the rule
proc opamp_layout::check_wires {} {
    variable wires
    set space [dict create metal2 0.14 metal3 0.3 metal4 0.3]
    set errors 0
    set n [llength $wires]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $wires $a] la na ax1 ay1 ax2 ay2
        if {$na eq ""} continue
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $wires $b] lb nb bx1 by1 bx2 by2
            if {$lb ne $la || $nb eq "" || $nb eq $na} continue
            set s [dict get $space $la]
            if {$bx1 < $ax2 + $s && $ax1 < $bx2 + $s && $by1 < $ay2 + $s && $ay1 < $by2 + $s} {
                puts "opamp: $la $na \[$ax1 $ay1 $ax2 $ay2\] near $nb \[$bx1 $by1 $bx2 $by2\]"
                incr errors
            }
        }
    }
    puts "opamp: routing check found $errors conflicts"
    return $errors
}

# Label a pin rectangle and make it a port
proc opamp_layout::pin {name index layer x1 y1 x2 y2} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $index
    dict set pins $name [list [g [expr {($x1 + $x2) / 2.0}]] [g [expr {($y1 + $y2) / 2.0}]] $layer]
}

# Return a transistor's size, finger width and kit device
proc opamp_layout::size {name key} {
    variable mos_sizes
    return [dict get [dict get $mos_sizes $name] $key]
}
proc opamp_layout::finger {name} {
    return [expr {[size $name W] / double([size $name nf])}]
}
proc opamp_layout::type {name} {
    return [size $name type]
}

# Drop a gate via and join it to a bus on metal2
proc opamp_layout::gate_tap {name side i net bus_y} {
    set y [gate_via $name $side $i $net]
    set x [fx $name $i]
    wire metal2 $net [expr {$x - 0.17}] [expr {min($y, $bus_y) - 0.17}] \
        [expr {$x + 0.17}] [expr {max($y, $bus_y) + 0.17}]
}

# Build the cell opamp of a schematic in the current session
proc opamp_layout::build {schematic} {
    variable dev
    variable wires
    variable pins
    variable units
    variable res_sizes
    variable cap_sizes
    array unset dev
    read_schematic $schematic
    set wires {}
    set pins [dict create]

    # Start from an empty cell
    if {[lsearch [cellname list allcells] opamp] >= 0} {
        cellname delete opamp
    }
    cellname create opamp
    load opamp -silent
    snap internal

    # Set the outline: ring centres at +-half, top ring at y = 0
    # The capacitor row, from the ring's left side to the slow capacitor's
    # lane at the right, sets the width.
    set cap_row 0.0
    foreach name {XCF1 XCC1 XCS1 XCS2 XCC2 XCF2} {
        set cap_row [expr {$cap_row + [dict get [dict get $cap_sizes $name] w] + 3.0}]
    }
    set half [expr {max(80.0, ceil($cap_row + 4.1) / 2.0)}]
    set left [expr {-$half}]
    set right $half

    # --- PMOS current sources under vdd --------------------------------
    puts "opamp: drawing the vdd row"
    set ntap_y -1.6
    set prow_top -2.4
    # Pack the row outward from the tail source at the axis
    set order_left {XMB XMCT XMC6 XM7}
    set order_right {XMZS XMNB XM7B}
    set row {XMT XMB XMCT XMC6 XM7 XMZS XMNB XM7B XMST}
    # Align short devices at the bottom of a taller neighbour, so gate lines stay shared
    set align_bottom [dict create XMST [finger XMT]]
    set nf [size XMT nf]
    set span [expr {$nf * ([size XMT L] + 0.29) + 0.29}]
    set w [finger XMT]
    mos XMT [type XMT] $w [size XMT L] $nf 0 [expr {$prow_top - $w / 2.0}] 0 1
    set edge [expr {-$span / 2.0}]
    foreach name $order_left {
        set nf [size $name nf]; set l [size $name L]; set w [finger $name]
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set edge [expr {$edge - 2.5}]
        set yc [expr {$prow_top - $w / 2.0}]
        if {[dict exists $align_bottom $name]} {
            set yc [expr {$prow_top - [dict get $align_bottom $name] + $w / 2.0}]
        }
        mos $name [type $name] $w $l $nf [expr {$edge - $span / 2.0}] $yc 0 1
        set edge [expr {$edge - $span}]
    }
    set edge [expr {([size XMT nf] * ([size XMT L] + 0.29) + 0.29) / 2.0}]
    foreach name $order_right {
        set nf [size $name nf]; set l [size $name L]; set w [finger $name]
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set edge [expr {$edge + 2.5}]
        mos $name [type $name] $w $l $nf [expr {$edge + $span / 2.0}] [expr {$prow_top - $w / 2.0}] 0 1
        set edge [expr {$edge + $span}]
    }
    # Put the slow path tail at the right end, its drain on the right lane
    set lane [expr {$right - 3.0}]
    set w [finger XMST]
    set yc [expr {$prow_top - [dict get $align_bottom XMST] + $w / 2.0}]
    mos XMST [type XMST] $w [size XMST L] [size XMST nf] [expr {$lane - 0.5 * ([size XMST L] + 0.29)}] $yc 0 1
    # Tie every even contact (source) up to the vdd tap
    foreach name $row {
        set nf [dict get $dev($name) nf]
        set sources {}
        for {set j 0} {$j <= $nf} {incr j 2} {lappend sources $j}
        source_up $name $sources [expr {$ntap_y - 0.2}]
        gate_strap $name bottom 0 [expr {$nf - 1}]
    }
    # Tap the vdd well and strap it to the rail
    tap n [expr {$left + 2.0}] $ntap_y [expr {$right - 2.0}] $ntap_y
    set tallest 0
    foreach name $row {set tallest [expr {max($tallest, [finger $name])}]}
    set prow_bottom [expr {$prow_top - $tallest - 0.6}]
    rect nwell [expr {$left + 1.0}] [expr {$ntap_y + 0.6}] [expr {$right - 1.0}] [expr {$prow_bottom - 0.9}]
    wire metal2 vdd [expr {$left - 0.4}] [expr {$ntap_y - 0.4}] [expr {$right + 0.4}] 0.4
    for {set x [expr {$left + 3.0}]} {$x < $right - 2.5} {set x [expr {$x + 2.0}]} {
        via1 $x $ntap_y vdd
    }

    # Join drains on m2 buses near the bottom of each device
    # A drain bus that would come near the ibias bus moves up clear of it.
    set ibias_y [expr {[gate_y XMT bottom] - 0.06}]
    foreach name $row net {tail ibias ctail vcmfb outp zgate nbias outn stail} {
        set nf [dict get $dev($name) nf]
        set yb [expr {[bottom $name] + 0.8}]
        if {abs($yb - $ibias_y) < 0.6} {set yb [expr {$ibias_y + 0.6}]}
        dict set dev($name) drain_y $yb
        for {set j 1} {$j <= $nf} {incr j 2} {contact_via $name $j $yb $net}
        bus $net $yb [expr {[cx $name 1] - 0.2}] [expr {[cx $name [expr {$nf - ($nf % 2 == 0 ? 1 : 0)}]] + 0.2}]
    }
    # Run ibias under the gates of XMCT to XMST and out to the left edge
    foreach name {XMCT XMB XMT XMZS XMNB XMST} {
        set nf [dict get $dev($name) nf]
        for {set i 0} {$i < $nf} {incr i 4} {gate_tap $name bottom $i ibias $ibias_y}
    }
    bus ibias $ibias_y [expr {$left - 0.4}] [expr {[fx XMST 0] + 0.2}]
    # Tie the bias diode drain to its gate line
    set xj [cx XMB 1]
    wire metal2 ibias [expr {$xj - 0.2}] $ibias_y [expr {$xj + 0.2}] [dict get $dev(XMB) drain_y]
    # Run vcmfb under the whole row for the output loads and the loop diode
    set vcmfb_y [expr {[gate_y XM7 bottom] - 0.06}]
    foreach name {XM7 XMC6 XM7B} {
        set nf [dict get $dev($name) nf]
        for {set i 0} {$i < $nf} {incr i 2} {gate_tap $name bottom $i vcmfb $vcmfb_y}
    }
    bus vcmfb $vcmfb_y [expr {$left + 2.0}] [expr {[fx XM7B 5] + 0.2}]
    set xj [cx XMC6 1]
    wire metal2 vcmfb [expr {$xj - 0.2}] $vcmfb_y [expr {$xj + 0.2}] [dict get $dev(XMC6) drain_y]

    # --- input pair and cascodes in the tail well ------------------------
    puts "opamp: drawing the input pair and cascodes"
    set well_top [expr {$prow_bottom - 0.9 - 1.6}]
    set ring_y [expr {$well_top - 0.5}]
    set w [finger XM1]
    set pair_nf [expr {[size XM1 nf] + [size XM2 nf] + 2}]
    set pair_y [expr {$ring_y - 1.2 - 0.55 - $w / 2.0}]
    # Cover the pair's contacts over their middle half, and the cascodes' over
    # most of them. Full contacts couple the pair's drains to its gates, tail
    # and cascode gates by tens of fF, which slows the cascodes' source pole.
    mos PAIR [type XM1] $w [size XM1 L] $pair_nf 0 $pair_y 1 1 {viadrn 50 viasrc 50 diffcov 50}
    set pair_tail [expr {$pair_y + 2.4}]
    set pair_n $pair_y
    set pair_p [expr {$pair_y - 2.4}]
    # Interleave drains as ABBA, sources shared with the tail
    set last [expr {$pair_nf - 1}]
    interleave PAIR $pair_nf $pair_tail tail $pair_n pairn inp $pair_p pairp inn
    set xa [expr {[cx PAIR 1] - 0.2}]
    set xb [expr {[cx PAIR $last] + 0.2}]
    bus tail $pair_tail $xa $xb
    bus pairn $pair_n $xa $xb
    bus pairp $pair_p $xa $xb
    set inp_y [expr {[gate_y PAIR top] + 0.06}]
    set inn_y [expr {[gate_y PAIR bottom] - 0.06}]
    bus inp $inp_y [expr {$left - 0.4}] [expr {[fx PAIR [expr {$last - 1}]] + 0.2}]
    bus inn $inn_y [expr {$left - 0.4}] [expr {[fx PAIR [expr {$last - 1}]] + 0.2}]

    # Cascodes as ABBA units of one diffusion each, dummies at the ends
    set w [finger XM1C]
    set l [size XM1C L]
    set unit_nf [expr {[size XM1C nf] / $units}]
    set cas_top [expr {[gate_y PAIR bottom] - 0.6 - 1.0}]
    set cas_y [expr {$cas_top - 0.435 - $w / 2.0}]
    set unit_span [expr {$unit_nf * ($l + 0.29) + 0.29}]
    set dummy_span [expr {2 * ($l + 0.29) + 0.29}]
    set pitch [expr {$unit_span + 1.0}]
    set count [expr {2 * $units}]
    set x0 [expr {-($count - 1) * $pitch / 2.0}]
    # Spread the four buses evenly over the finger
    set cas_pairn [expr {$cas_y + 0.375 * $w}]
    set cas_pairp [expr {$cas_y + 0.125 * $w}]
    set cas_firstn [expr {$cas_y - 0.125 * $w}]
    set cas_firstp [expr {$cas_y - 0.375 * $w}]
    for {set u 0} {$u < $count} {incr u} {
        set m [expr {$u % 4}]
        set side [expr {($m == 0 || $m == 3) ? "A" : "B"}]
        set name CAS$u
        mos $name [type XM1C] $w $l $unit_nf [expr {$x0 + $u * $pitch}] $cas_y 1 0 {viadrn 80 viasrc 80 diffcov 80}
        gate_strap $name top 0 [expr {$unit_nf - 1}]
        for {set j 0} {$j <= $unit_nf} {incr j} {
            if {$j % 2 == 0} {
                if {$side eq "A"} {contact_via $name $j $cas_pairn pairn} else {contact_via $name $j $cas_pairp pairp}
            } else {
                if {$side eq "A"} {contact_via $name $j $cas_firstn firstn} else {contact_via $name $j $cas_firstp firstp}
            }
        }
    }
    set cas_left [expr {$x0 - $unit_span / 2.0}]
    set cas_right [expr {$x0 + ($count - 1) * $pitch + $unit_span / 2.0}]
    set xa [expr {[cx CAS0 0] - 0.2}]
    set xb [expr {[cx CAS[expr {$count - 1}] $unit_nf] + 0.2}]
    foreach net {pairn pairp firstn firstp} yb [list $cas_pairn $cas_pairp $cas_firstn $cas_firstp] {
        bus $net $yb $xa $xb
    }
    rect metal1 [fx CAS0 0] [expr {[gate_y CAS0 top] - 0.115}] \
        [fx CAS[expr {$count - 1}] [expr {$unit_nf - 1}]] [expr {[gate_y CAS0 top] + 0.115}]
    set dl [expr {$cas_left - 1.0 - $dummy_span / 2.0}]
    set dr [expr {$cas_right + 1.0 + $dummy_span / 2.0}]
    mos CASDL [type XM1C] $w $l 2 $dl $cas_y 1 0
    mos CASDR [type XM1C] $w $l 2 $dr $cas_y 1 0
    # Tie cascode dummies to the tail ring beside them
    set tail_left [expr {$dl - $dummy_span / 2.0 - 1.2}]
    set tail_right [expr {$dr + $dummy_span / 2.0 + 1.2}]
    foreach name {CASDL CASDR} {
        set gt [expr {[gate_y $name top] + 0.115}]
        rect metal1 [expr {[cx $name 0] - 0.115}] [bottom $name] [expr {[cx $name 2] + 0.115}] $gt
    }
    rect metal1 $tail_left [expr {$cas_y - 0.5}] [cx CASDL 0] [expr {$cas_y + 0.5}]
    rect metal1 [cx CASDR 2] [expr {$cas_y - 0.5}] $tail_right [expr {$cas_y + 0.5}]

    # Ring the tail well with its own tap, tied to the tail
    set ring_bottom [expr {[bottom CAS0] - 0.8}]
    set pair_half [expr {($pair_nf * ([size XM1 L] + 0.29) + 0.29) / 2.0 + 2.0}]
    if {$tail_right < $pair_half} {set tail_right $pair_half; set tail_left [expr {-$pair_half}]}
    ring n $tail_left $ring_y $tail_right $ring_bottom
    rect nwell [expr {$tail_left - 0.6}] [expr {$ring_y + 0.6}] [expr {$tail_right + 0.6}] [expr {$ring_bottom - 0.6}]
    set tail_well_bottom [expr {$ring_bottom - 0.6}]

    # Join the tail source to the pair with columns through the ring
    foreach i {8 24 40 50 66 82} {
        set x [fx XMT $i]
        column tail $x $pair_tail [dict get $dev(XMT) drain_y]
        via2 $x [dict get $dev(XMT) drain_y] tail
        via1 $x $ring_y tail
        via2 $x $ring_y tail
    }
    # Join pair drains to cascode sources, the columns mirrored about the axis
    set cas_a [expr {[cx CAS0 0] + 1.0}]
    set cas_pitch [expr {2.0 * -$cas_a / 6.0}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$cas_a + ($k + 0.25) * $cas_pitch}]
        column pairn $x $cas_pairn $pair_n
        via2 $x $pair_n pairn
        set x [expr {$cas_a + ($k + 0.75) * $cas_pitch}]
        column pairp $x $cas_pairp $pair_p
        via2 $x $pair_p pairp
    }

    # --- NMOS rows ---------------------------------------------------------
    puts "opamp: drawing the NMOS rows"
    # Second stage as two ABBA rows, the lower one with its halves swapped
    # Two rows keep the schematic's finger width. Their firstp gates face each
    # other across the gap, and each row takes half of XM6 and of XM6B.
    set w [finger XM6]
    set l [size XM6 L]
    if {[size XM6 nf] % 2 || [size XM6B nf] != [size XM6 nf]} {
        error "XM6 and XM6B need one even finger count to share two rows"
    }
    set n1_nf [expr {([size XM6 nf] + [size XM6B nf]) / 2 + 2}]
    set last [expr {$n1_nf - 1}]
    set y [expr {$tail_well_bottom - 1.2 - 2.52 - $w / 2.0}]
    set second_outp {}
    set second_outn {}
    # Put the upper half's output and the lower half's gate on one side
    # Row 0 has outp above and outn below, row 1 the reverse, and each row's
    # gate bus levels are kept by net as gate(ROW,NET).
    foreach r {0 1} upper {p n} lower {n p} {
        set name SECOND_$r
        mos $name [type XM6] $w $l $n1_nf 0 $y
        set y_vss [dict get $dev($name) y]
        interleave $name $n1_nf $y_vss vss [expr {$y_vss + 1.3}] out$upper first$lower \
            [expr {$y_vss - 1.3}] out$lower first$upper
        lappend second_out$upper [expr {$y_vss + 1.3}]
        lappend second_out$lower [expr {$y_vss - 1.3}]
        set gate($r,first$lower) [expr {[gate_y $name top] + 0.06}]
        set gate($r,first$upper) [expr {[gate_y $name bottom] - 0.06}]
        foreach net [list first$lower first$upper] {
            bus $net $gate($r,$net) [expr {[fx $name 0] + 0.5}] [expr {[fx $name $last] - 0.5}]
        }
        bus vss $y_vss [expr {$left - 0.3}] [expr {$right + 0.3}]
        via1 $left $y_vss vss
        via1 $right $y_vss vss
        set y [expr {$y_vss - $w - 1.4}]
    }
    set n1_firstn $gate(0,firstn)
    set n1_firstp $gate(0,firstp)
    set n1_firstn_b $gate(1,firstn)
    set n1_firstp_b $gate(1,firstp)
    # Join the facing firstp buses into one
    wire metal2 firstp [expr {[fx SECOND_0 0] + 0.5}] [expr {$n1_firstp_b - 0.2}] \
        [expr {[fx SECOND_0 $last] - 0.5}] [expr {$n1_firstp + 0.2}]
    set xa [expr {[cx SECOND_0 1] - 0.2}]
    set n1_outp [lindex $second_outp 0]
    set n1_outn [lindex $second_outn 0]
    set outp_left [expr {min([cx XM7 1] - 0.2, $xa)}]
    foreach y $second_outp {bus outp $y $outp_left [expr {$right + 1.5}]}
    foreach y $second_outn {bus outn $y $xa [expr {$right + 1.5}]}
    # Join the rows' outputs beside them
    foreach net {outp outn} x [list [expr {$right - 5.0}] [expr {$right - 6.0}]] ys [list $second_outp $second_outn] {
        column $net $x [lindex $ys 1] [lindex $ys 0] 1
        via2 $x [lindex $ys 0] $net
    }
    # Bring the output loads down to the output buses
    column outp [cx XM7 1] $n1_outp [dict get $dev(XM7) drain_y]
    via2 [cx XM7 1] [dict get $dev(XM7) drain_y] outp
    set xo [cx XM7B 5]
    column outn $xo $n1_outn [dict get $dev(XM7B) drain_y]
    via2 $xo [dict get $dev(XM7B) drain_y] outn

    # Separate the rows with substrate taps tied to the ring
    set tap1_y [expr {$n1_firstn_b - 0.2 - 0.9}]
    tap p [expr {$left + 0.085}] $tap1_y [expr {$right - 0.085}] $tap1_y

    # Sinks as ABBA units between the two first-stage loads, in two rows
    # Two rows keep the schematic's finger widths, which choose the kit's
    # model bins. The lower row mirrors the upper one's pattern, and each load
    # is split between the rows.
    set w [finger XM3S]
    set l [size XM3S L]
    set sink_rows 2
    set unit_nf [expr {[size XM3S nf] / ($units * $sink_rows)}]
    if {$unit_nf * $units * $sink_rows != [size XM3S nf]} {error "XM3S has no whole fingers per unit"}
    set w3 [finger XM3]
    set l3 [size XM3 L]
    set nf3 [size XM3 nf]
    set parts [list [expr {($nf3 + 1) / 2}] [expr {$nf3 / 2}]]
    set unit_span [expr {$unit_nf * ($l + 0.29) + 0.29}]
    set pitch [expr {$unit_span + 1.0}]
    set x0 [expr {-($count - 1) * $pitch / 2.0}]
    set sink_left [expr {$x0 - $unit_span / 2.0 + 0.145 - 0.2}]
    set sink_right [expr {-$sink_left}]
    set row_top [expr {$tap1_y - 0.3 - 0.75 - 0.16 - 0.4}]
    set sink_tops {}
    set sink_buses {}
    set sink_gates {}
    set row_taps {}
    for {set r 0} {$r < $sink_rows} {incr r} {
        lappend sink_tops $row_top
        set s1 [expr {$row_top - 0.6}]
        set s2 [expr {$row_top - 1.6}]
        set s3 [expr {$row_top - 2.6}]
        set s4 [expr {$row_top - 3.6}]
        lappend sink_buses [list $s1 $s2 $s3 $s4]
        for {set u 0} {$u < $count} {incr u} {
            set m [expr {$u % 4}]
            set side [expr {(($m == 0 || $m == 3) ^ $r) ? "A" : "B"}]
            set name SINK${r}_$u
            mos $name [type XM3S] $w $l $unit_nf [expr {$x0 + $u * $pitch}] [expr {$row_top - $w / 2.0}] 1 0
            for {set j 0} {$j <= $unit_nf} {incr j} {
                if {$j % 2 == 0} {
                    if {$side eq "A"} {contact_via $name $j $s3 sinkn} else {contact_via $name $j $s4 sinkp}
                } else {
                    if {$side eq "A"} {contact_via $name $j $s1 firstn} else {contact_via $name $j $s2 firstp}
                }
            }
        }
        set last_unit SINK${r}_[expr {$count - 1}]
        set sink_gate [gate_y SINK${r}_0 top]
        lappend sink_gates $sink_gate
        rect metal1 [fx SINK${r}_0 0] [expr {$sink_gate - 0.115}] [fx $last_unit [expr {$unit_nf - 1}]] [expr {$sink_gate + 0.115}]
        # Loads at both ends, mirrored, their inner edges 2 um from the sinks
        # Their contacts are covered over the middle half only. Full contacts
        # couple the drains to the gate strap, and so the plates of XCF1 and
        # XCF2, by about 1 fF more on each load.
        set nf_part [lindex $parts $r]
        set span3 [expr {$nf_part * ($l3 + 0.29) + 0.29}]
        set a XM3_$r
        set b XM4_$r
        set cover {viadrn 50 viasrc 50 diffcov 50}
        mos $a [type XM3] $w3 $l3 $nf_part [expr {$sink_left - 2.0 - $span3 / 2.0}] [expr {$row_top - $w3 / 2.0}] 1 0 $cover
        mos $b [type XM4] $w3 $l3 $nf_part [expr {$sink_right + 2.0 + $span3 / 2.0}] [expr {$row_top - $w3 / 2.0}] 1 0 $cover
        gate_strap $a top 0 [expr {$nf_part - 1}]
        gate_strap $b top 0 [expr {$nf_part - 1}]
        # Drains on odd contacts counted from the sink side, on buses inside the cover
        set drain_y [expr {$row_top - 1.95}]
        for {set j 0} {$j <= $nf_part} {incr j} {
            set jl [expr {$nf_part - $j}]
            if {$j % 2 == 1} {
                contact_via $a $jl $drain_y firstn
                contact_via $b $j $drain_y firstp
            } else {
                contact_via $a $jl $s4 vss
                contact_via $b $j $s3 vss
            }
        }
        # Jog the load drains up to the sinks' drain buses in the gaps
        set jog_a [expr {$sink_left - 1.0}]
        set jog_b [expr {$sink_right + 1.0}]
        bus firstn $drain_y [expr {[cx $a 0] - 0.2}] [expr {$jog_a + 0.2}]
        bus firstp $drain_y [expr {$jog_b - 0.2}] [expr {[cx $b $nf_part] + 0.2}]
        wire metal2 firstn [expr {$jog_a - 0.2}] $drain_y [expr {$jog_a + 0.2}] $s1
        wire metal2 firstp [expr {$jog_b - 0.2}] $drain_y [expr {$jog_b + 0.2}] $s2
        bus firstn $s1 [expr {$jog_a - 0.2}] $sink_right
        bus firstp $s2 $sink_left [expr {$jog_b + 0.2}]
        bus sinkn $s3 [expr {$left + 3.0}] $sink_right
        bus sinkp $s4 $sink_left $sink_right
        # Strap the load sources to the ring on metal1, clear of the sense pins
        bus vss $s4 [expr {$left + 1.8}] [expr {[cx $a $nf_part] + 0.2}]
        bus vss $s3 [expr {[cx $b 0] - 0.2}] [expr {$right - 1.8}]
        via1 [expr {$left + 2.0}] $s4 vss
        via1 [expr {$right - 2.0}] $s3 vss
        rect metal1 $left [expr {$s4 - 0.17}] [expr {$left + 2.17}] [expr {$s4 + 0.17}]
        rect metal1 [expr {$right - 2.17}] [expr {$s3 - 0.17}] $right [expr {$s3 + 0.17}]
        set bottom_row [expr {$row_top - max($w, $w3)}]
        if {$r < $sink_rows - 1} {
            # Separate the rows with a substrate tap
            set y [expr {$bottom_row - 1.005}]
            tap p [expr {$left + 0.085}] $y [expr {$right - 0.085}] $y
            lappend row_taps $y
            set row_top [expr {$y - 0.3 - 0.75 - 0.16 - 0.4}]
        }
    }
    lassign [lindex $sink_buses 0] s1 s2 s3 s4
    lassign [lindex $sink_buses end] s1b s2b s3b s4b
    # Tie the cascode drains to the second-stage gates and the sinks
    set first_pitch [expr {2.0 * -$cas_a / 5.0}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$cas_a + ($k + 0.2) * $first_pitch}]
        column firstn $x $s1b $cas_firstn
        via2 $x $s1 firstn
        via2 $x $n1_firstn firstn
        via2 $x $n1_firstn_b firstn
        via2 $x $cas_firstn firstn
        set xp [expr {$cas_a + ($k + 0.8) * $first_pitch}]
        column firstp $xp $s2b $cas_firstp
        via2 $xp $s2 firstp
        via2 $xp $n1_firstp firstp
        via2 $xp $cas_firstp firstp
    }

    set tap2_y [expr {$bottom_row - 0.8 - 0.205}]


    # --- common-mode loop and replica row ----------------------------------
    puts "opamp: drawing the common-mode loop devices"
    set n3_top [expr {$tap2_y - 0.205 - 1.2}]
    set xw [expr {$left + 6.0}]
    set wc [finger XMC1]
    set span_c [expr {[size XMC1 nf] * ([size XMC1 L] + 0.29) + 0.29}]
    set xc1 [expr {$xw + $span_c + 1.0}]
    mos XMC2 [type XMC2] $wc [size XMC2 L] [size XMC2 nf] $xw [expr {$n3_top - $wc / 2.0}] 0 1
    mos XMC1 [type XMC1] $wc [size XMC1 L] [size XMC1 nf] $xc1 [expr {$n3_top - $wc / 2.0}] 0 1
    set wn [finger XMC3]
    mos XMC3 [type XMC3] $wn [size XMC3 L] [size XMC3 nf] [expr {$xc1 + $span_c / 2.0 + 4.6}] [expr {$n3_top - $wn / 2.0}] 0 1
    set w5 [finger XMC5]
    mos XMC5 [type XMC5] $w5 [size XMC5 L] [size XMC5 nf] [expr {$xc1 + $span_c / 2.0 + 9.0}] [expr {$n3_top - $w5 / 2.0}] 0 1
    mos XMC4 [type XMC4] $wn [size XMC4 L] [size XMC4 nf] [expr {$xc1 + $span_c / 2.0 + 13.6}] [expr {$n3_top - $wn / 2.0}] 0 1
    # Centre the replica under the nbias source's drain
    set x_nbias [cx XMNB 1]
    set wr [finger XMNR]
    mos XMNR [type XMNR] $wr [size XMNR L] [size XMNR nf] $x_nbias [expr {$n3_top - $wr / 2.0}] 0 1
    foreach name {XMC2 XMC1 XMC3 XMC5 XMC4 XMNR} {
        gate_strap $name bottom 0 [expr {[dict get $dev($name) nf] - 1}]
    }
    # Tie sources up: NMOS to the substrate tap, sense pair to its well tap
    foreach name {XMC3 XMC4 XMC5} {
        set sources {}
        for {set j 0} {$j <= [dict get $dev($name) nf]} {incr j 2} {lappend sources $j}
        source_up $name $sources [expr {$tap2_y - 0.1}]
    }
    set ctap_y [expr {$n3_top + 0.75}]
    set sources {}
    for {set j 0} {$j <= [size XMC1 nf]} {incr j 2} {lappend sources $j}
    source_up XMC1 $sources [expr {$ctap_y - 0.1}]
    source_up XMC2 $sources [expr {$ctap_y - 0.1}]
    set well_left [expr {$xw - $span_c / 2.0 - 1.2}]
    set well_right [expr {$xc1 + $span_c / 2.0 + 0.7}]
    tap n [expr {$well_left + 0.7}] $ctap_y [expr {$well_right - 0.7}] $ctap_y
    rect nwell $well_left [expr {$ctap_y + 0.45}] $well_right [expr {$n3_top - $wc - 1.0}]

    # Slow path: XMCL, XMCS, XMS4 and XMS3 on the substrate, XMS2 and XMS1 in a well on stail
    set xs1 [expr {$lane - 2.0}]
    set xs2 [expr {$xs1 - 3.48}]
    set xs3 [expr {$xs2 - 5.0}]
    set xs4 [expr {$xs3 - 5.08}]
    set xcs [expr {$xs4 - 3.33 - 0.4}]
    set span_cl [expr {[size XMCL nf] * ([size XMCL L] + 0.29) + 0.29}]
    set xcl [expr {$xcs - 3.0 - $span_cl / 2.0}]
    foreach {name x} [list XMS1 $xs1 XMS2 $xs2 XMS3 $xs3 XMS4 $xs4 XMCS $xcs XMCL $xcl] {
        set w [finger $name]
        mos $name [type $name] $w [size $name L] [size $name nf] $x [expr {$n3_top - $w / 2.0}] 0 1
        gate_strap $name bottom 0 [expr {[size $name nf] - 1}]
    }
    # Tie sources up: XMS1 left, XMS2 right, the NMOS on their inner sides
    source_up XMS1 {0} [expr {$ctap_y - 0.1}]
    source_up XMS2 {1} [expr {$ctap_y - 0.1}]
    source_up XMS3 {0} [expr {$tap2_y - 0.1}]
    source_up XMS4 {1} [expr {$tap2_y - 0.1}]
    set sources {}
    for {set j 0} {$j <= [size XMCL nf]} {incr j 2} {lappend sources $j}
    source_up XMCL $sources [expr {$tap2_y - 0.1}]
    # Join slowsrc: XMCS sources to the limit's drains on an m2 bus high in the row
    set src_y [expr {$n3_top - 0.65}]
    foreach j {0 2} {contact_via XMCS $j $src_y slowsrc}
    for {set j 1} {$j <= [size XMCL nf]} {incr j 2} {contact_via XMCL $j $src_y slowsrc}
    bus slowsrc $src_y [expr {[cx XMCL 1] - 0.2}] [expr {[cx XMCS 2] + 0.2}]
    set slow_left [expr {[cx XMS2 0] - 0.9}]
    set slow_right [expr {$lane + 0.9}]
    tap n [expr {$slow_left + 0.7}] $ctap_y $lane $ctap_y
    rect nwell $slow_left [expr {$ctap_y + 0.45}] $slow_right [expr {$n3_top - [finger XMS1] - 1.0}]
    # Break the substrate tap around both wells
    tap p [expr {$left + 0.085}] $tap2_y [expr {$well_left - 0.4}] $tap2_y
    tap p [expr {$well_right + 0.4}] $tap2_y [expr {$slow_left - 0.4}] $tap2_y
    # Diodes
    diode XMC3 1
    diode XMC4 1
    diode XMNR 1
    # Drains on m2 at the device centre
    foreach name {XMC2 XMC1 XMC3 XMC5 XMC4} net {crefd csensed csensed vcmfb crefd} {
        set yc [dict get $dev($name) y]
        set nf [dict get $dev($name) nf]
        for {set j 1} {$j <= $nf} {incr j 2} {contact_via $name $j $yc $net}
        bus $net $yc [expr {[cx $name 1] - 0.2}] [expr {[cx $name [expr {$nf - ($nf % 2 == 0 ? 1 : 0)}]] + 0.2}]
    }
    set c_y [expr {[gate_y XMC1 bottom] - 0.8}]
    set r_y [expr {$c_y - 0.8}]
    # Join csensed: XMC1 and XMC3 drains, XMC5 gate
    foreach name {XMC1 XMC3} {
        # Keep the stub clear of the gate via beside it
        set x [expr {[cx $name 1] + 0.15}]
        wire metal2 csensed [expr {$x - 0.2}] $c_y [expr {$x + 0.2}] [dict get $dev($name) y]
    }
    set x5 [fx XMC5 0]
    set g5 [gate_y XMC5 bottom]
    rect metal1 [expr {$x5 - 0.17}] $c_y [expr {$x5 + 0.17}] $g5
    via1 $x5 $c_y csensed
    bus csensed $c_y [expr {[cx XMC1 1] - 0.2}] [expr {$x5 + 0.2}]
    # Join crefd: XMC2 and XMC4 drains
    foreach name {XMC2 XMC4} {
        set x [expr {[cx $name 1] + 0.15}]
        wire metal2 crefd [expr {$x - 0.2}] $r_y [expr {$x + 0.2}] [dict get $dev($name) y]
    }
    bus crefd $r_y [expr {[cx XMC2 1] - 0.2}] [expr {[cx XMC4 1] + 0.2}]
    # Take vcm to the left edge from the reference gate
    set vcm_y [gate_via XMC2 bottom 0 vcm]
    bus vcm $vcm_y [expr {$left - 0.4}] [fx XMC2 0]
    # Bring the loop control current up to vcmfb
    set x [cx XMC5 1]
    column vcmfb $x [dict get $dev(XMC5) y] $vcmfb_y
    via2 $x $vcmfb_y vcmfb
    # Bring ctail down from its source to the well tap, clear of the loadgate column
    set x [expr {$xw + 1.0}]
    via1 $x $ctap_y ctail
    column ctail $x $ctap_y [dict get $dev(XMCT) drain_y]
    via2 $x [dict get $dev(XMCT) drain_y] ctail
    bus ctail [dict get $dev(XMCT) drain_y] [expr {$x - 0.2}] [cx XMCT 1]
    # Pick where vcm rises from its bus to the slow path's track
    set vcm_x [expr {$left + 1.8}]

    # Join slowd: the diode XMS3 to XMS2 in metal1, its gate strap on to XMS4
    diode XMS3 1
    set ys [dict get $dev(XMS3) y]
    rect metal1 [expr {[cx XMS3 1] - 0.115}] [expr {$ys - 0.15}] [expr {[cx XMS2 0] + 0.115}] [expr {$ys + 0.15}]
    set pad [expr {[size XMS3 L] / 2.0 - 0.02}]
    set gs [gate_y XMS3 bottom]
    rect metal1 [expr {[fx XMS4 0] - $pad}] [expr {$gs - 0.115}] [expr {[fx XMS3 0] + $pad}] [expr {$gs + 0.115}]
    # Join slow: XMS1 and XMS4 drains, XMCS gate, on a bus at the crefd level
    set slow_y $r_y
    contact_via XMS1 1 [dict get $dev(XMS1) y] slow
    wire metal2 slow [expr {[cx XMS1 1] - 0.2}] $slow_y [expr {[cx XMS1 1] + 0.2}] [dict get $dev(XMS1) y]
    contact_via XMS4 0 [dict get $dev(XMS4) y] slow
    wire metal2 slow [expr {[cx XMS4 0] - 0.2}] $slow_y [expr {[cx XMS4 0] + 0.2}] [dict get $dev(XMS4) y]
    set yg [gate_via XMCS bottom 0 slow]
    wire metal2 slow [expr {[fx XMCS 0] - 0.2}] $slow_y [expr {[fx XMCS 0] + 0.2}] $yg
    bus slow $slow_y [expr {[fx XMCS 0] - 0.2}] [expr {$lane + 0.2}]
    # Take the slow control current up to vcmfb, from low in the row
    set x [cx XMCS 1]
    set yd [expr {[bottom XMCS] + 0.55}]
    contact_via XMCS 1 $yd vcmfb
    via2 $x $yd vcmfb
    column vcmfb $x $yd $vcmfb_y 0
    via2 $x $vcmfb_y vcmfb
    bus vcmfb $vcmfb_y [expr {[fx XM7B 5] - 0.2}] [expr {$x + 0.2}]
    # Bring stail down the right lane from its source to the slow well tap
    via2 $lane [dict get $dev(XMST) drain_y] stail
    column stail $lane $ctap_y [dict get $dev(XMST) drain_y] 0
    via1 $lane $ctap_y stail
    via2 $lane $ctap_y stail
    # Replica: nbias on the drains, nrep on the sources
    set nb_y [expr {[dict get $dev(XMNR) y] - 1.2}]
    set nr_y [expr {[dict get $dev(XMNR) y] + 1.2}]
    set nf [size XMNR nf]
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2} {contact_via XMNR $j $nb_y nbias} else {contact_via XMNR $j $nr_y nrep}
    }
    bus nbias $nb_y [expr {min([cx XMNR 1], $x_nbias) - 0.2}] [expr {max([cx XMNR [expr {$nf - 1 + $nf % 2}]], $x_nbias) + 0.2}]
    bus nrep $nr_y [expr {[cx XMNR 0] - 0.2}] [expr {[cx XMNR [expr {$nf - $nf % 2}]] + 0.2}]
    set x $x_nbias
    column nbias $x $nb_y [dict get $dev(XMNB) drain_y]
    via2 $x [dict get $dev(XMNB) drain_y] nbias
    foreach y $sink_gates {
        via1 $x $y nbias
        via2 $x $y nbias
    }

    # Zero devices and their bias copy, left of the replica
    # Their gates face the tap above, where the zgate bus runs clear of the
    # row's other buses.
    set zgate_y [expr {$n3_top + 0.75}]
    set x [expr {[cx XMNR 0] - 2.5}]
    foreach name {XMZB2 XMZB1 XMZ2 XMZ1} {
        set nf [size $name nf]
        set l [size $name L]
        set w [finger $name]
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set x [expr {$x - $span / 2.0}]
        mos $name [type $name] $w $l $nf $x [expr {$n3_top - $w / 2.0}] 1 0
        gate_strap $name top 0 [expr {$nf - 1}]
        set x [expr {$x - $span / 2.0 - 2.0}]
    }
    set zero_left [expr {[cx XMZ1 0] - 1.0}]
    # Join zcopy: the two diodes in series
    diode XMZB2 1 top
    diode XMZB1 1 top
    set y [expr {[top XMZB2] - 1.0}]
    contact_via XMZB2 0 $y zcopy
    contact_via XMZB1 1 $y zcopy
    bus zcopy $y [expr {[cx XMZB1 1] - 0.2}] [expr {[cx XMZB2 0] + 0.2}]
    # Join zgate: the zero devices' gates, the diode and the copy source's drain
    foreach name {XMZ1 XMZ2} {
        for {set i 0} {$i < [size $name nf]} {incr i 2} {gate_tap $name top $i zgate $zgate_y}
    }
    gate_tap XMZB2 top 0 zgate $zgate_y
    set x_zgate [cx XMZS 1]
    bus zgate $zgate_y [expr {[fx XMZ1 0] - 0.2}] [expr {$x_zgate + 0.2}]
    column zgate $x_zgate $zgate_y [dict get $dev(XMZS) drain_y]
    via2 $x_zgate [dict get $dev(XMZS) drain_y] zgate
    # Drains to the first-stage outputs, sources down to the Miller tracks
    set zero_columns [dict create]
    foreach name {XMZ1 XMZ2} drain {firstn firstp} source {zerop zeron} ys [list $s1b $s2b] {
        set nf [size $name nf]
        set yd [expr {[dict get $dev($name) y] + 0.8}]
        set yz [expr {[dict get $dev($name) y] - 0.8}]
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2} {contact_via $name $j $yd $drain} else {contact_via $name $j $yz $source}
        }
        bus $drain $yd [expr {[cx $name 1] - 0.2}] [expr {[cx $name [expr {$nf - 1 + $nf % 2}]] + 0.2}]
        bus $source $yz [expr {[cx $name 0] - 0.2}] [expr {[cx $name [expr {$nf - $nf % 2}]] + 0.2}]
        set x [cx $name 1]
        column $drain $x $yd $ys
        via2 $x $ys $drain
        dict set zero_columns $source [list [cx $name [expr {$nf - $nf % 2}]] $yz]
    }

    set tap3_y [expr {min($r_y, [bottom XMNR] - 0.8) - 1.0}]
    tap p [expr {$left + 0.085}] $tap3_y [expr {$right - 0.085}] $tap3_y
    # Tie the bias copy's sources down to this tap
    source_down XMZB1 {0 2} [expr {$tap3_y + 0.1}]
    # Strap the middle of the broken tap above down to this one, since the wells cut it off the ring
    foreach x [list [expr {[cx XMC4 1] + 3.0}] [expr {$zero_left - 3.0}]] {
        rect metal1 [expr {$x - 0.3}] $tap3_y [expr {$x + 0.3}] $tap2_y
    }

    # --- resistors with the capacitors above them -------------------------
    puts "opamp: drawing the resistors and capacitors"
    set band_top [expr {$tap3_y - 2.0}]
    set band_base [expr {$band_top + 1.0}]
    # Pack the resistor groups from the left
    # A chain joins its segments alternately at the bottom and the top, from
    # the bottom, so a tap between two resistors of a chain needs an even
    # count of segments before it.
    set groups {
        {parallel XRS3A XRS3B XRS3C XRS3D}
        {chain XRNR1 XRNR2}
        {chain XRPT XRPB}
        {chain XRF1 XRF2}
        {chain XRS1 XRS2}
        {parallel XRS4A XRS4B XRS4C XRS4D}
    }
    set x [expr {$left + 4.0}]
    set lmax 0
    foreach group $groups {
        set kind [lindex $group 0]
        set segments {}
        set first [dict create]
        foreach name [lrange $group 1 end] {
            set r [dict get $res_sizes $name]
            set l [dict get $r l]
            if {$l > $lmax} {set lmax $l}
            dict set first $name [llength $segments]
            for {set k 0} {$k < [dict get $r n]} {incr k} {lappend segments [list $name $k [dict get $r w] $l]}
        }
        set width [lindex [lindex $segments 0] 2]
        if {$width eq "1p41"} {set pitch 1.89} else {set pitch 0.83}
        set heads {}
        foreach segment $segments {
            lassign $segment name k width l
            if {$width ne [lindex [lindex $segments 0] 2]} {error "opamp: $name is not as wide as its group"}
            set yc [expr {$band_top - 2.05 - $l / 2.0}]
            set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
            dict set p l $l
            dict set p guard 0
            place ${name}_$k sky130_fd_pr__res_high_po_$width $p $x $yc
            lappend heads [list $x [expr {$yc + $l / 2.0 + 1.0}] [expr {$yc - $l / 2.0 - 1.0}]]
            set x [expr {$x + $pitch}]
        }
        # Join heads: all in parallel, or alternately bottom and top in series
        set count [llength $heads]
        for {set k 0} {$k < $count - 1} {incr k} {
            set a [lindex $heads $k]
            set b [lindex $heads [expr {$k + 1}]]
            if {$kind eq "parallel" || $k % 2 == 0} {
                set yh [expr {max([lindex $a 2], [lindex $b 2])}]
                rect metal1 [lindex $a 0] [expr {$yh - 0.5}] [lindex $b 0] [expr {$yh + 0.5}]
            }
            if {$kind eq "parallel" || $k % 2 == 1} {
                set yh [lindex $a 1]
                rect metal1 [lindex $a 0] [expr {$yh - 0.5}] [lindex $b 0] [expr {$yh + 0.5}]
            }
        }
        set dev([lindex $group 1]) [dict create kind $kind heads $heads first $first]
        set x [expr {$x + 2.0}]
    }
    set band_right [expr {$x - 2.0}]
    set band_bottom [expr {$band_top - 4.1 - $lmax}]

    # Bring each resistor end out: group, end, net
    # start and end are the chain's ends, after the tap behind a resistor of
    # the chain, top and bottom the joined heads of a parallel group. A
    # parallel group leaves from its outer head.
    set ends {
        XRS3A top sinkn
        XRS3A bottom vss
        XRNR1 start nrep
        XRNR1 end vss
        XRPT start vdd
        XRPT after pcas
        XRPT end vss
        XRF1 start firstn
        XRF1 after loadgate
        XRF1 end firstp
        XRS1 start sensep
        XRS1 after sense
        XRS1 end sensen
        XRS4A top sinkp
        XRS4A bottom vss
    }
    set starts {}
    set vss_low {}
    set vss_high {}
    foreach {group where net} $ends {
        set heads [dict get $dev($group) heads]
        set count [llength $heads]
        switch $where {
            top {set k [expr {[lindex $heads 0 0] < 0 ? 0 : $count - 1}]; set side top}
            bottom {set k -1; set side bottom}
            start {set k 0; set side top}
            end {set k [expr {$count - 1}]; set side [expr {$count % 2 ? "bottom" : "top"}]}
            after {
                set k [expr {[dict get $dev($group) first [lindex [dict keys [dict get $dev($group) first]] 1]] - 1}]
                if {$k % 2 == 0} {error "opamp: the tap behind $group falls on a bottom join"}
                set side top
            }
        }
        if {$k < 0} {
            # Tie every bottom head of a parallel group
            foreach h $heads {lappend vss_low [lindex $h 0] [lindex $h 2]}
            continue
        }
        lassign [lindex $heads $k] xh ytop ybottom
        if {$net eq "vss"} {
            if {$side eq "top"} {lappend vss_high $xh $ytop} else {lappend vss_low $xh $ybottom}
            continue
        }
        if {$side ne "top"} {error "opamp: $net leaves $group at the bottom"}
        via1 $xh $ytop $net
        wire metal2 $net [expr {$xh - 0.2}] $ytop [expr {$xh + 0.2}] $band_base
        lappend starts [list $net $xh m2]
    }

    # Hang the first capacitor row from the band and the slow-path capacitor below it
    set cap_top [expr {$band_top - 2.6}]
    set row_depth 0
    dict for {name c} $cap_sizes {
        if {$name ne "XCSL"} {set row_depth [expr {max($row_depth, [dict get $c l])}]}
    }
    set slow_top [expr {$cap_top - $row_depth - 3.0}]
    set slow_side [dict get [dict get $cap_sizes XCSL] w]
    set ring_low [expr {min($band_bottom - 1.2, $slow_top - [dict get [dict get $cap_sizes XCSL] l] - 2.0)}]

    # Tie grounded ends to the ring below and the tap above
    foreach {xh yh} $vss_low {
        rect metal1 [expr {$xh - 0.4}] $ring_low [expr {$xh + 0.4}] $yh
    }
    foreach {xh yh} $vss_high {
        rect metal1 [expr {$xh - 0.4}] $yh [expr {$xh + 0.4}] $tap3_y
    }

    # Set the tracks' heights above the tap, 1.5 um apart except within a pair
    # The common-mode nets sit between quiet ones, and each pair's halves see
    # the same neighbours. At 1 um, sense and loadgate took 12 fF across the
    # common-mode loop and loadgate 6 fF from zerop alone.
    set tracks [dict create]
    foreach {net k} {sense 1.0 nrep 4.0 loadgate 7.0 vcm 10.0 zerop 12.0 zeron 13.0 sensep 14.5 sensen 15.5} {
        dict set tracks $net [expr {$tap3_y + $k}]
    }
    set reach [dict create]
    set landing [dict create firstn $s1b firstp $s2b outp $n1_outp outn $n1_outn \
        sinkn $s3 sinkp $s4 vdd 0.0 pcas [gate_y CAS0 top]]

    # Keep the plate leads off every column that will rise through the rows
    set taken {}
    foreach start $starts {lappend taken [list [lindex $start 1] [lindex $start 0]]}
    lappend taken [list [fx XMC1 [expr {[size XMC1 nf] - 1}]] sense] [list [fx XMS1 0] sense] \
        [list $vcm_x vcm] [list [fx XMS2 0] vcm] [list [cx XMNR 0] nrep] \
        [list [expr {$right - 1.2}] sensep]
    foreach name {XM3_0 XM4_0} finger [list [expr {[dict get $dev(XM3_0) nf] - 3}] 2] {
        lappend taken [list [fx $name $finger] loadgate]
    }
    lappend taken [list [fx XMCL 1] loadgate]
    dict for {net point} $zero_columns {lappend taken [list [lindex $point 0] $net]}

    # Place the capacitors over the band, plates under the heads' reach
    # Each plate lead starts at its inset from the plate's side and moves to
    # the nearest place clear of the columns.
    set cap_plan {
        XCF1 2.0 2.0
        XCC1 1.0 2.0
        XCS1 2.0 2.0
        XCS2 2.0 2.0
        XCC2 1.0 1.0
        XCF2 4.0 1.0
    }
    # Keep leads that land on a bus within its ends
    set spans [dict create firstn [list $jog_a $sink_right] firstp [list $sink_left $jog_b] \
        outp [list $outp_left $right] outn [list [cx SECOND_0 1] $right]]
    set x [expr {$left + 1.5}]
    foreach {name inset_top inset_bottom} $cap_plan {
        set c [dict get $cap_sizes $name]
        set cw [dict get $c w]
        set cl [dict get $c l]
        set topnet [dict get $c top]
        set botnet [dict get $c bottom]
        set lo [expr {$x + 0.8}]
        set hi [expr {$x + $cw - 0.8}]
        # Lead the top plate out on m4 from its landing, then drop to m3
        set xt [clear_x [expr {$x + $inset_top}] $lo $hi $topnet $band_base [reach_y $topnet $tracks $landing] $taken]
        lappend taken [list $xt $topnet]
        mim $name $cw $cl $x [expr {$cap_top - $cl}] $xt
        rect metal4 [expr {$xt - 0.3}] [expr {$cap_top - 0.9}] [expr {$xt + 0.3}] $band_base
        via3 $xt $band_base $topnet
        lappend starts [list $topnet $xt m4]
        # Lead the bottom plate out on m3
        if {[dict exists $spans $botnet]} {
            lassign [dict get $spans $botnet] a b
            set lo [expr {max($lo, $a + 0.3)}]
            set hi [expr {min($hi, $b - 0.3)}]
        }
        set xb [clear_x [expr {$x + $cw - $inset_bottom}] $lo $hi $botnet $band_base [reach_y $botnet $tracks $landing] $taken]
        lappend taken [list $xb $botnet]
        wire metal3 $botnet [expr {$xb - 0.3}] [expr {$cap_top - 1.0}] [expr {$xb + 0.3}] $band_base
        lappend starts [list $botnet $xb m3]
        set x [expr {$x + $cw + 3.0}]
    }
    # Place the slow-path capacitor below, its top plate lead on the right lane
    set c [dict get $cap_sizes XCSL]
    set xs [expr {$lane + 1.4 - $slow_side}]
    mim XCSL $slow_side [dict get $c l] $xs [expr {$slow_top - [dict get $c l]}] $lane
    rect metal4 [expr {$lane - 0.3}] [expr {$slow_top - 0.9}] [expr {$lane + 0.3}] $band_base
    via3 $lane $band_base slow
    column slow $lane $band_base $slow_y 0
    via2 $lane $slow_y slow
    # Drop its bottom plate to the vss rail
    set xv [expr {$xs + $slow_side / 2.0}]
    wire metal3 vss [expr {$xv - 1.5}] [expr {$ring_low - 0.2}] [expr {$xv + 1.5}] [expr {$slow_top - [dict get $c l] + 1.0}]
    foreach dx {-1.0 0.0 1.0} {via2 [expr {$xv + $dx}] [expr {$ring_low + 0.6}] vss}

    # --- columns from the band to buses and tracks ------------------------
    puts "opamp: wiring the band"
    # Join the rows' buses on the way up
    set passing [dict create sinkn $s3b sinkp $s4b outp [lindex $second_outp 1] outn [lindex $second_outn 1]]
    puts "opamp: band columns $starts"
    foreach start $starts {
        lassign $start net xs kind
        set land [expr {$kind eq "m2"}]
        if {[dict exists $tracks $net]} {
            set yt [dict get $tracks $net]
            column $net $xs $band_base $yt $land
            via3 $xs $yt $net
            dict lappend reach $net $xs
        } else {
            set yl [dict get $landing $net]
            column $net $xs $band_base $yl $land
            via2 $xs $yl $net
            if {[dict exists $passing $net]} {via2 $xs [dict get $passing $net] $net}
            if {$net eq "pcas"} {via1 $xs $yl $net}
        }
    }
    # Land the far ends of the tracks on their gates
    # sense runs on to the slow path's sense gate, XMS1.
    # The loads take their gates on mirrored fingers, clear of the ctail column.
    foreach {name side finger net} [list XMC1 bottom [expr {[size XMC1 nf] - 1}] sense XMS1 bottom 0 sense] {
        set xg [fx $name $finger]
        set yg [gate_via $name $side $finger $net]
        via2 $xg $yg $net
        column $net $xg [dict get $tracks $net] $yg 0
        via3 $xg [dict get $tracks $net] $net
        dict lappend reach $net $xg
    }
    # Land loadgate on both parts of each load, on the third finger from the sinks
    foreach name {XM3 XM4} {
        set xg ""
        for {set r 0} {$r < $sink_rows} {incr r} {
            set part ${name}_$r
            set nf_part [dict get $dev($part) nf]
            set finger [expr {$name eq "XM3" ? $nf_part - 3 : 2}]
            if {$xg eq ""} {set xg [fx $part $finger]}
            if {abs([fx $part $finger] - $xg) > 0.01} {error "the parts of $name are not aligned"}
            set yg [gate_via $part top $finger loadgate]
            via2 $xg $yg loadgate
            if {$r == 0} {set ytop $yg}
        }
        column loadgate $xg [dict get $tracks loadgate] $ytop 0
        via3 $xg [dict get $tracks loadgate] loadgate
        dict lappend reach loadgate $xg
    }
    # Land loadgate on the slow path's limit, on its second finger
    set xg [fx XMCL 1]
    set yg [gate_via XMCL bottom 1 loadgate]
    via2 $xg $yg loadgate
    column loadgate $xg [dict get $tracks loadgate] $yg 0
    via3 $xg [dict get $tracks loadgate] loadgate
    dict lappend reach loadgate $xg
    # Carry vcm from its bus to the slow path's reference gate
    foreach {xg yg} [list $vcm_x $vcm_y [fx XMS2 0] [gate_via XMS2 bottom 0 vcm]] {
        via2 $xg $yg vcm
        column vcm $xg $yg [dict get $tracks vcm] 0
        via3 $xg [dict get $tracks vcm] vcm
        dict lappend reach vcm $xg
    }
    # Land nrep on the replica's sources and the Miller tracks on the zero devices
    set far [dict merge [dict create nrep [list [cx XMNR 0] $nr_y]] $zero_columns]
    dict for {net point} $far {
        lassign $point xg yg
        via2 $xg $yg $net
        column $net $xg [dict get $tracks $net] $yg 0
        via3 $xg [dict get $tracks $net] $net
        dict lappend reach $net $xg
    }
    # Bring the sense pins out at the right edge
    set x_sense [expr {$right - 1.2}]
    foreach net {sensep sensen} {
        set yt [dict get $tracks $net]
        via3 $x_sense $yt $net
        via2 $x_sense $yt $net
        column $net $x_sense $yt $yt 0
        wire metal2 $net $x_sense [expr {$yt - 0.2}] [expr {$right + 1.5}] [expr {$yt + 0.2}]
        dict lappend reach $net $x_sense
    }
    dict for {net xs} $reach {
        set yt [dict get $tracks $net]
        track $net $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }

    # --- substrate ring and rails -------------------------------------------
    puts "opamp: drawing the ring and pins"
    ring p $left $ring_low $right 0.0
    wire metal2 vss [expr {$left - 0.4}] [expr {$ring_low - 0.4}] [expr {$right + 0.4}] [expr {$ring_low + 1.6}]
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x $ring_low vss
    }
    # Strap the row taps to the ring sides on metal1
    foreach yt [concat $tap1_y $row_taps $tap2_y $tap3_y] {
        rect metal1 [expr {$left}] [expr {$yt - 0.3}] [expr {$left + 0.6}] [expr {$yt + 0.3}]
        rect metal1 [expr {$right - 0.6}] [expr {$yt - 0.3}] [expr {$right}] [expr {$yt + 0.3}]
    }

    # Label the pins on the cell edges
    set xl [expr {$left - 1.5}]
    set xr [expr {$right + 1.5}]
    foreach {name y} [list inp $inp_y inn $inn_y ibias $ibias_y vcm $vcm_y] {
        wire metal2 $name $xl [expr {$y - 0.2}] [expr {$left - 0.3}] [expr {$y + 0.2}]
    }
    foreach {name y} [list outp $n1_outp outn $n1_outn] {
        wire metal2 $name [expr {$right + 0.3}] [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
    }
    # Number the ports in the schematic's order
    set index 1
    foreach {name x y} [list inp $xl $inp_y inn $xl $inn_y outp $xr $n1_outp outn $xr $n1_outn \
            sensep $xr [dict get $tracks sensep] sensen $xr [dict get $tracks sensen] \
            vcm $xl $vcm_y ibias $xl $ibias_y] {
        set x1 [expr {$x == $xl ? $xl : $xr - 1.0}]
        pin $name $index metal2 $x1 [expr {$y - 0.2}] [expr {$x1 + 1.0}] [expr {$y + 0.2}]
        incr index
    }
    rect metal2 $xl [expr {$ntap_y - 0.4}] $xr 0.4
    pin vdd $index metal2 $xl [expr {$ntap_y - 0.4}] $xr 0.4
    incr index
    rect metal2 $xl [expr {$ring_low - 0.4}] $xr [expr {$ring_low + 1.6}]
    pin vss $index metal2 $xl [expr {$ring_low - 0.4}] $xr [expr {$ring_low + 1.6}]

    # Export the outline with the pins
    dict set pins bbox [list [expr {$xl}] [expr {$ring_low - 0.4}] $xr 0.4]
    set ::opamp_pins $pins
    if {[check_wires] > 0} {error "routing conflicts"}
    select clear
    return $pins
}

# Write the cell when run on its own
if {[lsearch -glob $::argv *opamp.tcl] >= 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {opamp_layout::build [file join $root cells opamp.spice]} err]} {
        puts "opamp: $err"
        exit 1
    }
    puts "opamp: pins $::opamp_pins"
    load opamp
    lassign [dict get $::opamp_pins bbox] x1 y1 x2 y2
    puts "opamp: size [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    file mkdir $root/build/layout
    save $root/build/layout/opamp.mag
    gds write $root/build/layout/opamp.gds
    puts "opamp: wrote build/layout/opamp.mag and opamp.gds"
    quit -noprompt
}
