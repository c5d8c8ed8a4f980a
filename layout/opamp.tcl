# robiq op-amp layout

namespace eval opamp_layout {

    # Set transistor sizes from cells/opamp.spice (W is the total of nf fingers)
    # XMC1 and XMC2 take eight 4 um fingers, XMC6 two, to keep their rows' heights
    variable mos_sizes {
        XMB  {W 12    L 0.5 nf 3}
        XMT  {W 360   L 0.5 nf 90}
        XMNB {W 16.8  L 0.5 nf 4}
        XMNR {W 11.2  L 2   nf 2}
        XM1  {W 768   L 0.5 nf 64}
        XM2  {W 768   L 0.5 nf 64}
        XM1C {W 576   L 1   nf 48}
        XM2C {W 576   L 1   nf 48}
        XM3  {W 30    L 2   nf 5}
        XM4  {W 30    L 2   nf 5}
        XM3S {W 100.8 L 2   nf 24}
        XM4S {W 100.8 L 2   nf 24}
        XM6  {W 200   L 1   nf 50}
        XM6B {W 200   L 1   nf 50}
        XM7  {W 36    L 0.3 nf 6}
        XM7B {W 36    L 0.3 nf 6}
        XMCT {W 24    L 0.5 nf 6}
        XMC1 {W 32    L 0.5 nf 8}
        XMC2 {W 32    L 0.5 nf 8}
        XMC3 {W 2     L 0.5 nf 1}
        XMC4 {W 2     L 0.5 nf 1}
        XMC5 {W 8     L 0.5 nf 4}
        XMC6 {W 7.5   L 0.3 nf 2}
        XMST {W 1.2   L 0.5 nf 1}
        XMS1 {W 4     L 2   nf 1}
        XMS2 {W 4     L 2   nf 1}
        XMS3 {W 1     L 4   nf 1}
        XMS4 {W 1     L 4   nf 1}
        XMCS {W 2     L 0.5 nf 1}
    }

    # Set resistor lengths (n equal segments in series, merged by LVS)
    variable res_sizes {
        XRNR1 {w 1p41 l 30.36 n 1}
        XRNR2 {w 1p41 l 30.36 n 1}
        XRNR3 {w 1p41 l 30.36 n 1}
        XRPT  {w 1p41 l 617.1 n 20}
        XRPB  {w 1p41 l 163.1 n 5}
        XRS3A {w 1p41 l 30.36 n 1}
        XRS3B {w 1p41 l 30.36 n 1}
        XRS3C {w 1p41 l 30.36 n 1}
        XRS4A {w 1p41 l 30.36 n 1}
        XRS4B {w 1p41 l 30.36 n 1}
        XRS4C {w 1p41 l 30.36 n 1}
        XRF1  {w 0p35 l 500.5 n 16}
        XRF2  {w 0p35 l 500.5 n 16}
        XRZ1  {w 1p41 l 1.8   n 2}
        XRZ2  {w 1p41 l 1.8   n 2}
        XRS1  {w 1p41 l 259.7 n 8}
        XRS2  {w 1p41 l 259.7 n 8}
    }

    # Set MIM capacitor sides
    variable cap_sizes {
        XCF1 {w 17 l 17}
        XCF2 {w 17 l 17}
        XCC1 {w 42 l 42}
        XCC2 {w 42 l 42}
        XCS1 {w 7  l 7}
        XCS2 {w 7  l 7}
        XCSL {w 32 l 32}
    }

    # Set units per side of the interleaved cascodes and sinks
    variable units 6

    variable dev
    variable wires
    variable pins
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
proc opamp_layout::mos {name type w l nf x y {topc 1} {botc 1}} {
    variable dev
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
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

# Tie a diode: bridge the bottom gate strap to one drain contact
proc opamp_layout::diode {name j} {
    set gy [gate_y $name bottom]
    set x [cx $name $j]
    rect metal1 [expr {$x - 0.115}] [expr {$gy - 0.115}] [expr {$x + 0.115}] [expr {[bottom $name] + 0.2}]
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

# Draw one MIM capacitor with its lower left corner of capm at x y
proc opamp_layout::mim {name w l x y} {
    variable dev
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p bconnect 0
    dict set p tconnect 0
    # The generator centres the plate; shift by half the side
    place $name sky130_fd_pr__cap_mim_m3_1 $p [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]
    set dev($name) [dict create x $x y $y w $w l $l]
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

proc opamp_layout::size {name key} {
    variable mos_sizes
    return [dict get [dict get $mos_sizes $name] $key]
}
proc opamp_layout::finger {name} {
    return [expr {[size $name W] / double([size $name nf])}]
}

# Build the cell opamp in the current session
proc opamp_layout::build {} {
    variable dev
    variable wires
    variable pins
    variable units
    variable res_sizes
    variable cap_sizes
    array unset dev
    set wires {}
    set pins [dict create]

    # Start from an empty cell
    if {[lsearch [cellname list allcells] opamp] >= 0} {
        cellname delete opamp
    }
    cellname create opamp
    load opamp -silent
    snap internal

    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8

    # Set the outline: ring centres at +-half, top ring at y = 0
    set half 80.0
    set left [expr {-$half}]
    set right $half

    # --- PMOS current sources under vdd --------------------------------
    puts "opamp: drawing the vdd row"
    set ntap_y -1.6
    set prow_top -2.4
    # Pack the row outward from the tail source at the axis
    set order_left {XMB XMCT XMC6 XM7}
    set order_right {XMNB XM7B}
    # Align short devices at the bottom of a taller neighbour, so gate lines stay shared
    set align_bottom [dict create XMC6 [finger XM7] XMST [finger XMT]]
    set nf [size XMT nf]
    set span [expr {$nf * (0.5 + 0.29) + 0.29}]
    set w [finger XMT]
    mos XMT $pfet $w [size XMT L] $nf 0 [expr {$prow_top - $w / 2.0}] 0 1
    set edge [expr {-$span / 2.0}]
    foreach name $order_left {
        set nf [size $name nf]; set l [size $name L]; set w [finger $name]
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set edge [expr {$edge - 2.5}]
        set yc [expr {$prow_top - $w / 2.0}]
        if {[dict exists $align_bottom $name]} {
            set yc [expr {$prow_top - [dict get $align_bottom $name] + $w / 2.0}]
        }
        mos $name $pfet $w $l $nf [expr {$edge - $span / 2.0}] $yc 0 1
        set edge [expr {$edge - $span}]
    }
    set edge [expr {([size XMT nf] * 0.79 + 0.29) / 2.0}]
    foreach name $order_right {
        set nf [size $name nf]; set l [size $name L]; set w [finger $name]
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set edge [expr {$edge + 2.5}]
        mos $name $pfet $w $l $nf [expr {$edge + $span / 2.0}] [expr {$prow_top - $w / 2.0}] 0 1
        set edge [expr {$edge + $span}]
    }
    # Put the slow path tail at the right end, its drain on the right lane
    set lane [expr {$right - 3.0}]
    set w [finger XMST]
    set yc [expr {$prow_top - [dict get $align_bottom XMST] + $w / 2.0}]
    mos XMST $pfet $w [size XMST L] [size XMST nf] [expr {$lane - 0.5 * ([size XMST L] + 0.29)}] $yc 0 1
    # Tie every even contact (source) up to the vdd tap
    foreach name {XMT XMB XMCT XMC6 XM7 XMNB XM7B XMST} {
        set nf [dict get $dev($name) nf]
        set sources {}
        for {set j 0} {$j <= $nf} {incr j 2} {lappend sources $j}
        source_up $name $sources [expr {$ntap_y - 0.2}]
        gate_strap $name bottom 0 [expr {$nf - 1}]
    }
    # Tap the vdd well and strap it to the rail
    tap n [expr {$left + 2.0}] $ntap_y [expr {$right - 2.0}] $ntap_y
    set prow_bottom [expr {$prow_top - 6.0 - 0.6}]
    rect nwell [expr {$left + 1.0}] [expr {$ntap_y + 0.6}] [expr {$right - 1.0}] [expr {$prow_bottom - 0.9}]
    wire metal2 vdd [expr {$left - 0.4}] [expr {$ntap_y - 0.4}] [expr {$right + 0.4}] 0.4
    for {set x [expr {$left + 3.0}]} {$x < $right - 2.5} {set x [expr {$x + 2.0}]} {
        via1 $x $ntap_y vdd
    }

    # Join drains on m2 buses near the bottom of each device
    foreach name {XMT XMB XMCT XMC6 XM7 XMNB XM7B XMST} net {tail ibias ctail vcmfb outp nbias outn stail} {
        set nf [dict get $dev($name) nf]
        set yb [expr {[bottom $name] + 0.8}]
        dict set dev($name) drain_y $yb
        for {set j 1} {$j <= $nf} {incr j 2} {contact_via $name $j $yb $net}
        bus $net $yb [expr {[cx $name 1] - 0.2}] [expr {[cx $name [expr {$nf - ($nf % 2 == 0 ? 1 : 0)}]] + 0.2}]
    }
    # Run ibias under the gates of XMCT to XMST and out to the left edge
    set ibias_y [expr {[gate_y XMT bottom] - 0.06}]
    foreach name {XMCT XMB XMT XMNB XMST} {
        set nf [dict get $dev($name) nf]
        for {set i 0} {$i < $nf} {incr i 4} {gate_via $name bottom $i ibias}
    }
    bus ibias $ibias_y [expr {$left - 0.4}] [expr {[fx XMST 0] + 0.2}]
    # Tie the bias diode drain to its gate line
    set xj [cx XMB 1]
    wire metal2 ibias [expr {$xj - 0.2}] $ibias_y [expr {$xj + 0.2}] [dict get $dev(XMB) drain_y]
    # Run vcmfb under the whole row for the output loads and the loop diode
    set vcmfb_y [expr {[gate_y XM7 bottom] - 0.06}]
    foreach name {XM7 XMC6 XM7B} {
        set nf [dict get $dev($name) nf]
        for {set i 0} {$i < $nf} {incr i 2} {gate_via $name bottom $i vcmfb}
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
    mos PAIR $plvt $w [size XM1 L] $pair_nf 0 $pair_y
    set pair_tail [expr {$pair_y + 3.0}]
    set pair_n $pair_y
    set pair_p [expr {$pair_y - 3.0}]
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
    set cas_pairn [expr {$cas_y + 4.5}]
    set cas_pairp [expr {$cas_y + 1.5}]
    set cas_firstn [expr {$cas_y - 1.5}]
    set cas_firstp [expr {$cas_y - 4.5}]
    for {set u 0} {$u < $count} {incr u} {
        set m [expr {$u % 4}]
        set side [expr {($m == 0 || $m == 3) ? "A" : "B"}]
        set name CAS$u
        mos $name $plvt $w $l $unit_nf [expr {$x0 + $u * $pitch}] $cas_y 1 0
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
    mos CASDL $plvt $w $l 2 $dl $cas_y 1 0
    mos CASDR $plvt $w $l 2 $dr $cas_y 1 0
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
    set pair_half [expr {$pair_nf * 0.79 / 2.0 + 2.0}]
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
    # Join pair drains to cascode sources
    foreach x {-44 -28 -12 4 20 36} {
        column pairn $x $cas_pairn $pair_n
        via2 $x $pair_n pairn
        set x [expr {$x + 8}]
        column pairp $x $cas_pairp $pair_p
        via2 $x $pair_p pairp
    }

    # --- NMOS rows ---------------------------------------------------------
    puts "opamp: drawing the NMOS rows"
    set w [finger XM6]
    set l [size XM6 L]
    set n1_nf [expr {[size XM6 nf] + [size XM6B nf] + 2}]
    set n1_y [expr {$tail_well_bottom - 1.2 - 2.52 - $w / 2.0}]
    mos SECOND $nfet $w $l $n1_nf 0 $n1_y
    set n1_outp [expr {$n1_y + 1.3}]
    set n1_vss $n1_y
    set n1_outn [expr {$n1_y - 1.3}]
    set last [expr {$n1_nf - 1}]
    interleave SECOND $n1_nf $n1_vss vss $n1_outp outp firstn $n1_outn outn firstp
    set xa [expr {[cx SECOND 1] - 0.2}]
    set xb [expr {[cx SECOND $last] + 0.2}]
    set n1_firstn [expr {[gate_y SECOND top] + 0.06}]
    set n1_firstp [expr {[gate_y SECOND bottom] - 0.06}]
    bus firstn $n1_firstn [expr {[fx SECOND 0] + 0.5}] [expr {[fx SECOND $last] - 0.5}]
    bus firstp $n1_firstp [expr {[fx SECOND 0] + 0.5}] [expr {[fx SECOND $last] - 0.5}]
    bus vss $n1_vss [expr {$left - 0.3}] [expr {$right + 0.3}]
    via1 $left $n1_vss vss
    via1 $right $n1_vss vss
    set outp_left [expr {min([cx XM7 1] - 0.2, $xa)}]
    set outn_left [expr {$xa}]
    bus outp $n1_outp $outp_left [expr {$right + 1.5}]
    bus outn $n1_outn $outn_left [expr {$right + 1.5}]
    # Bring the output loads down to the output buses
    column outp [cx XM7 1] $n1_outp [dict get $dev(XM7) drain_y]
    via2 [cx XM7 1] [dict get $dev(XM7) drain_y] outp
    set xo [cx XM7B 5]
    column outn $xo $n1_outn [dict get $dev(XM7B) drain_y]
    via2 $xo [dict get $dev(XM7B) drain_y] outn

    # Separate the rows with substrate taps tied to the ring
    set tap1_y [expr {$n1_firstp - 0.2 - 0.9}]
    tap p [expr {$left + 0.085}] $tap1_y [expr {$right - 0.085}] $tap1_y

    # Sinks as ABBA units between the two first-stage loads
    set w [finger XM3S]
    set l [size XM3S L]
    set unit_nf [expr {[size XM3S nf] / $units}]
    set n2_top [expr {$tap1_y - 0.3 - 0.75 - 0.16 - 0.4}]
    set n2_y [expr {$n2_top - $w / 2.0}]
    set unit_span [expr {$unit_nf * ($l + 0.29) + 0.29}]
    set pitch [expr {$unit_span + 1.0}]
    set x0 [expr {-($count - 1) * $pitch / 2.0}]
    set s1 [expr {$n2_top - 0.6}]
    set s2 [expr {$n2_top - 1.6}]
    set s3 [expr {$n2_top - 2.6}]
    set s4 [expr {$n2_top - 3.6}]
    for {set u 0} {$u < $count} {incr u} {
        set m [expr {$u % 4}]
        set side [expr {($m == 0 || $m == 3) ? "A" : "B"}]
        set name SINK$u
        mos $name $nfet $w $l $unit_nf [expr {$x0 + $u * $pitch}] $n2_y 1 0
        for {set j 0} {$j <= $unit_nf} {incr j} {
            if {$j % 2 == 0} {
                if {$side eq "A"} {contact_via $name $j $s3 sinkn} else {contact_via $name $j $s4 sinkp}
            } else {
                if {$side eq "A"} {contact_via $name $j $s1 firstn} else {contact_via $name $j $s2 firstp}
            }
        }
    }
    set last_unit SINK[expr {$count - 1}]
    set sink_gate [gate_y SINK0 top]
    rect metal1 [fx SINK0 0] [expr {$sink_gate - 0.115}] [fx $last_unit [expr {$unit_nf - 1}]] [expr {$sink_gate + 0.115}]
    set sink_left [expr {[cx SINK0 0] - 0.2}]
    set sink_right [expr {[cx $last_unit $unit_nf] + 0.2}]
    # Loads at both ends, mirrored
    set w3 [finger XM3]
    set l3 [size XM3 L]
    set nf3 [size XM3 nf]
    set span3 [expr {$nf3 * ($l3 + 0.29) + 0.29}]
    set xl [expr {$sink_left - 2.0 - $span3 / 2.0}]
    set xr [expr {$sink_right + 2.0 + $span3 / 2.0}]
    mos XM3 $nfet $w3 $l3 $nf3 $xl [expr {$n2_top - $w3 / 2.0}] 1 0
    mos XM4 $nfet $w3 $l3 $nf3 $xr [expr {$n2_top - $w3 / 2.0}] 1 0
    gate_strap XM3 top 0 [expr {$nf3 - 1}]
    gate_strap XM4 top 0 [expr {$nf3 - 1}]
    # Drains on odd contacts counted from the sink side
    for {set j 0} {$j <= $nf3} {incr j} {
        set jl [expr {$nf3 - $j}]
        if {$j % 2 == 1} {
            contact_via XM3 $jl $s1 firstn
            contact_via XM4 $j $s2 firstp
        } else {
            contact_via XM3 $jl $s4 vss
            contact_via XM4 $j $s3 vss
        }
    }
    bus firstn $s1 [expr {[cx XM3 0] - 0.2}] $sink_right
    bus firstp $s2 $sink_left [expr {[cx XM4 $nf3] + 0.2}]
    bus sinkn $s3 [expr {$left + 3.0}] $sink_right
    bus sinkp $s4 $sink_left [expr {$right - 3.0}]
    bus vss $s4 [expr {$left - 0.3}] [expr {[cx XM3 $nf3] + 0.2}]
    bus vss $s3 [expr {[cx XM4 0] - 0.2}] [expr {$right + 0.3}]
    via1 $left $s4 vss
    via1 $right $s3 vss
    # Tie the cascode drains to the second-stage gates and the sinks
    foreach x {-54 -30 -6 18 42} {
        column firstn $x $s1 $cas_firstn
        via2 $x $n1_firstn firstn
        via2 $x $cas_firstn firstn
        set xp [expr {$x + 10.5}]
        column firstp $xp $s2 $cas_firstp
        via2 $xp $n1_firstp firstp
        via2 $xp $cas_firstp firstp
    }

    set tap2_y [expr {[bottom XM3] - 0.8 - 0.205}]


    # --- common-mode loop and replica row ----------------------------------
    puts "opamp: drawing the common-mode loop devices"
    set n3_top [expr {$tap2_y - 0.205 - 1.2}]
    set xw [expr {$left + 6.0}]
    set wc [finger XMC1]
    set span_c [expr {[size XMC1 nf] * ([size XMC1 L] + 0.29) + 0.29}]
    set xc1 [expr {$xw + $span_c + 1.0}]
    mos XMC2 $plvt $wc [size XMC2 L] [size XMC2 nf] $xw [expr {$n3_top - $wc / 2.0}] 0 1
    mos XMC1 $plvt $wc [size XMC1 L] [size XMC1 nf] $xc1 [expr {$n3_top - $wc / 2.0}] 0 1
    set wn [finger XMC3]
    mos XMC3 $nfet $wn [size XMC3 L] 1 [expr {$xc1 + 7.9}] [expr {$n3_top - $wn / 2.0}] 0 1
    set w5 [finger XMC5]
    mos XMC5 $nfet $w5 [size XMC5 L] [size XMC5 nf] [expr {$xc1 + 11.9}] [expr {$n3_top - $w5 / 2.0}] 0 1
    mos XMC4 $nfet $wn [size XMC4 L] 1 [expr {$xc1 + 16.9}] [expr {$n3_top - $wn / 2.0}] 0 1
    set wr [finger XMNR]
    mos XMNR $nfet $wr [size XMNR L] [size XMNR nf] [fx XMNB 1] [expr {$n3_top - $wr / 2.0}] 0 1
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

    # Slow path: XMCS, XMS4 and XMS3 on the substrate, XMS2 and XMS1 in a well on stail
    set xs1 [expr {$lane - 2.0}]
    set xs2 [expr {$xs1 - 3.48}]
    set xs3 [expr {$xs2 - 5.0}]
    set xs4 [expr {$xs3 - 5.08}]
    set xcs [expr {$xs4 - 3.33}]
    foreach {name type x} [list XMS1 $plvt $xs1 XMS2 $plvt $xs2 XMS3 $nfet $xs3 XMS4 $nfet $xs4 XMCS $nfet $xcs] {
        set w [finger $name]
        mos $name $type $w [size $name L] [size $name nf] $x [expr {$n3_top - $w / 2.0}] 0 1
        gate_strap $name bottom 0 0
    }
    # Tie sources up: XMS1 left, XMS2 right, the NMOS on their inner sides
    source_up XMS1 {0} [expr {$ctap_y - 0.1}]
    source_up XMS2 {1} [expr {$ctap_y - 0.1}]
    source_up XMS3 {0} [expr {$tap2_y - 0.1}]
    source_up XMS4 {1} [expr {$tap2_y - 0.1}]
    source_up XMCS {0} [expr {$tap2_y - 0.1}]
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
    # Take the slow control current up to vcmfb
    set x [cx XMCS 1]
    contact_via XMCS 1 [dict get $dev(XMCS) y] vcmfb
    via2 $x [dict get $dev(XMCS) y] vcmfb
    column vcmfb $x [dict get $dev(XMCS) y] $vcmfb_y 0
    via2 $x $vcmfb_y vcmfb
    bus vcmfb $vcmfb_y [expr {[fx XM7B 5] - 0.2}] [expr {$x + 0.2}]
    # Bring stail down the right lane from its source to the slow well tap
    via2 $lane [dict get $dev(XMST) drain_y] stail
    column stail $lane $ctap_y [dict get $dev(XMST) drain_y] 0
    via1 $lane $ctap_y stail
    via2 $lane $ctap_y stail
    # Replica: nbias on the drain side, nrep on the sources
    set nb_y [expr {[dict get $dev(XMNR) y] - 1.2}]
    set nr_y [expr {[dict get $dev(XMNR) y] + 1.2}]
    contact_via XMNR 1 $nb_y nbias
    contact_via XMNR 0 $nr_y nrep
    contact_via XMNR 2 $nr_y nrep
    bus nrep $nr_y [expr {[cx XMNR 0] - 0.2}] [expr {[cx XMNR 2] + 0.2}]
    set x [cx XMNR 1]
    column nbias $x $nb_y [dict get $dev(XMNB) drain_y]
    via2 $x [dict get $dev(XMNB) drain_y] nbias
    via1 $x $sink_gate nbias
    via2 $x $sink_gate nbias

    set tap3_y [expr {min($r_y, [bottom XMNR] - 0.8) - 1.0}]
    tap p [expr {$left + 0.085}] $tap3_y [expr {$right - 0.085}] $tap3_y
    # Strap the middle of the broken tap above down to this one, since the wells cut it off the ring
    foreach x {-40.0 20.0} {
        rect metal1 [expr {$x - 0.3}] $tap3_y [expr {$x + 0.3}] $tap2_y
    }

    # --- resistors with the capacitors above them -------------------------
    puts "opamp: drawing the resistors and capacitors"
    set band_top [expr {$tap3_y - 2.0}]
    set band_base [expr {$band_top + 1.0}]
    # Pack the resistor groups from the left
    set groups {
        {parallel XRS3A XRS3B XRS3C}
        {chain XRNR1 XRNR2 XRNR3}
        {chain XRPT XRPB}
        {chain XRF1 XRF2}
        {chain XRS1 XRS2}
        {chain XRZ1}
        {chain XRZ2}
        {parallel XRS4A XRS4B XRS4C}
    }
    set x [expr {$left + 4.0}]
    set lmax 0
    foreach group $groups {
        set kind [lindex $group 0]
        set segments {}
        foreach name [lrange $group 1 end] {
            set r [dict get $res_sizes $name]
            set n [dict get $r n]
            set l [g [expr {[dict get $r l] / double($n)}]]
            if {$l > $lmax} {set lmax $l}
            for {set k 0} {$k < $n} {incr k} {lappend segments [list $name $k [dict get $r w] $l]}
        }
        set width [lindex [lindex $segments 0] 2]
        if {$width eq "1p41"} {set pitch 1.89} else {set pitch 0.83}
        set heads {}
        set index 0
        foreach segment $segments {
            lassign $segment name k width l
            set yc [expr {$band_top - 2.05 - $l / 2.0}]
            set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
            dict set p l $l
            dict set p guard 0
            place ${name}_$k sky130_fd_pr__res_high_po_$width $p $x $yc
            lappend heads [list $x [expr {$yc + $l / 2.0 + 1.0}] [expr {$yc - $l / 2.0 - 1.0}]]
            set x [expr {$x + $pitch}]
            incr index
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
        set dev([lindex $group 1]) [dict create heads $heads]
        set x [expr {$x + 2.0}]
    }
    set band_bottom [expr {$band_top - 4.1 - $lmax}]
    # Hang the first capacitor row from the band and the slow-path capacitor below it
    set cap_top [expr {$band_top - 2.6}]
    set row_depth 0
    dict for {name c} $cap_sizes {
        if {$name ne "XCSL"} {set row_depth [expr {max($row_depth, [dict get $c l])}]}
    }
    set slow_top [expr {$cap_top - $row_depth - 3.0}]
    set slow_side [dict get [dict get $cap_sizes XCSL] w]
    set ring_low [expr {min($band_bottom - 1.2, $slow_top - $slow_side - 2.0)}]

    # Tie grounded ends down to the ring
    foreach {group k} {XRS3A 0 XRS3A 1 XRS3A 2 XRNR1 -1 XRPT -1 XRS4A 0 XRS4A 1 XRS4A 2} {
        lassign [rhead $group $k bottom] xh yh
        rect metal1 [expr {$xh - 0.4}] $ring_low [expr {$xh + 0.4}] $yh
    }
    # Bring outer ends up above the band: group, segment, net
    set ends {
        XRS3A 0 sinkn
        XRNR1 0 nrep
        XRPT 0 vdd
        XRPT 19 pcas
        XRF1 0 firstn
        XRF1 15 loadgate
        XRF1 -1 firstp
        XRS1 0 outp
        XRS1 7 sense
        XRS1 -1 outn
        XRZ1 0 zerop
        XRZ1 1 outp
        XRZ2 0 zeron
        XRZ2 1 outn
        XRS4A 2 sinkp
    }
    set starts {}
    foreach {group k net} $ends {
        lassign [rhead $group $k top] xh yh
        via1 $xh $yh $net
        wire metal2 $net [expr {$xh - 0.2}] $yh [expr {$xh + 0.2}] $band_base
        lappend starts [list $net $xh m2]
    }

    # Place the capacitors over the band, plates under the heads' reach
    # Set each plate lead's inset from its side, clear of the resistor columns
    set cap_plan {
        XCF1 loadgate firstn 2.0 2.0
        XCC1 firstn zerop 1.0 2.0
        XCS1 sense outp 2.0 2.0
        XCS2 sense outn 2.0 2.0
        XCC2 firstp zeron 1.0 1.0
        XCF2 loadgate firstp 4.0 1.0
    }
    set total 0
    foreach {name t b it ib} $cap_plan {set total [expr {$total + [dict get [dict get $cap_sizes $name] w] + 3.0}]}
    set x [expr {-$total / 2.0 + 1.5}]
    foreach {name topnet botnet inset_top inset_bottom} $cap_plan {
        set c [dict get $cap_sizes $name]
        set cw [dict get $c w]
        set cl [dict get $c l]
        mim $name $cw $cl $x [expr {$cap_top - $cl}]
        # Lead the top plate out on m4, then drop to m3
        set xt [expr {$x + $inset_top}]
        rect metal4 [expr {$xt - 0.3}] [expr {$cap_top - 1.0}] [expr {$xt + 0.3}] $band_base
        via3 $xt $band_base $topnet
        lappend starts [list $topnet $xt m4]
        # Lead the bottom plate out on m3
        set xb [expr {$x + $cw - $inset_bottom}]
        wire metal3 $botnet [expr {$xb - 0.3}] [expr {$cap_top - 1.0}] [expr {$xb + 0.3}] $band_base
        lappend starts [list $botnet $xb m3]
        set x [expr {$x + $cw + 3.0}]
    }
    # Place the slow-path capacitor below, its top plate lead on the right lane
    set xs [expr {$lane + 1.4 - $slow_side}]
    mim XCSL $slow_side $slow_side $xs [expr {$slow_top - $slow_side}]
    rect metal4 [expr {$lane - 0.3}] [expr {$slow_top - 1.0}] [expr {$lane + 0.3}] $band_base
    via3 $lane $band_base slow
    column slow $lane $band_base $slow_y 0
    via2 $lane $slow_y slow
    # Drop its bottom plate to the vss rail
    set xv [expr {$xs + $slow_side / 2.0}]
    wire metal3 vss [expr {$xv - 1.5}] [expr {$ring_low - 0.2}] [expr {$xv + 1.5}] [expr {$slow_top - $slow_side + 1.0}]
    foreach dx {-1.0 0.0 1.0} {via2 [expr {$xv + $dx}] [expr {$ring_low + 0.6}] vss}

    # --- columns from the band to buses and tracks ------------------------
    puts "opamp: wiring the band"
    set tracks [dict create \
        sense    [expr {$tap3_y + 1.0}] \
        loadgate [expr {$tap3_y + 2.0}] \
        zerop    [expr {$tap3_y + 3.0}] \
        zeron    [expr {$tap3_y + 4.0}] \
        nrep     [expr {$tap3_y + 5.0}] \
        vcm      [expr {$tap3_y + 6.0}]]
    set reach [dict create]
    set landing [dict create firstn $s1 firstp $s2 outp $n1_outp outn $n1_outn \
        sinkn $s3 sinkp $s4 vdd 0.0 pcas [gate_y CAS0 top]]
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
            if {$net eq "pcas"} {via1 $xs $yl $net}
        }
    }
    # Land the far ends of the tracks on their gates
    # sense runs on to the slow path's sense gate, XMS1.
    foreach {name side finger net} {XM3 top 2 loadgate XM4 top 2 loadgate XMC1 bottom 0 sense XMS1 bottom 0 sense} {
        set xg [fx $name $finger]
        set yg [gate_via $name $side $finger $net]
        via2 $xg $yg $net
        column $net $xg [dict get $tracks $net] $yg 0
        via3 $xg [dict get $tracks $net] $net
        dict lappend reach $net $xg
    }
    # Carry vcm from its bus to the slow path's reference gate
    foreach {xg yg} [list $vcm_x $vcm_y [fx XMS2 0] [gate_via XMS2 bottom 0 vcm]] {
        via2 $xg $yg vcm
        column vcm $xg $yg [dict get $tracks vcm] 0
        via3 $xg [dict get $tracks vcm] vcm
        dict lappend reach vcm $xg
    }
    set xg [cx XMNR 0]
    via2 $xg $nr_y nrep
    column nrep $xg [dict get $tracks nrep] $nr_y 0
    via3 $xg [dict get $tracks nrep] nrep
    dict lappend reach nrep $xg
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
    foreach yt [list $tap1_y $tap2_y $tap3_y] {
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
    set index 1
    foreach {name y} [list inp $inp_y inn $inn_y] {
        pin $name $index metal2 $xl [expr {$y - 0.2}] [expr {$xl + 1.0}] [expr {$y + 0.2}]
        incr index
    }
    foreach {name y} [list outp $n1_outp outn $n1_outn] {
        pin $name $index metal2 [expr {$xr - 1.0}] [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
        incr index
    }
    foreach {name y} [list vcm $vcm_y ibias $ibias_y] {
        pin $name $index metal2 $xl [expr {$y - 0.2}] [expr {$xl + 1.0}] [expr {$y + 0.2}]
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
    check_wires
    select clear
    return $pins
}

# Write the cell when run on its own
if {[lsearch -glob $::argv *opamp.tcl] >= 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    opamp_layout::build
    puts "opamp: pins $::opamp_pins"
    load opamp
    file mkdir $root/build/layout
    save $root/build/layout/opamp.mag
    gds write $root/build/layout/opamp.gds
    puts "opamp: wrote build/layout/opamp.mag and opamp.gds"
    quit -noprompt
}
