# column: one bit of the macro, 4.8 um wide, as its blocks' scripts draw them. From the bottom:
# the Q stage (kit sg13g2_nor2_2), sense amplifier, write driver, precharge and sixteen cells,
# every odd row flipped so that row pairs share their VDD rail and well. The blocks carry the
# Metal2 tracks (VSS, BLL, DIN, BLR, VDDP, VDD at fixed x); this script joins them across the gaps,
# and takes DIN over the amplifier on Metal4, clear of its input pair's lanes.
# Writes build/layout/column.gds. Coordinates in um.

foreach block {cell8t precharge write_driver sense_amp} {
    source layout/$block.tcl
}
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

namespace eval column {
    proc rect {layer x0 y0 x1 y1} {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }

    # a 0.2 um cut on a 0.38 um pad of each metal it joins (on a kit cell's pin, no Metal1 pad:
    # the pin encloses the cut and a pad could reach the cell's other nets)
    proc via {cut x y {pads {}}} {
        if {$pads eq {}} {
            set pads [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
        }
        foreach layer $pads {
            rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        rect $cut [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }

    proc place {cell x y {flip 0}} {
        box ${x}um ${y}um ${x}um ${y}um
        if {$flip} {
            set height [dict get $column::heights $cell]
            getcell $cell v child 0 0 parent ${x}um [expr {$y + $height}]um
        } else {
            getcell $cell child 0 0 parent ${x}um ${y}um
        }
    }

    # a port: a patch of the layer under its label, on the block's own metal
    proc pin {name layer x0 y0 x1 y1} {
        variable index
        rect $layer $x0 $y0 $x1 $y1
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make [incr index]
    }

    variable index 0
    variable heights {cell8t 2.54 precharge 1.60 write_driver 22.20 sense_amp 34.35}
    variable width 4.8
}

load column -silent
box -1um -1um 6um 120um
erase *
erase labels
set column::snap [snap list]
snap internal

# block origins: 0.3 to 0.8 um gaps keep the blocks' edge features apart (0.8 um above the
# amplifier, where DIN comes down from Metal4)
set h_sa [dict get $column::heights sense_amp]
set y_sa 5.00
set y_wd [expr {$y_sa + $h_sa + 0.80}]
set y_pc [expr {$y_wd + 22.20 + 0.50}]
set y_cells [expr {$y_pc + 1.60 + 0.30}]
set rows 16
set top [expr {$y_cells + $rows * 2.54}]

# Q stage: DOUT = NOR(ISO, OUTB), the kit cell on VDDP with its rails carried to the tracks
set x_q 0.50
set y_q 0.30
column::place sg13g2_nor2_2 $x_q $y_q
column::place sense_amp 0 $y_sa
column::place write_driver 0 $y_wd
column::place precharge 0 $y_pc
for {set row 0} {$row < $rows} {incr row} {
    column::place cell8t 0 [expr {$y_cells + $row * 2.54}] [expr {$row % 2}]
}

# through-tracks: VSS the whole height, the rest across the gaps
column::rect metal2 0 0 0.38 $top
foreach {x0 x1 y0 y1} [list \
    0.90 1.10 [expr {$y_sa + $h_sa}] $y_wd \
    3.50 3.88 3.86 $y_sa \
    3.50 3.88 [expr {$y_sa + $h_sa}] $y_wd \
    0.90 1.10 [expr {$y_wd + 22.20}] $y_pc \
    2.50 2.70 [expr {$y_wd + 22.20}] $y_pc \
    4.42 4.80 [expr {$y_wd + 22.20}] $y_pc \
    0.90 1.10 [expr {$y_pc + 1.60}] $y_cells \
    2.50 2.70 [expr {$y_pc + 1.60}] $y_cells \
    4.42 4.80 [expr {$y_pc + 1.60}] $y_cells] {
    column::rect metal2 $x0 $y0 $x1 $y1
}

# Q stage wiring. Its VSS rail reaches the VSS track, its VDD rail the VDDP track.
set rail_vss [expr {$y_q}]
set rail_vdd [expr {$y_q + 3.78}]
column::rect metal1 0 [expr {$rail_vss - 0.22}] [expr {$x_q + 0.1}] [expr {$rail_vss + 0.22}]
column::rect metal1 [expr {$x_q + 2.78}] [expr {$rail_vdd - 0.22}] 3.88 [expr {$rail_vdd + 0.22}]
column::via via1 0.19 $rail_vss
column::via via1 3.69 $rail_vdd

# B from the amplifier's OUTB track, which comes down to the pin level and steps left
set y_in [expr {$y_q + 1.685}]
set x_b [expr {$x_q + 1.96}]
column::via via1 $x_b $y_in metal2
column::rect metal2 $x_b [expr {$y_in - 0.19}] 3.10 [expr {$y_in + 0.19}]
column::rect metal2 2.90 [expr {$y_in - 0.10}] 3.10 [expr {$y_sa + 0.75}]

# A (ISO) from the write driver's ISO line, on a Metal4 strap down the right side
set x_a [expr {$x_q + 0.94}]
set x_iso 4.40
set y_iso [expr {$y_wd + 8.215}]
column::via via1 $x_a $y_in metal2
column::via via2 $x_a $y_in
column::rect metal3 $x_a [expr {$y_in - 0.19}] $x_iso [expr {$y_in + 0.19}]
column::via via3 $x_iso $y_in
column::rect metal4 [expr {$x_iso - 0.10}] $y_in [expr {$x_iso + 0.10}] $y_iso
column::via via3 $x_iso $y_iso

# Y (DOUT) up to Metal3, across to x 4.0 and down to the bottom edge
set x_y [expr {$x_q + 1.935}]
set y_out [expr {$y_q + 2.47}]
column::via via1 $x_y $y_out metal2
column::via via2 $x_y $y_out
column::rect metal3 $x_y [expr {$y_out - 0.10}] 4.00 [expr {$y_out + 0.10}]
column::via via2 4.00 $y_out
column::rect metal2 3.90 0 4.10 $y_out

# DIN: Metal2 from the bottom edge beside the VSS track, Metal4 over the amplifier, and down to
# the write driver's DIN track in the gap above the amplifier
set y_up 4.55
set y_down [expr {$y_sa + $h_sa + 0.40}]
column::rect metal2 0.70 0 0.90 $y_up
column::via via2 0.80 $y_up
column::rect metal3 0.80 [expr {$y_up - 0.19}] 1.80 [expr {$y_up + 0.19}]
column::via via3 1.80 $y_up
column::rect metal4 1.70 $y_up 1.90 $y_down
column::via via3 1.80 $y_down
column::via via2 1.80 $y_down
column::rect metal2 1.70 $y_down 1.90 $y_wd

# ports, in the schematic's order
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y_cells + $row * 2.54}]
    set y_wl1($row) [expr {$row % 2 ? $y + 2.54 - 0.58 : $y + 0.58}]
    set y_wl2($row) [expr {$row % 2 ? $y + 2.54 - 0.24 : $y + 0.24}]
}
for {set row 0} {$row < $rows} {incr row} {
    column::pin WL1_$row metal1 0 [expr {$y_wl1($row) - 0.06}] 0.2 [expr {$y_wl1($row) + 0.06}]
}
for {set row 0} {$row < $rows} {incr row} {
    column::pin WL2_$row metal1 0 [expr {$y_wl2($row) - 0.06}] 0.2 [expr {$y_wl2($row) + 0.06}]
}
column::pin PCB metal3 0 [expr {$y_pc + 1.22}] 0.2 [expr {$y_pc + 1.42}]
column::pin WEN metal3 0 [expr {$y_wd + 8.665}] 0.2 [expr {$y_wd + 8.965}]
column::pin SAE metal3 0 [expr {$y_sa + 33.75}] 0.2 [expr {$y_sa + 34.05}]
column::pin DIN metal2 0.70 0 0.90 0.2
column::pin DOUT metal2 3.90 0 4.10 0.2
column::pin DBL metal3 0 [expr {$y_sa + 24.07}] 0.2 [expr {$y_sa + 24.37}]
column::pin BLR_BIAS metal3 0 [expr {$y_wd + 21.68}] 0.2 [expr {$y_wd + 21.98}]
column::pin ISO metal3 0 [expr {$y_wd + 8.065}] 0.2 [expr {$y_wd + 8.365}]
column::pin ISOB metal3 0 [expr {$y_wd + 13.285}] 0.2 [expr {$y_wd + 13.585}]
column::pin VDD metal2 4.42 [expr {$top - 0.2}] 4.80 $top
column::pin VDDP metal2 3.50 [expr {$y_sa + 0.5}] 3.88 [expr {$y_sa + 0.7}]
column::pin VSS metal2 0 0 0.38 0.2

snap $column::snap
select top cell
expand
gds write build/layout/column.gds
quit -noprompt
