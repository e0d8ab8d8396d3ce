# ------------------------------------------------------------------------------
# core.tcl   drawn core: pair, tail and tank
# ------------------------------------------------------------------------------

# Coordinates are in Magic's internal unit of 5 nm. The axis of the coil's p1
# and p2 is x = 0 and the top edge, facing the coil, is y = 0.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# pair, per device: ABBA of two groups with a dummy finger at each end
set pair(w)          24
set pair(l)          0.15
set pair(nf)         4

# tail mirror output, in rows of the bias diode's 5 um unit
set tail(w)          900
set tail(l)          0.5
set tail(nf)         180
set tail(rows)       5
set tail(filter_l)   150
set tail(hold_w)     35
set tail(hold_l)     35
set tail(holds)      4
set tail(bypass_w)   20
set tail(bypass_nf)  4

# tank, varactor sizes for each of the two flavours on a gate
set tank(var_types)  {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8}
set tank(var_w)      300
set tank(var_l)      0.35
set tank(var_nf)     6
set tank(coup_w)     28.8
set tank(coup_l)     28.8
set tank(bias_l)     2000
set tank(reset_w)    3
set tank(reset_l)    0.15
set tank(series_l)   2.1
set tank(unit)       6.25
set tank(pullup_w)   0.42
set tank(pullup_l)   1
# bank, unit cells of bits 0 to 2 and one cell's switch
set tank(bits)       {1 2 4}
set tank(switch_w)   16
set tank(switch_nf)  2

# The fixed MIM shrinks after extraction to absorb the drawn core's wiring on
# the tank nodes and put the bands back in place.
set tank(fixed_w)    20
set tank(fixed_l)    20.25

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

proc um {value} { return [expr {int(round($value * 200.0))}] }

set trunk_x      [um 14]
set trunk_half   [um 1.2]
set rail_h       [um 2]
set pair_y       [um -11]
set bank_top     [um -20]
set tank_gap     [um 3]
set core_half    [um 90]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via of level n (1 is metal1 to metal2) filling a box, with both metals
proc via {n x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cut    [lindex {via1 via2 via3 via4} [expr {$n - 1}]]
    set margin [lindex {6 10 8 30} [expr {$n - 1}]]
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    rect [lindex $metals [expr {$n - 1}]] $x1 $y1 $x2 $y2
    rect [lindex $metals $n] $x1 $y1 $x2 $y2
    rect $cut [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
        [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

# vias from metal `from` up to metal `to` over one box
proc stack {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Every device comes from the kit's generator. Its cell is written at once and
# read back, because Magic offers no query for the contacts inside a subcell.
set generated [dict create]

proc generate {type params} {
    global generated
    set key [list $type $params]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set values [sky130::${type}_defaults]
    foreach {name value} $params { dict set values $name $value }
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$values
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    writeall force $def
    set contacts {}
    set channel  {}
    set ends     {}
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "viali"} { lappend contacts [list $x1 $y1 $x2 $y2] }
            if {$layer in {nmos pmos pmoslvt}} { lappend channel [list $x1 $y1 $x2 $y2] }
            if {$layer eq "xpolycontact"} { lappend ends [list $x1 $y1 $x2 $y2] }
        }
    }
    close $file
    set entry [dict create def $def \
        box [cellname list property $def FIXED_BBOX] \
        contacts $contacts channel $channel ends $ends]
    dict set generated $key $entry
    return $entry
}

# Places a device with its origin at (x, y), mirrored left to right if flip,
# and returns its geometry in the core's coordinates.
proc place {name type x y flip args} {
    set entry [generate $type $args]
    if {$flip} {
        getcell [dict get $entry def] h child 0 0 parent ${x}i ${y}i
    } else {
        getcell [dict get $entry def] child 0 0 parent ${x}i ${y}i
    }
    identify $name
    select clear
    set sign [expr {$flip ? -1 : 1}]
    lassign [dict get $entry box] bx1 by1 bx2 by2
    set geometry [dict create \
        box [list [expr {$x + min($sign * $bx1, $sign * $bx2)}] [expr {$y + $by1}] \
                  [expr {$x + max($sign * $bx1, $sign * $bx2)}] [expr {$y + $by2}]]]
    foreach field {contacts channel ends} {
        set moved {}
        foreach r [dict get $entry $field] {
            lassign $r x1 y1 x2 y2
            lappend moved [list [expr {$x + min($sign * $x1, $sign * $x2)}] [expr {$y + $y1}] \
                                [expr {$x + max($sign * $x1, $sign * $x2)}] [expr {$y + $y2}]]
        }
        dict set geometry $field $moved
    }
    return $geometry
}

# Splits a transistor's contacts into source and drain strips (sorted by x)
# and gate pads (with the finger each contacts, counted from 1 at the left).
proc terminals {geometry} {
    lassign [dict get $geometry box] bx1 by1 bx2 by2
    set channel [dict get $geometry channel]
    set fingers [lsort -integer -index 0 $channel]
    lassign [lindex $fingers 0] - cy1 - cy2
    set strips {}
    set pads {}
    foreach r [dict get $geometry contacts] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {abs($yc - $by1) < 40 || abs($yc - $by2) < 40} { continue }
        if {abs($xc - $bx1) < 40 || abs($xc - $bx2) < 40} { continue }
        if {$yc > $cy1 && $yc < $cy2} {
            lappend strips [list $xc $y1 $y2]
        } else {
            set finger 0
            foreach f $fingers {
                incr finger
                lassign $f fx1 - fx2 -
                if {$xc >= $fx1 - 10 && $xc <= $fx2 + 10} { break }
            }
            lappend pads [list $finger $xc $yc [expr {$yc > $cy2 ? "top" : "bottom"}]]
        }
    }
    return [dict create strips [lsort -integer -index 0 $strips] pads $pads \
        top $cy2 bottom $cy1 ring_top $by2 ring_bottom $by1 \
        left $bx1 right $bx2]
}

# m1 from a dummy gate pad to its outer strip, and from that strip to both
# rings, so a dummy has every terminal on the ring's net
proc tie_dummy {term strip_index finger} {
    set strip [lindex [dict get $term strips] $strip_index]
    set sx [lindex $strip 0]
    rect metal1 [expr {$sx - 23}] [expr {[dict get $term ring_bottom] - 23}] \
        [expr {$sx + 23}] [expr {[dict get $term ring_top] + 23}]
    foreach pad [dict get $term pads] {
        lassign $pad f px py
        if {$f != $finger} { continue }
        rect metal1 $sx [expr {$py - 23}] $px [expr {$py + 23}]
        rect metal1 [expr {$px - 29}] [expr {$py - 23}] [expr {$px + 29}] [expr {$py + 23}]
    }
}

# vias from strips to a metal2 bus between y1 and y2
proc strap_strips {term indices y1 y2} {
    set strips [dict get $term strips]
    foreach i $indices {
        set sx [lindex [lindex $strips $i] 0]
        via 1 [expr {$sx - 32}] $y1 [expr {$sx + 32}] $y2
    }
}

proc strip_x {term i} { return [lindex [lindex [dict get $term strips] $i] 0] }

# A MIM's regions in the core: top plate (metal4), the kit's bottom-plate
# strap on metal4 and the outline of the bottom plate (metal3). The strap sits
# on the right, or on the left when flipped.
proc mim {name x y flip w l} {
    set geo [place $name sky130_fd_pr__cap_mim_m3_1 $x $y $flip w $w l $l wmax 40 lmax 40]
    lassign [dict get $geo box] bx1 by1 bx2 by2
    if {$flip} {
        set strap  [list [expr {$bx1 - 288}] [expr {$by1 + 12}] [expr {$bx1 - 192}] [expr {$by2 - 12}]]
        set bottom [list [expr {$bx1 - 292}] $by1 $bx2 $by2]
    } else {
        set strap  [list [expr {$bx2 + 192}] [expr {$by1 + 12}] [expr {$bx2 + 288}] [expr {$by2 - 12}]]
        set bottom [list $bx1 $by1 [expr {$bx2 + 292}] $by2]
    }
    return [dict create \
        top [list [expr {$bx1 + 80}] [expr {$by1 + 80}] [expr {$bx2 - 80}] [expr {$by2 - 80}]] \
        strap $strap outline $bottom]
}

# width of a MIM's outline for a top plate of w um, with 0.4 um to spare
proc mim_width {w} { return [expr {[um $w] + 372 + 80}] }

# metal1 and a contact over a poly resistor's end
proc res_end {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 3}] $y1 [expr {$x2 + 3}] $y2
    rect mcon [expr {$x1 + 18}] [expr {$y1 + 20}] [expr {$x2 - 18}] [expr {$y2 - 20}]
}

# Segment length of a snake resistor that Magic extracts at total um. Its
# extracted length loses 4.29 um at the two heads and gains 0.217 um a
# segment at the bends (fitted to 6 and 80 segments of about 25 um).
proc snake_segment {total segments} {
    set length [expr {($total + 4.29) / $segments - 0.217}]
    return [expr {round($length * 200) / 200.0}]
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

load core
snap internal
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

# Fingers, left to right: dummy, A A, B B, B B, A A, dummy. A (xleft) has its
# drain on tankp and B (xright) on tankn. Inner strips alternate source and
# drain, so each pair of fingers shares its drain.
set group  [expr {$pair(nf) / 2}]
set pair_fingers [expr {4 * $group + 2}]
set pair_geo [place pair sky130_fd_pr__nfet_01v8 0 $pair_y 0 \
    w [expr {double($pair(w)) / $pair(nf)}] l $pair(l) nf $pair_fingers \
    viagt 100 viagb 100]
set pt [terminals $pair_geo]

proc pair_device {finger} {
    global group pair_fingers
    if {$finger == 1 || $finger == $pair_fingers} { return dummy }
    set g [expr {($finger - 2) / $group}]
    return [expr {$g == 0 || $g == 3 ? "A" : "B"}]
}

set h_top    [dict get $pt top]
set h_bottom [dict get $pt bottom]
set span     [expr {$h_top - $h_bottom}]
set vss_bus  [list [expr {$h_top - $span * 22 / 100}] [expr {$h_top - 20}]]
set da_bus   [list [expr {$h_bottom + $span * 39 / 100}] [expr {$h_bottom + $span * 61 / 100}]]
set db_bus   [list [expr {$h_bottom + 20}] [expr {$h_bottom + $span * 22 / 100}]]

# source, drain A and drain B strips
set sources {}
set drains_a {}
set drains_b {}
for {set s 0} {$s <= $pair_fingers} {incr s} {
    if {$s == 0 || $s == $pair_fingers || ($s - 1) % 2 == 0} {
        lappend sources $s
    } elseif {[pair_device $s] eq "A"} {
        lappend drains_a $s
    } else {
        lappend drains_b $s
    }
}
strap_strips $pt $sources  {*}$vss_bus
strap_strips $pt $drains_a {*}$da_bus
strap_strips $pt $drains_b {*}$db_bus
tie_dummy $pt 0 1
tie_dummy $pt $pair_fingers $pair_fingers

set pair_left  [expr {[strip_x $pt 0] - 32}]
set pair_right [expr {[strip_x $pt $pair_fingers] + 32}]
rect metal2 $pair_left [lindex $vss_bus 0] $pair_right [lindex $vss_bus 1]
rect metal2 [expr {-$trunk_x}] [lindex $da_bus 0] [expr {[strip_x $pt [lindex $drains_a end]] + 32}] [lindex $da_bus 1]
rect metal2 [expr {[strip_x $pt [lindex $drains_b 0]] - 32}] [lindex $db_bus 0] $trunk_x [lindex $db_bus 1]

# Gate buses sit beyond the rings: tankp (gates of B) on metal2, tankn
# (gates of A) on metal3, one pair of buses above and one below.
set ring_top    [dict get $pt ring_top]
set ring_bottom [dict get $pt ring_bottom]
set gate_bus(top)    [list [expr {$ring_top + 100}] [expr {$ring_top + 300}]]
set gate_bus(bottom) [list [expr {$ring_bottom - 300}] [expr {$ring_bottom - 100}]]
foreach side {top bottom} {
    set a_x {}
    set b_x {}
    foreach pad [dict get $pt pads] {
        lassign $pad f px py where
        if {$where ne $side} { continue }
        set device [pair_device $f]
        if {$device eq "dummy"} { continue }
        set y1 [expr {$side eq "top" ? $py - 23 : $py + 23}]
        set y2 [expr {$side eq "top" ? $py + 41 : $py - 41}]
        via 1 [expr {$px - 32}] $y1 [expr {$px + 32}] $y2
        lassign $gate_bus($side) b1 b2
        if {$device eq "B"} {
            rect metal2 [expr {$px - 32}] $y1 [expr {$px + 32}] $b1
            lappend b_x $px
        } else {
            via 2 [expr {$px - 40}] [expr {$y2 - 80 * ($side eq "top")}] \
                [expr {$px + 40}] [expr {$y2 + 80 * ($side eq "bottom")}]
            rect metal3 [expr {$px - 40}] $y1 [expr {$px + 40}] $b1
            lappend a_x $px
        }
    }
    lassign $gate_bus($side) b1 b2
    rect metal2 [expr {-$trunk_x}] $b1 [expr {[tcl::mathfunc::max {*}$b_x] + 35}] $b2
    rect metal3 [expr {[tcl::mathfunc::min {*}$a_x] - 40}] $b1 $trunk_x $b2
}

# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

# The left half (sign -1) hangs on tankp and the right half on tankn, each a
# mirror of the other. MIMs are flipped on the left so that the kit's
# bottom-plate strap faces outwards.
set trunk_edge  [expr {$trunk_x + $trunk_half}]
set vdd_side_x  [expr {$core_half - [um 1.5]}]
set vss_side_x  [expr {$core_half - [um 5]}]

# MIM of a tank half whose outline starts at inner (from the axis) and at
# ytop. The kit's cell spans -(w/2 + 0.93) to w/2 - 0.53 um about its origin.
proc tank_mim {name sign inner ytop w l} {
    set half_w [expr {[um $w] / 2}]
    set half_l [expr {[um $l] / 2 + 40}]
    set y [expr {$ytop - $half_l}]
    if {$sign < 0} {
        set x [expr {-$inner - $half_w - 186}]
        set cap [mim $name $x $y 1 $w $l]
    } else {
        set x [expr {$inner + $half_w + 186}]
        set cap [mim $name $x $y 0 $w $l]
    }
    return $cap
}

# ------------------------------------------------------------------------------
# Fixed capacitance
# ------------------------------------------------------------------------------

# Centred on the axis with its strap, the top plate on tankp and the bottom
# plate on tankn.
set fixed [mim fixed 0 [expr {$bank_top - [um $tank(fixed_l)] / 2 - 40}] 0 \
    $tank(fixed_w) $tank(fixed_l)]
lassign [dict get $fixed top] tx1 ty1 tx2 ty2
rect metal4 [expr {-$trunk_x}] [expr {$ty1 + 100}] [expr {$tx1 + 100}] [expr {$ty2 - 100}]
lassign [dict get $fixed strap] sx1 sy1 sx2 sy2
rect metal4 $sx1 [expr {$sy1 + 100}] $trunk_x [expr {$sy2 - 100}]

# ------------------------------------------------------------------------------
# Band bank
# ------------------------------------------------------------------------------

# Every unit of the bank is one cell drawn by the same procedure: a unit MIM,
# its own two-finger switch beside it and its own pull-up under the switch.
# Bit 0 has one cell a side, bit 1 two and bit 2 four, so every parasitic of a
# bit's plates scales with its weight. The row's buses (tank on metal4 above,
# vss and vdd on metal2 through the cells, the bit line on metal2 below) start
# at the inner edge of the first cell, so every cell sees the same wiring.
# Coordinates inside a cell are measured outwards from the axis and painted
# with the side's sign, so the left cells mirror the right ones.
set unit_mim_h   [expr {[um $tank(unit)] + 80}]
set unit_mim_w   [expr {[um $tank(unit)] + 372}]
set sw_params    [list w [expr {double($tank(switch_w)) / $tank(switch_nf)}] l 0.15 nf $tank(switch_nf)]
set pu_params    [list w $tank(pullup_w) l $tank(pullup_l) nf 1 viagt 100]
lassign [dict get [generate sky130_fd_pr__nfet_01v8 $sw_params] box] - sw_y1 - sw_y2
lassign [dict get [generate sky130_fd_pr__pfet_01v8 $pu_params] box] - pu_y1 - pu_y2
set sw_half      [expr {($sw_y2 - $sw_y1) / 2}]

# cell offsets from its inner edge (x) and the row's top (y)
set cell(sw_x)   [expr {$unit_mim_w + 120 + 210}]
set cell(pu_x)   [expr {$cell(sw_x) + 129}]
set cell(gate_x) [expr {$cell(sw_x) + 440}]
set cell(width)  [expr {$cell(gate_x) + 30 + [um 1.2]}]
set cell(mim_y)  -380
set cell(sw_y)   [expr {$cell(mim_y) - $unit_mim_h - 100 + 380}]
set cell(pu_y)   [expr {$cell(sw_y) - $sw_half - 53 - 200 - ($pu_y2 + 53)}]
set cell(src)    [list [expr {$cell(sw_y) - $sw_half + 189}] [expr {$cell(sw_y) - 380}]]
set cell(vdd)    [list [expr {$cell(pu_y) + 170}] [expr {$cell(pu_y) + 270}]]
set cell(line)   [list [expr {$cell(pu_y) + $pu_y1 - 264}] [expr {$cell(pu_y) + $pu_y1 - 200}]]
set cell(height) [expr {-[lindex $cell(line) 0]}]
if {$cell(sw_y) + $sw_half > $cell(mim_y)} {
    error "bank: the switch reaches above the unit MIM"
}

# Draws one cell at inner edge x0 (from the axis) below the row top y0 and
# returns the x of its gate column.
proc bank_cell {suffix sign x0 y0} {
    global tank cell sw_params pu_params unit_mim_h

    # unit MIM
    set cap [tank_mim xc$suffix $sign $x0 [expr {$y0 + $cell(mim_y)}] $tank(unit) $tank(unit)]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    rect metal4 [expr {$tx1 + 100}] [expr {$ty2 - 200}] [expr {$tx2 - 100}] $y0
    set mim_y1 [expr {$y0 + $cell(mim_y) - $unit_mim_h}]
    set mim_y2 [expr {$y0 + $cell(mim_y)}]

    # switch, flipped on the left so its gate pads mirror
    set xs [expr {$x0 + $cell(sw_x)}]
    set ys [expr {$y0 + $cell(sw_y)}]
    set st [terminals [place xsw$suffix sky130_fd_pr__nfet_01v8 [expr {$sign * $xs}] $ys \
        [expr {$sign < 0}] {*}$sw_params]]

    # plate: bottom plate to the shared drain strip on metal3
    set yc [expr {($mim_y1 + $mim_y2) / 2}]
    via 1 [expr {$sign * ($xs - 32)}] [expr {$yc - 60}] [expr {$sign * ($xs + 32)}] [expr {$yc + 60}]
    via 2 [expr {$sign * ($xs - 40)}] [expr {$yc - 60}] [expr {$sign * ($xs + 40)}] [expr {$yc + 60}]
    rect metal3 [expr {$sign * ($x0 + [um $tank(unit)] + 172)}] [expr {$yc - 100}] \
        [expr {$sign * ($xs + 40)}] [expr {$yc + 100}]

    # sources to the row's vss band
    lassign $cell(src) s1 s2
    foreach dx {-96 96} {
        via 1 [expr {$sign * ($xs + $dx - 32)}] [expr {$y0 + $s1}] [expr {$sign * ($xs + $dx + 32)}] [expr {$y0 + $s2}]
    }

    # gate bars to the gate column, which drops to the bit line
    set xg [expr {$x0 + $cell(gate_x)}]
    foreach pad [dict get $st pads] {
        lassign $pad f px py where
        rect metal1 [expr {$px - $sign * 29}] [expr {$py - 23}] [expr {$sign * ($xg + 30)}] [expr {$py + 23}]
        if {$where eq "top"} { set gate_top [expr {$py + 23}] }
    }
    lassign $cell(line) l1 l2
    rect metal1 [expr {$sign * ($xg - 30)}] [expr {$y0 + $l1}] [expr {$sign * ($xg + 30)}] $gate_top
    via 1 [expr {$sign * ($xg - 32)}] [expr {$y0 + $l1}] [expr {$sign * ($xg + 32)}] [expr {$y0 + $l2}]

    # pull-up: inner strip to the plate, outer strip and well to the vdd band
    set xu [expr {$x0 + $cell(pu_x)}]
    set yu [expr {$y0 + $cell(pu_y)}]
    set ut [terminals [place xup$suffix sky130_fd_pr__pfet_01v8 [expr {$sign * $xu}] $yu 0 {*}$pu_params]]
    set xd [expr {$xu - 129}]
    via 1 [expr {$sign * ($xd - 32)}] [expr {$yu - 32}] [expr {$sign * ($xd + 32)}] [expr {$yu + 32}]
    via 2 [expr {$sign * ($xd - 40)}] [expr {$yu - 40}] [expr {$sign * ($xd + 40)}] [expr {$yu + 40}]
    rect metal3 [expr {$sign * ($xs - 40)}] [expr {$yu - 40}] [expr {$sign * ($xs + 40)}] [expr {$yc + 60}]
    set xv [expr {$xu + 129}]
    lassign $cell(vdd) v1 v2
    via 1 [expr {$sign * ($xv - 32)}] [expr {$yu - 36}] [expr {$sign * ($xv + 32)}] [expr {$yu + 28}]
    rect metal2 [expr {$sign * ($xv - 32)}] [expr {$yu - 36}] [expr {$sign * ($xv + 32)}] [expr {$y0 + $v2}]
    set ring [dict get $ut ring_top]
    via 1 [expr {$sign * ($xu - 32)}] [expr {$ring - 23}] [expr {$sign * ($xu + 32)}] [expr {$ring + 41}]
    foreach pad [dict get $ut pads] {
        lassign $pad f px py where
        if {$where eq "bottom"} {
            rect metal1 $px [expr {$py - 23}] [expr {$sign * $xg}] [expr {$py + 23}]
        }
    }
    return $xg
}

set bit_top $bank_top
foreach bit {2 1 0} port {b2 b1 b0} {
    set units [lindex $tank(bits) $bit]
    lassign $cell(src) s1 s2
    lassign $cell(vdd) v1 v2
    lassign $cell(line) l1 l2
    foreach sign {-1 1} {
        set suffix [expr {$sign < 0 ? "p" : "n"}]
        set first [expr {$trunk_edge + [um 1]}]
        for {set k 0} {$k < $units} {incr k} {
            set letter [expr {$units > 1 ? [string index "abcd" $k] : ""}]
            set x0 [expr {$first + $k * $cell(width)}]
            set xg [bank_cell $bit$letter$suffix $sign $x0 $bit_top]
        }
        set last($sign) $xg

        # tank bus, and the vss and vdd bands out to their side rails
        rect metal4 [expr {$sign * $trunk_x}] [expr {$bit_top - 300}] [expr {$sign * ($xg + 30)}] $bit_top
        rect metal2 [expr {$sign * $first}] [expr {$bit_top + $s1}] [expr {$sign * ($vss_side_x + 150)}] [expr {$bit_top + $s2}]
        via 2 [expr {$sign * ($vss_side_x - 150)}] [expr {$bit_top + $s1}] [expr {$sign * ($vss_side_x + 150)}] [expr {$bit_top + $s2}]
        rect metal2 [expr {$sign * $first}] [expr {$bit_top + $v1}] [expr {$sign * ($vdd_side_x + 150)}] [expr {$bit_top + $v2}]
        via 2 [expr {$sign * ($vdd_side_x - 150)}] [expr {$bit_top + $v1}] [expr {$sign * ($vdd_side_x + 150)}] [expr {$bit_top + $v2}]
    }
    pin $port metal2 [expr {-$last(-1) - 32}] [expr {$bit_top + $l1}] [expr {$last(1) + 32}] [expr {$bit_top + $l2}]
    if {![info exists vdd_side_top]} { set vdd_side_top [expr {$bit_top + $v2}] }
    set vss_riser_bottom [expr {$bit_top + $s1}]
    set bit_top [expr {$bit_top - $cell(height) - $tank_gap}]
}
set bank_bottom $bit_top

foreach sign {-1 1} {
    rect metal3 [expr {$sign * $vss_side_x - 150}] $vss_riser_bottom [expr {$sign * $vss_side_x + 150}] 0
}

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------

# Each gate carries two varactors, low-threshold inside and standard outside.
# Source and drain strips all sit on vctrl. Gates are contacted at both ends
# and joined on metal1, then on metal3 at both ends of the bars, because the
# gate carries the tank's swing. A metal3 sheet joins the coupling MIM's
# bottom plate to the first bar ends and each varactor to the next.
set coup_top $bank_bottom
set var_finger_w [expr {double($tank(var_w)) / $tank(var_nf)}]
set var_params [list w $var_finger_w l $tank(var_l) nf $tank(var_nf) viagt 100 viagb 100]
lassign [dict get [generate [lindex $tank(var_types) 0] $var_params] box] var_x1 var_y1 var_x2 var_y2
set var_mid [expr {$coup_top - $var_y2}]
set inner [expr {$trunk_edge + [um 1]}]
foreach sign {-1 1} {
    set suffix [expr {$sign < 0 ? "p" : "n"}]
    set cap [tank_mim xcoup$suffix $sign $inner $coup_top $tank(coup_w) $tank(coup_l)]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    if {$sign < 0} {
        rect metal4 [expr {$tx2 - 200}] [expr {$ty1 + 60}] [expr {-$trunk_x}] [expr {$ty2 - 60}]
    } else {
        rect metal4 [expr {$tx1 + 200}] [expr {$ty1 + 60}] $trunk_x [expr {$ty2 - 60}]
    }
    lassign [dict get $cap outline] ox1 oy1 ox2 oy2
    set cap_outer [expr {$sign < 0 ? -$ox1 : $ox2}]
    set coup_plate_bottom $oy1
    set coup_bottom [expr {$var_mid + $var_y1}]

    set sheet_from [expr {$sign * ($cap_outer - 200)}]
    set edge [expr {$cap_outer + [um 2]}]
    set var_outer {}
    foreach type $tank(var_types) name {xvar xvarh} {
        set var_x [expr {$edge + ($var_x2 - $var_x1) / 2}]
        set geo [place $name$suffix $type [expr {$sign * $var_x}] $var_mid 0 {*}$var_params]
        set vt [terminals $geo]
        set v_top [dict get $vt top]
        set v_bottom [dict get $vt bottom]
        set v_len [expr {$v_top - $v_bottom}]
        set vctrl_plate [list [expr {$v_bottom + $v_len * 10 / 100}] [expr {$v_top - $v_len * 10 / 100}]]
        set vctrl_band [list [expr {($v_bottom + $v_top) / 2 - 200}] [expr {($v_bottom + $v_top) / 2 + 200}]]
        set all {}
        for {set k 0} {$k <= $tank(var_nf)} {incr k} { lappend all $k }
        strap_strips $vt $all {*}$vctrl_plate
        set var_left [expr {[strip_x $vt 0] - 32}]
        set var_right [expr {[strip_x $vt $tank(var_nf)] + 32}]
        rect metal2 $var_left [lindex $vctrl_plate 0] $var_right [lindex $vctrl_plate 1]
        lappend var_outer $var_left $var_right

        foreach where {top bottom} {
            set xs {}
            foreach pad [dict get $vt pads] {
                lassign $pad f px py w
                if {$w eq $where} { lappend xs $px; set gy($where) $py }
            }
            set gx1 [expr {[tcl::mathfunc::min {*}$xs] - 31}]
            set gx2 [expr {[tcl::mathfunc::max {*}$xs] + 31}]
            rect metal1 $gx1 [expr {$gy($where) - 23}] $gx2 [expr {$gy($where) + 23}]
            foreach x [list [expr {$gx1 + 40}] [expr {$gx2 - 40}]] {
                via 1 [expr {$x - 32}] [expr {$gy($where) - 32}] [expr {$x + 32}] [expr {$gy($where) + 32}]
                via 2 [expr {$x - 40}] [expr {$gy($where) - 40}] [expr {$x + 40}] [expr {$gy($where) + 40}]
            }
        }
        foreach x [list [expr {$gx1 + 40}] [expr {$gx2 - 40}]] {
            rect metal3 [expr {$x - 40}] [expr {$gy(bottom) - 40}] [expr {$x + 40}] [expr {$gy(top) + 40}]
        }
        set gate_inner [expr {$sign < 0 ? $gx2 - 40 : $gx1 + 40}]
        rect metal3 $sheet_from [expr {$gy(top) - 40}] $gate_inner [expr {$gy(bottom) + 40}]
        set sheet_from [expr {$sign < 0 ? $gx1 + 40 : $gx2 - 40}]

        if {[llength $var_outer] == 2} { set first_x [expr {$sign * $var_x}] }
        set outer_end [expr {$sign < 0 ? [dict get $vt left] : [dict get $vt right]}]
        set edge [expr {abs($outer_end) + [um 2]}]
    }

    # wells to the vdd side rail, along the rings' top and bottom
    set vx [expr {$outer_end + $sign * [um 0.6]}]
    foreach ring [list [dict get $vt ring_top] [dict get $vt ring_bottom]] {
        rect metal1 $first_x [expr {$ring - 23}] $vx [expr {$ring + 23}]
        via 1 [expr {$vx - 32}] [expr {$ring - 32}] [expr {$vx + 32}] [expr {$ring + 32}]
        rect metal2 [expr {$vx - 32}] [expr {$ring - 40}] [expr {$sign * $vdd_side_x}] [expr {$ring + 40}]
        via 2 [expr {$sign * $vdd_side_x - 150}] [expr {$ring - 40}] [expr {$sign * $vdd_side_x + 150}] [expr {$ring + 40}]
    }
    set var_band($sign) $vctrl_band
    set var_edges($sign) [list [tcl::mathfunc::min {*}$var_outer] [tcl::mathfunc::max {*}$var_outer]]
    lassign $var_edges($sign) x1 x2
    rect metal2 $x1 [lindex $vctrl_band 0] $x2 [lindex $vctrl_band 1]
}
rect metal2 [lindex $var_edges(-1) 1] [lindex $var_band(-1) 0] [lindex $var_edges(1) 0] [lindex $var_band(-1) 1]
pin vctrl metal2 [expr {-$core_half}] [lindex $var_band(-1) 0] [lindex $var_edges(-1) 0] [lindex $var_band(-1) 1]

# ------------------------------------------------------------------------------
# Varactor gate bias
# ------------------------------------------------------------------------------

set bias_nx   80
set bias_seg  [snake_segment $tank(bias_l) $bias_nx]
set bias_top  [expr {$coup_bottom - [um 2]}]
set bias_y    [expr {$bias_top - [um $bias_seg] / 2 - [um 0.6]}]
set bias_half [expr {[um [expr {$bias_nx * 0.83 / 2 + 0.6}]]}]
foreach sign {-1 1} {
    set suffix [expr {$sign < 0 ? "p" : "n"}]
    set geo [place xbias$suffix sky130_fd_pr__res_high_po_0p35 \
        [expr {$sign * ($inner + $bias_half)}] $bias_y 0 l $bias_seg snake 1 nx $bias_nx]
    set ends [lsort -integer -index 0 [dict get $geo ends]]
    foreach e $ends { res_end {*}$e }
    set gate_end [lindex $ends [expr {$sign < 0 ? 1 : 0}]]
    set vvar_end [lindex $ends [expr {$sign < 0 ? 0 : 1}]]
    lassign $gate_end ex1 ey1 ex2 ey2
    stack 1 3 [expr {$ex1 - 30}] [expr {$ey2 - 180}] [expr {$ex2 + 30}] [expr {$ey2 - 40}]
    rect metal3 [expr {$ex1 - 30}] [expr {$ey2 - 180}] [expr {$ex2 + 30}] [expr {$coup_plate_bottom + 200}]
    set riser_inner($sign) [expr {$sign < 0 ? $ex2 + 30 : $ex1 - 30}]
    set snake_inner($sign) [lindex [dict get $geo box] [expr {$sign < 0 ? 2 : 0}]]
    lassign $vvar_end vx1 vy1 vx2 vy2
    via 1 [expr {$vx1 - 30}] [expr {$vy1 + 40}] [expr {$vx2 + 30}] [expr {$vy1 + 180}]
    set vvar_y [list [expr {$vy1 - 200}] [expr {$vy1 - 40}]]
    rect metal2 [expr {$vx1 - 30}] [lindex $vvar_y 0] [expr {$vx2 + 30}] [expr {$vy1 + 180}]
    set bias_bottom [expr {$vy1 - 200}]
}
rect metal2 [expr {-$inner - 2 * $bias_half}] [lindex $vvar_y 0] [expr {$inner + 2 * $bias_half}] [lindex $vvar_y 1]
pin vvar metal2 [expr {-$core_half}] [lindex $vvar_y 0] [expr {-$inner - 2 * $bias_half}] [lindex $vvar_y 1]
set tail_top [expr {$bias_bottom - [um 33]}]
set trunk_bottom $coup_plate_bottom

# ------------------------------------------------------------------------------
# Gate reset
# ------------------------------------------------------------------------------

# Each reset sits between the axis and its gate riser, the series resistor
# next to the riser and the switch inside it. The switches' gates meet on
# metal3 across the axis, and the right one drops to the wake bypass.
set reset_params  [list w $tank(reset_w) l $tank(reset_l) nf 1]
set series_params [list l $tank(series_l)]
set series_ends [dict get [generate sky130_fd_pr__res_high_po_0p35 $series_params] ends]
lassign [lindex [lsort -integer -index 1 $series_ends] 0] - end_y1 - end_y2
set reset_y [expr {$bias_y + ($end_y1 + $end_y2) / 2}]
foreach sign {-1 1} {
    set suffix [expr {$sign < 0 ? "p" : "n"}]
    set series_x [expr {abs($snake_inner($sign)) - [um 3]}]
    set switch_x [expr {$series_x - [um 3.5]}]

    # series resistor, gate end up to the riser on metal3
    set geo [place xseries$suffix sky130_fd_pr__res_high_po_0p35 [expr {$sign * $series_x}] $bias_y 0 \
        {*}$series_params]
    set ends [lsort -integer -index 1 [dict get $geo ends]]
    lassign [lindex $ends 1] ex1 ey1 ex2 ey2
    stack 1 3 [expr {$ex1 - 30}] [expr {$ey2 - 180}] [expr {$ex2 + 30}] [expr {$ey2 - 40}]
    rect metal3 [expr {$sign < 0 ? $ex1 - 30 : $ex2 + 30}] [expr {$ey2 - 180}] $riser_inner($sign) [expr {$ey2 - 40}]
    lassign [lindex $ends 0] rx1 ry1 rx2 ry2

    # switch, outer strip to the resistor on metal1, inner strip to vvar
    set geo [place xreset$suffix sky130_fd_pr__nfet_01v8 [expr {$sign * $switch_x}] $reset_y 0 {*}$reset_params]
    set rt [terminals $geo]
    set outer_strip [strip_x $rt [expr {$sign < 0 ? 0 : 1}]]
    set inner_strip [strip_x $rt [expr {$sign < 0 ? 1 : 0}]]
    rect metal1 $outer_strip [expr {$reset_y - 23}] [expr {$sign < 0 ? $rx1 : $rx2}] [expr {$reset_y + 23}]
    via 1 [expr {$inner_strip - 32}] [expr {$reset_y - 60}] [expr {$inner_strip + 32}] [expr {$reset_y + 60}]
    rect metal2 [expr {$inner_strip - 32}] [lindex $vvar_y 0] [expr {$inner_strip + 32}] [expr {$reset_y + 60}]
    foreach pad [dict get $rt pads] {
        lassign $pad f px py where
        set wake_pad($sign,$where) [list $px $py]
    }
    lassign $wake_pad($sign,top) px py
    lassign $wake_pad($sign,bottom) - py_bottom
    set wake_col($sign) [expr {$px - $sign * [um 1.2]}]
    rect metal1 $wake_col($sign) [expr {$py - 23}] $px [expr {$py + 23}]
    rect metal1 $wake_col($sign) [expr {$py_bottom - 23}] $px [expr {$py_bottom + 23}]
    rect metal1 [expr {$wake_col($sign) - 30}] [expr {$py_bottom - 23}] [expr {$wake_col($sign) + 30}] [expr {$py + 23}]
    stack 1 3 [expr {$wake_col($sign) - 40}] [expr {$py - 40}] [expr {$wake_col($sign) + 40}] [expr {$py + 40}]
}
set reset_wake_y [lindex $wake_pad(1,top) 1]
rect metal3 [expr {$wake_col(-1) - 40}] [expr {$reset_wake_y - 40}] [expr {$wake_col(1) + 40}] [expr {$reset_wake_y + 40}]

# ------------------------------------------------------------------------------
# Tank trunks
# ------------------------------------------------------------------------------

foreach {net sign} {tankp -1 tankn 1} {
    set x [expr {$sign * $trunk_x}]
    pin $net metal4 [expr {$x - $trunk_half}] $trunk_bottom [expr {$x + $trunk_half}] 0
}

# drains to the trunks
stack 2 4 [expr {-$trunk_x - $trunk_half}] [lindex $da_bus 0] [expr {-$trunk_x + $trunk_half}] [lindex $da_bus 1]
stack 2 4 [expr {$trunk_x - $trunk_half}] [lindex $db_bus 0] [expr {$trunk_x + $trunk_half}] [lindex $db_bus 1]

# cross-coupling: gate buses of B to tankp, of A to tankn
set p1 [expr {-$trunk_x - $trunk_half}]
set p2 [expr {-$trunk_x + $trunk_half}]
set n1 [expr {$trunk_x - $trunk_half}]
set n2 [expr {$trunk_x + $trunk_half}]
lassign $gate_bus(top) top1 top2
lassign $gate_bus(bottom) bottom1 bottom2
stack 2 4 $p1 $top1 $p2 $top2
stack 2 4 $p1 $bottom1 $p2 $bottom2
via 3 $n1 $top1 $n2 $top2
via 3 $n1 $bottom1 $n2 $bottom2

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# Rows of pfets share their n-well rings. Each row ends in a dummy finger on
# vdd at both sides, and its gates are joined by a metal1 bar over the top.
set tail_active [expr {$tail(nf) / $tail(rows)}]
set tail_fingers [expr {$tail_active + 2}]
set tail_finger_w [expr {double($tail(w)) / $tail(nf)}]
set tail_rows {}
set row_y $tail_top
for {set r 0} {$r < $tail(rows)} {incr r} {
    set entry [generate sky130_fd_pr__pfet_01v8 [list \
        w $tail_finger_w l $tail(l) nf $tail_fingers botc 0 viagt 100 viagb 100]]
    lassign [dict get $entry box] - by1 - by2
    set pitch [expr {$by2 - $by1}]
    set y [expr {$row_y - $by2}]
    set geo [place tail$r sky130_fd_pr__pfet_01v8 0 $y 0 \
        w $tail_finger_w l $tail(l) nf $tail_fingers botc 0 viagt 100 viagb 100]
    lappend tail_rows [terminals $geo]
    set row_y [expr {$row_y - $pitch}]
}
set tail_bottom $row_y

set strap_half 150
set tap_straps  [list [um -8] 0 [um 8]]
set vdd_straps  [list [um -12] [um -4] [um 4] [um 12]]
foreach term $tail_rows {
    set s1 [lindex [lindex [dict get $term strips] 0] 1]
    set s2 [lindex [lindex [dict get $term strips] 0] 2]
    set len [expr {$s2 - $s1}]
    set vdd_band [list [expr {$s1 + $len * 55 / 100}] [expr {$s2 - 20}]]
    set tap_band [list [expr {$s1 + 20}] [expr {$s1 + $len * 45 / 100}]]
    set vdd_strips {}
    set tap_strips {}
    for {set s 0} {$s <= $tail_fingers} {incr s} {
        if {$s == 0 || $s == $tail_fingers || $s % 2 == 1} {
            lappend vdd_strips $s
        } else {
            lappend tap_strips $s
        }
    }
    strap_strips $term $vdd_strips {*}$vdd_band
    strap_strips $term $tap_strips {*}$tap_band
    tie_dummy $term 0 1
    tie_dummy $term $tail_fingers $tail_fingers
    set left  [expr {[strip_x $term 0] - 32}]
    set right [expr {[strip_x $term $tail_fingers] + 32}]
    rect metal2 $left [lindex $vdd_band 0] $right [lindex $vdd_band 1]
    rect metal2 $left [lindex $tap_band 0] $right [lindex $tap_band 1]
    foreach x $vdd_straps {
        via 2 [expr {$x - $strap_half}] [lindex $vdd_band 0] [expr {$x + $strap_half}] [lindex $vdd_band 1]
    }
    foreach x $tap_straps {
        via 2 [expr {$x - $strap_half}] [lindex $tap_band 0] [expr {$x + $strap_half}] [lindex $tap_band 1]
    }

    # gate bar over fingers 2 to n-1
    set bar {}
    foreach pad [dict get $term pads] {
        lassign $pad f px py
        if {$f == 1 || $f == $tail_fingers} { continue }
        lappend bar $px
        set bar_y $py
    }
    set bar_left  [expr {[tcl::mathfunc::min {*}$bar] - 46}]
    set bar_right [expr {[tcl::mathfunc::max {*}$bar] + 46}]
    rect metal1 $bar_left [expr {$bar_y - 23}] $bar_right [expr {$bar_y + 23}]
    foreach x [list [expr {$bar_left + 40}] [expr {$bar_right - 40}]] {
        via 1 [expr {$x - 32}] [expr {$bar_y - 32}] [expr {$x + 32}] [expr {$bar_y + 32}]
        via 2 [expr {$x - 40}] [expr {$bar_y - 40}] [expr {$x + 40}] [expr {$bar_y + 40}]
    }
    set gate_strap_x [list [expr {$bar_left + 40}] [expr {$bar_right - 40}]]
}

# vertical straps through every row
foreach x [concat $vdd_straps $tap_straps] {
    rect metal3 [expr {$x - $strap_half}] $tail_bottom [expr {$x + $strap_half}] $tail_top
}
foreach x $gate_strap_x {
    rect metal3 [expr {$x - 40}] $tail_bottom [expr {$x + 40}] $tail_top
}

# ------------------------------------------------------------------------------
# Tail gate filter
# ------------------------------------------------------------------------------

# Hold capacitors flank the tail, two a side. Their top plates (the filter
# node) rise on metal4 to a bar above them, which joins the tail's gate strap
# on its own side.
set hold_gap [um 2]
set hold_y   [expr {$tail_top - [um 1] - [um $tail(hold_l)] / 2 - 80}]
set tail_edge [expr {[dict get [lindex $tail_rows 0] right] + [um 1.5]}]
set gate_bar [list [expr {$tail_top + [um 0.6]}] [expr {$tail_top + [um 1.8]}]]
set hold_bottom 0
foreach sign {-1 1} {
    set edge $tail_edge
    set outer $edge
    for {set i 0} {$i < $tail(holds) / 2} {incr i} {
        set width [mim_width $tail(hold_w)]
        set x [expr {$sign * ($edge + $width / 2)}]
        set cap [mim hold[expr {$sign < 0 ? $i : $i + $tail(holds) / 2}] $x $hold_y 0 $tail(hold_w) $tail(hold_l)]
        lassign [dict get $cap top] tx1 ty1 tx2 ty2
        rect metal4 [expr {$tx1 + 200}] $ty2 [expr {$tx2 - 200}] [lindex $gate_bar 1]
        lassign [dict get $cap outline] ox1 oy1 ox2 oy2
        set hold_bottom $oy1
        set edge [expr {$edge + $width + $hold_gap}]
        set outer [expr {$sign < 0 ? min($outer, $ox1) : max($outer, $ox2)}]
    }
    set outer_x($sign) [expr {abs($outer)}]
    set strap [lindex $gate_strap_x [expr {$sign < 0 ? 0 : 1}]]
    rect metal4 [expr {$sign * abs($outer)}] [lindex $gate_bar 0] [expr {$strap - $sign * 60}] [lindex $gate_bar 1]
    rect metal3 [expr {$strap - 40}] [expr {$tail_top - 100}] [expr {$strap + 40}] [lindex $gate_bar 1]
    via 3 [expr {$strap - 60}] [lindex $gate_bar 0] [expr {$strap + 60}] [lindex $gate_bar 1]
}

# filter resistor above the tail, left of the axis
set filter_seg [snake_segment $tail(filter_l) 6]
set filter_y [expr {[lindex $gate_bar 1] + [um 2.5] + [um $filter_seg] / 2}]
set geo [place filter sky130_fd_pr__res_high_po_0p35 [um -18] $filter_y 0 \
    l $filter_seg snake 1 nx 6]
set ends [lsort -integer -index 0 [dict get $geo ends]]
foreach e $ends { res_end {*}$e }
lassign [lindex $ends 1] ex1 ey1 ex2 ey2
stack 1 4 [expr {$ex1 - 30}] [expr {$ey1 - 40}] [expr {$ex2 + 30}] [expr {$ey1 + 100}]
rect metal4 [expr {$ex1 - 30}] [lindex $gate_bar 0] [expr {$ex2 + 30}] [expr {$ey1 + 100}]
rect metal4 [expr {$ex1 - 30}] [lindex $gate_bar 0] [lindex $gate_strap_x 0] [lindex $gate_bar 1]
lassign [lindex $ends 0] vx1 vy1 vx2 vy2
via 1 [expr {$vx1 - 30}] [expr {$vy1 + 40}] [expr {$vx2 + 30}] [expr {$vy1 + 180}]
set vbp_y [list [expr {$vy1 + 40}] [expr {$vy1 + 180}]]

# wake bypass above the tail, right of the axis
set bypass_fingers $tail(bypass_nf)
set geo [place bypass sky130_fd_pr__nfet_01v8 [um 18] $filter_y 0 \
    w [expr {double($tail(bypass_w)) / $tail(bypass_nf)}] l 0.15 nf $bypass_fingers]
set bt [terminals $geo]
set b_top [dict get $bt top]
set b_bottom [dict get $bt bottom]
set b_len [expr {$b_top - $b_bottom}]
set gate_band [list [expr {$b_bottom + 20}] [expr {$b_bottom + $b_len * 45 / 100}]]
set boost_band [list [expr {$b_bottom + $b_len * 55 / 100}] [expr {$b_top - 20}]]
set evens {}
set odds {}
for {set s 0} {$s <= $bypass_fingers} {incr s} {
    if {$s % 2 == 0} { lappend evens $s } else { lappend odds $s }
}
strap_strips $bt $evens {*}$gate_band
strap_strips $bt $odds {*}$boost_band
set bl [expr {[strip_x $bt 0] - 32}]
set br [expr {[strip_x $bt $bypass_fingers] + 32}]
rect metal2 $bl [lindex $gate_band 0] $br [lindex $gate_band 1]
rect metal2 $bl [lindex $boost_band 0] $br [lindex $boost_band 1]
foreach side {top bottom} {
    set xs {}
    foreach pad [dict get $bt pads] {
        lassign $pad f px py where
        if {$where eq $side} { lappend xs $px; set wake_y($side) $py }
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 29}] [expr {$wake_y($side) - 23}] \
        [expr {[dict get $bt right] + [um 0.6]}] [expr {$wake_y($side) + 23}]
}
set wake_x [expr {[dict get $bt right] + [um 0.6]}]

# wake up to the gate reset switches
set wake_top $wake_y(top)
set wake_pads {}
foreach pad [dict get $bt pads] {
    lassign $pad f px py where
    if {$where eq "top"} { lappend wake_pads $px }
}
rect metal1 [expr {$wake_col(1) - 40}] [expr {$wake_top - 23}] [tcl::mathfunc::min {*}$wake_pads] [expr {$wake_top + 23}]
stack 1 3 [expr {$wake_col(1) - 40}] [expr {$wake_top - 40}] [expr {$wake_col(1) + 40}] [expr {$wake_top + 40}]
rect metal3 [expr {$wake_col(1) - 40}] [expr {$wake_top - 40}] [expr {$wake_col(1) + 40}] $reset_wake_y
rect metal1 [expr {$wake_x - 60}] [expr {$wake_y(bottom) - 23}] $wake_x [expr {$wake_y(top) + 23}]
set strap [lindex $gate_strap_x 1]
stack 2 4 $bl [lindex $gate_band 0] [expr {$bl + 160}] [lindex $gate_band 1]
rect metal4 $bl [lindex $gate_bar 0] [expr {$bl + 160}] [lindex $gate_band 1]
rect metal4 $bl [lindex $gate_bar 0] $strap [lindex $gate_bar 1]

# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

# The tap leaves the tail on metal4 and rises to the coil on metal5 along the
# axis, over the tank.
set tap_plate [list [expr {$tail_top + [um 0.6]}] [expr {$tail_top + [um 2.4]}]]
set tap_left  [expr {[lindex $tap_straps 0] - $strap_half}]
set tap_right [expr {[lindex $tap_straps end] + $strap_half}]
foreach x $tap_straps {
    rect metal3 [expr {$x - $strap_half}] $tail_top [expr {$x + $strap_half}] [lindex $tap_plate 1]
    via 3 [expr {$x - $strap_half}] [lindex $tap_plate 0] [expr {$x + $strap_half}] [lindex $tap_plate 1]
}
rect metal4 $tap_left [lindex $tap_plate 0] $tap_right [lindex $tap_plate 1]
via 4 [um -1.5] [lindex $tap_plate 0] [um 1.5] [lindex $tap_plate 1]
pin tap metal5 [um -1.5] [lindex $tap_plate 0] [um 1.5] 0

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

# vss along the top edge on metal3; the pair's source bus rises to it on
# metal4 along the axis
set vss_rail [list [expr {-$rail_h}] 0]
stack 2 4 -80 [lindex $vss_bus 0] 80 [lindex $vss_bus 1]
rect metal4 -80 [lindex $vss_bus 0] 80 [lindex $vss_rail 1]
via 3 -80 [lindex $vss_rail 0] 80 [lindex $vss_rail 1]
pin vss metal3 [expr {-$core_half}] [lindex $vss_rail 0] $core_half [lindex $vss_rail 1]

# vdd along the bottom edge on metal3, fed by the tail's straps and the hold
# capacitors' bottom plates
set vdd_rail [list [expr {min($hold_bottom, $tail_bottom) - [um 3]}] [expr {min($hold_bottom, $tail_bottom) - [um 1]}]]
foreach x $vdd_straps {
    rect metal3 [expr {$x - $strap_half}] [lindex $vdd_rail 0] [expr {$x + $strap_half}] $tail_bottom
}
foreach sign {-1 1} {
    rect metal3 [expr {$sign * $tail_edge}] [lindex $vdd_rail 0] [expr {$sign * $outer_x($sign)}] [expr {$hold_bottom + 10}]
}
pin vdd metal3 [expr {-$core_half}] [lindex $vdd_rail 0] $core_half [lindex $vdd_rail 1]
foreach sign {-1 1} {
    rect metal3 [expr {$sign * $vdd_side_x - 150}] [lindex $vdd_rail 0] [expr {$sign * $vdd_side_x + 150}] $vdd_side_top
}

# bias inputs to the edges on metal2
pin vbp metal2 [expr {-$core_half}] [lindex $vbp_y 0] [expr {$vx2 + 30}] [lindex $vbp_y 1]
pin vboost metal2 $br [lindex $boost_band 0] $core_half [lindex $boost_band 1]
via 1 [expr {$wake_x - 64}] [expr {$wake_y(bottom) - 23}] $wake_x [expr {$wake_y(bottom) + 60}]
pin wake metal2 [expr {$wake_x - 64}] [expr {$wake_y(bottom) - 23}] $core_half [expr {$wake_y(bottom) + 60}]

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "drc errors: $errors"
writeall force
gds write core.gds
quit -noprompt
