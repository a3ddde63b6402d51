namespace eval write_driver {
    # metal2 channel centres between the through-tracks (0.2 wide, 0.41 pitch)
    variable X1 1.41
    variable X2 1.82
    variable X3 2.23
    variable X4 2.64
    variable X5 3.05
    variable X6 3.46
    variable y 0
    variable height 0
}

proc write_driver::f {v} { return [format %.3fum $v] }

proc write_driver::rect {layer x0 y0 x1 y1} {
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    paint $layer
}

# diffusion contact 0.16 high centred at c across strip x0..x1, with its metal1
proc write_driver::contact_at {type x0 x1 c} {
    if {$type eq "n"} {set layer ndc} else {set layer pdc}
    rect $layer [expr {$x0 + 0.07}] [expr {$c - 0.08}] [expr {$x1 - 0.07}] [expr {$c + 0.08}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$c - 0.08}] [expr {$x1 - 0.02}] [expr {$c + 0.08}]
}

# contact or gate placed gap above the cursor; the cursor moves to its top, the centre is returned
proc write_driver::contact {type x0 x1 gap} {
    variable y
    set c [expr {$y + $gap + 0.08}]
    contact_at $type $x0 $x1 $c
    set y [expr {$c + 0.08}]
    return $c
}

proc write_driver::gate {xl xr gap} {
    variable y
    set g [expr {$y + $gap + 0.065}]
    rect poly $xl [expr {$g - 0.065}] $xr [expr {$g + 0.065}]
    set y [expr {$g + 0.065}]
    return $g
}

proc write_driver::skip {d} {
    variable y
    set y [expr {$y + $d}]
    return $y
}

# via1 centred at (x,y); metal1 enclosure along x, or along y for the VDD track
proc write_driver::via1 {x y {dir x}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "x"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc write_driver::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# poly contact at (x,y) with a metal1 pad xl..xr and, unless via is 0, a via1 to the channel
proc write_driver::pcontact {x y {xl ""} {xr ""} {via 1}} {
    if {$xl eq ""} {set xl [expr {$x - 0.225}]}
    if {$xr eq ""} {set xr [expr {$x + 0.225}]}
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 $xl [expr {$y - 0.105}] $xr [expr {$y + 0.105}]
    if {$via} {via1 $x $y}
}

# metal1 strap at the height of contact c
proc write_driver::strap {x0 x1 c} {
    rect metal1 $x0 [expr {$c - 0.08}] $x1 [expr {$c + 0.08}]
}

proc write_driver::wire2 {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc write_driver::draw {} {
    variable X1
    variable X2
    variable X3
    variable X4
    variable X5
    variable X6
    variable y
    variable height

    # strip edges: nmos from 0.80 (W 0.3, 1.0, 1.5), pmos up to 4.18 (W 0.3, 0.5, 1.0)
    set n0 0.80
    set n3 1.10
    set n10 1.80
    set n15 2.30
    set p1 4.18
    set p3 3.88
    set p5 3.68
    set p10 3.18
    set nl [expr {$n0 - 0.18}]
    set pr [expr {$p1 + 0.18}]
    set vddp 3.69
    set vdd 4.59
    # gaps: local contact, contact beside a crossing strap or pad, bare series node
    set s 0.11
    set x 0.25
    set b 0.25

    # DINB inverter and the two NOR2 (dnL, dnR) on VDDP
    set y 1.25
    set bottom $y
    set c0 [contact n $n0 $n3 0.07]
    contact_at p $p5 $p1 $c0
    set g1 [gate $nl $pr $x]
    set c1 [contact n $n0 $n3 0.14]
    contact_at p $p10 $p1 $c1
    set g2 [gate $nl $pr $s]
    set c2 [contact n $n0 $n3 $x]
    set g3 [gate $nl $pr $x]
    set c3a [expr {$y + $s + 0.08}]
    set c3b [expr {$c3a + 0.51}]
    set c3 [expr {($c3a + $c3b) / 2}]
    contact_at p $p10 $p1 $c3a
    contact_at n $n0 $n3 $c3
    contact_at p $p10 $p1 $c3b
    set y [expr {$c3b + 0.08}]
    set g4 [gate $nl $pr $s]
    set c4 [contact n $n0 $n3 $s]
    set g5 [gate $nl $pr $x]
    set c5 [contact n $n0 $n3 $x]
    contact_at p $p10 $p1 $c5
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n3 $top
    rect pdiff $p5 $bottom $p1 [expr {$c1 - 0.15}]
    rect pdiff $p10 [expr {$c1 - 0.15}] $p1 [expr {$c3a + 0.15}]
    rect pdiff $p10 [expr {$c3b - 0.15}] $p1 $top

    # DIN enters at the bottom edge
    wire2 1.80 0 [expr {$g3 + 0.145}]
    pcontact 1.80 $g1
    pcontact 1.80 $g3
    strap 1.00 3.80 $c0
    via1 $X3 $c0
    pcontact $X3 $g5
    wire2 $X3 $c0 $g5
    pcontact $X4 $g2
    pcontact $X4 $g4
    strap 1.00 3.10 $c2
    via1 $X5 $c2
    strap 3.00 3.30 $c3a
    via1 $X5 $c3a
    strap 1.00 1.90 $c4
    via1 $X2 $c4
    strap 1.80 3.30 $c5
    via1 $X2 $c5
    foreach c [list $c1 $c3 $c5] {
        strap 0.13 1.00 $c
    }
    via1 $vddp $c1
    via1 $vddp $c3b

    # WENB inverter on VDDP
    set bottom [skip 0.21]
    set c6 [contact n $n0 $n3 0.07]
    contact_at p $p5 $p1 $c6
    set g6 [gate $nl $pr $x]
    set c7 [contact n $n0 $n3 $x]
    contact_at p $p5 $p1 $c7
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n3 $top
    rect pdiff $p5 $bottom $p1 $top
    strap 1.00 3.80 $c6
    via1 $X4 $c6
    wire2 $X4 $g2 $c6
    pcontact $X1 $g6
    strap 0.13 1.00 $c7
    via1 $vddp $c7

    # VDDP well and its tie; VDDP comes up from the bottom edge as far as the tie
    set tap [expr {$top + 0.35 + 0.15}]
    rect nsd 3.40 [expr {$tap - 0.15}] 4.20 [expr {$tap + 0.15}]
    rect nsc 3.47 [expr {$tap - 0.08}] 4.13 [expr {$tap + 0.08}]
    strap 3.42 4.18 $tap
    via1 $vddp $tap
    rect metal2 3.50 0 3.88 [expr {$tap + 0.2}]
    set well_top [expr {$tap + 0.15 + 0.24}]
    rect nwell 2.85 0.94 4.49 $well_top

    # ISO clamps on dnL, dnR and WEN, in the space between the wells
    set bottom [skip 0.21]
    set c8 [contact n $n0 $n3 0.07]
    set g7 [gate $nl 2.70 $s]
    set c9 [contact n $n0 $n3 $s]
    set g8 [gate $nl 2.70 $s]
    set c10 [contact n $n0 $n3 $s]
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n3 $top
    set bottom [skip 0.21]
    set c11 [contact n $n0 $n3 0.07]
    set g9 [gate $nl 2.70 $s]
    set c12 [contact n $n0 $n3 $s]
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n3 $top
    rect poly 2.57 [expr {$g7 - 0.065}] 2.70 [expr {$g9 + 0.065}]
    pcontact $X4 $g8
    set iso [expr {$g8 + 0.45}]
    wire2 $X4 [expr {$g8 - 0.145}] [expr {$iso + 0.145}]
    via2 $X4 $iso
    rect metal3 0 [expr {$iso - 0.15}] 4.80 [expr {$iso + 0.15}]
    set wen [expr {$iso + 0.6}]
    via2 $X1 $wen
    rect metal3 0 [expr {$wen - 0.15}] 4.80 [expr {$wen + 0.15}]
    strap 1.00 3.10 $c8
    via1 $X5 $c8
    strap 1.00 1.90 $c10
    via1 $X2 $c10
    strap 1.00 1.50 $c11
    via1 $X1 $c11
    foreach c [list $c9 $c12] {
        strap 0.13 1.00 $c
    }

    # VDD well tie, 1.8 above the VDDP well
    set vdd_well [expr {$well_top + 1.8}]
    set vtap [expr {$vdd_well + 0.24 + 0.15}]
    rect nsd 3.40 [expr {$vtap - 0.15}] 4.20 [expr {$vtap + 0.15}]
    rect nsc 3.47 [expr {$vtap - 0.08}] 4.13 [expr {$vtap + 0.08}]
    strap 3.42 4.60 $vtap
    via1 $vdd $vtap y

    # kg = NOR3(WEN, dnL, dnR) on VDD, and its ISOB pull-up MPK3
    set y [expr {max($vtap + 0.15 + 0.35, $top + 0.21)}]
    set bottom $y
    set c13 [contact n $n0 $n3 0.07]
    contact_at p $p5 $p1 $c13
    set gG1 [gate $nl $pr $x]
    set c14 [contact n $n0 $n3 $x]
    set gG2 [gate $nl $pr $s]
    set c15 [contact n $n0 $n3 $s]
    set gG3 [gate $nl $pr $s]
    set c16 [contact n $n0 $n3 $x]
    contact_at p $p5 $p1 $c16
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n3 $top
    rect pdiff $p5 $bottom $p1 $top
    set gK3 [gate 3.31 $pr [expr {$x - 0.07}]]
    pcontact $X1 $gG1
    wire2 $X1 $g6 $gG1
    pcontact $X5 $gG2
    pcontact $X2 $gG3 1.67 2.12
    # kg from both nmos drains and the pmos drain, up to the keeper gate
    strap 1.00 1.42 $c14
    rect metal1 1.26 [expr {$c14 - 0.08}] 1.42 [expr {$c16 + 0.08}]
    strap 1.00 3.80 $c16
    via1 $X1 $c16
    foreach c [list $c13 $c15] {
        strap 0.13 1.00 $c
    }
    strap 4.00 4.60 $c13
    via1 $vdd $c13 y

    # pgL = not dnR, pgR = not dnL, with the ISOB pull-ups MPK1 and MPK2 between them
    set c17 [contact p $p5 $p1 $x]
    contact_at n $n0 $n3 $c17
    set gE [gate $nl $pr $s]
    set c18 [contact n $n0 $n3 $x]
    contact_at p $p5 $p1 $c18
    rect ndiff $n0 [expr {$c17 - 0.15}] $n3 [expr {$c18 + 0.15}]
    rect pdiff $p5 [expr {$c17 - 0.15}] $p1 [expr {$c18 + 0.15}]
    rect pdiff $p3 [expr {$c16 + 0.15}] $p1 [expr {$c17 - 0.15}]
    set gK1 [gate 3.31 $pr $x]
    set c19 [contact p $p3 $p1 $x]
    set gK2 [gate 3.31 $pr $x]
    set c20 [contact n $n0 $n3 $x]
    contact_at p $p5 $p1 $c20
    set gF [gate $nl $pr $x]
    set c21 [contact n $n0 $n3 $x]
    contact_at p $p10 $p1 $c21
    rect ndiff $n0 [expr {$c20 - 0.15}] $n3 [expr {$c21 + 0.15}]
    rect pdiff $p5 [expr {$c20 - 0.15}] $p1 [expr {$c21 - 0.15}]
    rect pdiff $p3 [expr {$c18 + 0.15}] $p1 [expr {$c20 - 0.15}]
    pcontact $X2 $gE
    pcontact $X5 $gF
    foreach g [list $gK3 $gK1 $gK2] {
        pcontact $X6 $g
    }
    wire2 $X6 $gK3 $gK2
    set isob [expr {($gK3 + $gK1) / 2}]
    via2 $X6 $isob
    rect metal3 0 [expr {$isob - 0.15}] 4.80 [expr {$isob + 0.15}]
    foreach c [list $c17 $c21] {
        strap 0.13 1.00 $c
    }
    foreach c [list $c17 $c19 $c21] {
        strap 4.00 4.60 $c
        via1 $vdd $c y
    }
    strap 1.00 3.80 $c18
    via1 $X3 $c18
    strap 1.00 3.80 $c20
    via1 $X4 $c20

    # bitline pull-ups: MPUL, then MPUR1 and MPUR2 in series
    set gUL [gate 2.08 $pr $x]
    set c22 [contact p $p10 $p1 $x]
    set top [skip 0.07]
    rect pdiff $p10 [expr {$c21 - 0.15}] $p1 $top
    set bottom [skip 0.21]
    set c23 [contact p $p10 $p1 0.07]
    set gUR1 [gate 2.49 $pr $s]
    set gUR2 [gate 2.49 $pr $b]
    set c24 [contact p $p10 $p1 $s]
    set top [skip 0.07]
    rect pdiff $p10 $bottom $p1 $top
    pcontact $X3 $gUL
    wire2 $X3 $c18 $gUL
    pcontact $X4 $gUR1
    rect poly 2.49 $gUR1 2.79 [expr {$gUR2 + 0.065}]
    wire2 $X4 $c20 $gUR1
    strap 0.90 3.80 $c22
    via1 1.00 $c22
    strap 4.00 4.60 $c23
    via1 $vdd $c23 y
    strap 2.50 3.80 $c24
    via1 2.60 $c24
    rect nwell 2.85 $vdd_well 4.49 [expr {$top + 0.31}]

    # bitline pull-downs (two-device stacks) and the BLR keeper, at the top edge
    set bottom [skip 0.15]
    set d0 [contact n $n0 $n15 0.07]
    set gDL1 [gate $nl 3.20 $s]
    set gDL2 [gate $nl 3.20 $b]
    set d1 [contact n $n0 $n15 $s]
    set gDR1 [gate $nl 2.34 $x]
    set gDR2 [gate $nl 2.34 $b]
    set d2 [contact n $n0 $n10 $s]
    set gKP [gate $nl 1.56 $x]
    set d3 [contact n $n0 $n3 $x]
    set top [skip 0.07]
    rect ndiff $n0 $bottom $n15 [expr {$d1 + 0.15}]
    rect ndiff $n0 [expr {$d1 + 0.15}] $n10 [expr {$d2 + 0.15}]
    rect ndiff $n0 [expr {$d2 + 0.15}] $n3 $top
    via1 1.00 $d0
    pcontact $X5 $gDL1
    rect poly 2.90 $gDL1 3.20 $gDL2
    wire2 $X5 $c2 $gDL1
    strap 0.13 1.00 $d1
    # dnR reaches the stack gates in metal1, clear of the BLR track
    pcontact 2.19 $gDR1 1.965 2.415 0
    via1 $X2 $gDR1
    rect poly 2.04 $gDR1 2.34 $gDR2
    wire2 $X2 $c4 $gDR1
    strap 1.70 2.70 $d2
    via1 2.60 $d2
    pcontact $X1 $gKP
    wire2 $X1 $c16 $gKP
    strap 1.00 1.90 $d3
    via1 $X2 $d3
    set bias [expr {$d3 + 0.35}]
    wire2 $X2 [expr {$d3 - 0.3}] [expr {$bias + 0.145}]
    via2 $X2 $bias
    rect metal3 0 [expr {$bias - 0.15}] 4.80 [expr {$bias + 0.15}]
    set H [expr {ceil(($bias + 0.3) * 10) / 10.0}]
    set height $H

    # substrate tie along the left edge, under the VSS track
    rect psd 0.11 0.20 0.41 [expr {$H - 0.20}]
    rect psc 0.18 0.27 0.34 [expr {$H - 0.27}]
    rect metal1 0.13 0.22 0.39 [expr {$H - 0.22}]
    for {set v 1.0} {$v < $H - 0.5} {set v [expr {$v + 3.0}]} {
        rect via1 0.16 [expr {$v - 0.1}] 0.36 [expr {$v + 0.1}]
    }

    # through-tracks; BLR enters at the top edge only, VDD comes down to its well
    rect metal2 0.00 0 0.38 $H
    rect metal2 0.90 0 1.10 $H
    rect metal2 2.50 [expr {$c24 - 0.145}] 2.70 $H
    rect metal2 4.42 [expr {$vtap - 0.145}] 4.80 $H

    # ports in the schematic's order
    set hi [expr {$H - 0.4}]
    set ports [list \
        BLL metal2 0.90 0 1.10 0.4 \
        BLR metal2 2.50 $hi 2.70 $H \
        BLR_BIAS metal3 0 [expr {$bias - 0.15}] 0.4 [expr {$bias + 0.15}] \
        DIN metal2 1.70 0 1.90 0.4 \
        WEN metal3 0 [expr {$wen - 0.15}] 0.4 [expr {$wen + 0.15}] \
        ISO metal3 0 [expr {$iso - 0.15}] 0.4 [expr {$iso + 0.15}] \
        ISOB metal3 0 [expr {$isob - 0.15}] 0.4 [expr {$isob + 0.15}] \
        VDD metal2 4.42 $hi 4.80 $H \
        VDDP metal2 3.50 0 3.88 0.4 \
        VSS metal2 0.00 0 0.38 0.4]
    set index 1
    foreach {name layer x0 y0 x1 y1} $ports {
        box values [f $x0] [f $y0] [f $x1] [f $y1]
        label $name c $layer
        port make $index
        incr index
    }
}

# drawn afresh in memory, never from an old build/layout/write_driver.mag on the search path
file mkdir build/layout
if {[lsearch -exact [cellname list allcells] write_driver] >= 0} {
    load write_driver
    box values -1um -1um 6um 40um
    erase *
    erase labels
} else {
    cellname create write_driver
    load write_driver
}
write_driver::draw
select clear
box values 0um 0um 4.8um [write_driver::f $write_driver::height]
set write_driver::here [pwd]
cd build/layout
save write_driver
cd $write_driver::here
