# cell8t: dual-wordline 8T cell, 4.8 x 2.54 um, stacked with every other row flipped in y
# so that neighbours share the VDD rail and NWell at the top edge.
# Coordinates in um.

namespace eval cell8t {
    proc rect {layer x0 y0 x1 y1} {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }

    # one 0.16 um cut (contact types) or one 0.19 um cut (via1, via2), centred on x y
    proc cut {layer x y} {
        set half [expr {$layer in {via1 via2} ? 0.10 : 0.08}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc pin {name layer x0 y0 x1 y1 index} {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make $index
    }
}

file mkdir build/layout
load cell8t -silent
box -1um -1um 6um 4um
erase *
erase labels
set cell8t::snap [snap list]
snap internal

# wordlines and the VDD rail in metal1 (the rail is shared with the flipped row above)
cell8t::rect metal1 0 0.16 4.8 0.32
cell8t::rect metal1 0 0.50 4.8 0.66
cell8t::rect metal1 0 2.33 4.8 2.54

# nmos row, left: Q' | MAW | BLL | MAR | Q | MNL | VSS
cell8t::rect ndiff 0.28 0.80 0.58 1.10
cell8t::rect ndiff 0.28 0.80 1.42 1.00
cell8t::rect ndiff 0.85 0.80 1.15 1.10
cell8t::rect ndiff 1.42 0.80 2.23 1.23
cell8t::rect ndiff 1.505 0.73 2.23 0.80
foreach x {0.43 1.00 1.57 2.08} {cell8t::cut ndc $x 0.95}

# nmos row, right: BLR | MSB | X | MSW | QB | MNR | VSS, then the substrate tie.
# Ties are psd and nsd: Magic's ptap and ntap are the ptap1 and ntap1 devices, and ntap
# writes nBuLay under the whole NWell (NBL.a, and LVS then sees a pnpMPA for the pmos).
cell8t::rect ndiff 2.45 0.80 3.57 1.10
cell8t::rect ndiff 3.57 0.80 3.84 1.00
cell8t::rect ndiff 3.84 0.80 4.14 1.10
foreach x {2.60 3.42 3.99} {cell8t::cut ndc $x 0.95}
cell8t::rect psd 4.35 0.70 4.75 1.23
cell8t::cut psc 4.50 0.95

# pmos row: Q | MPL | VDD | MPR | QB, then the well tie
cell8t::rect nwell 0.31 1.54 4.49 2.54
cell8t::rect pdiff 1.39 1.92 3.57 2.07
cell8t::rect pdiff 1.39 1.92 1.69 2.22
cell8t::rect pdiff 2.33 1.92 2.63 2.22
cell8t::rect pdiff 3.27 1.92 3.57 2.22
foreach x {1.54 2.48 3.42} {cell8t::cut pdc $x 2.07}
cell8t::rect nsd 3.78 1.92 4.18 2.27
cell8t::cut nsc 3.93 2.07

# access gates, each down to its wordline (WL1 upper, WL2 lower)
cell8t::rect poly 0.65 0.39 0.78 1.18
cell8t::rect poly 0.565 0.09 0.865 0.39
cell8t::cut pc 0.715 0.24
cell8t::rect poly 1.22 0.73 1.35 1.18
cell8t::rect poly 1.135 0.43 1.435 0.73
cell8t::cut pc 1.285 0.58
cell8t::rect poly 2.79 0.73 2.92 1.28
cell8t::rect poly 2.62 0.43 2.92 0.73
cell8t::cut pc 2.77 0.58
cell8t::rect poly 3.10 0.39 3.23 1.28
cell8t::rect poly 3.10 0.09 3.40 0.39
cell8t::cut pc 3.25 0.24

# cross-coupled gates: MNL-MPL on QB, MNR-MPR on Q (joined by a poly bridge over MSB and MSW)
cell8t::rect poly 1.76 0.55 1.89 1.37
cell8t::rect poly 1.76 1.37 2.26 2.25
cell8t::cut pc 2.01 1.70
cell8t::rect poly 3.64 0.62 3.77 1.59
cell8t::rect poly 3.555 1.185 3.855 1.485
cell8t::cut pc 3.705 1.335
cell8t::rect poly 2.70 1.46 3.77 1.59
cell8t::rect poly 2.70 1.46 3.20 2.25

# Q in metal1: Q', nmos and pmos drains, gate of MNR-MPR
cell8t::rect metal1 0.30 0.87 0.56 1.03
cell8t::rect metal1 0.35 0.87 0.51 1.415
cell8t::rect metal1 0.30 1.255 3.835 1.415
cell8t::rect metal1 1.44 0.87 1.70 1.03
cell8t::rect metal1 1.46 0.87 1.65 2.15
cell8t::rect metal1 1.41 1.99 1.67 2.15

# QB: nmos drain up a metal2 strap to the metal1 line that takes the pmos drain and MNL-MPL
cell8t::rect metal1 3.08 0.845 3.665 1.055
cell8t::cut via1 3.42 0.95
cell8t::rect metal2 3.32 0.805 3.52 1.845
cell8t::cut via1 3.42 1.70
cell8t::rect metal1 1.88 1.595 3.565 1.805
cell8t::rect metal1 3.34 1.805 3.50 2.15
cell8t::rect metal1 3.29 1.99 3.55 2.15

# bitline contacts under their tracks
cell8t::rect metal1 0.74 0.845 1.26 1.055
cell8t::cut via1 1.00 0.95
cell8t::rect metal1 2.455 0.845 2.90 1.055
cell8t::cut via1 2.60 0.95

# VSS: both sources and the tie down metal2 straps to a metal3 line that crosses to the track.
# The wordlines take all of metal1 below the nmos row, and a rail on the cell edge would put
# its vias 0.02 um from the flipped neighbour's.
cell8t::rect metal1 1.88 0.84 2.275 1.075
cell8t::cut via1 2.08 0.95
cell8t::rect metal2 1.935 0.40 2.225 1.05
cell8t::cut via2 2.08 0.50
cell8t::rect metal1 3.845 0.845 4.63 1.055
cell8t::cut via1 3.99 0.95
cell8t::rect metal2 3.845 0.40 4.135 1.05
cell8t::cut via2 3.99 0.50
cell8t::rect metal3 0 0.40 4.8 0.60
cell8t::cut via2 0.19 0.50

# VDD: pmos source and well tie up to the rail, rail to the track
cell8t::rect metal1 2.35 1.99 2.61 2.15
cell8t::rect metal1 2.40 1.99 2.56 2.54
cell8t::rect metal1 3.80 1.99 4.06 2.15
cell8t::rect metal1 3.85 1.99 4.01 2.54
cell8t::rect metal1 4.465 2.21 4.755 2.54
cell8t::cut via1 4.61 2.315

# metal2 through-tracks
cell8t::rect metal2 0 0 0.38 2.54
cell8t::rect metal2 0.90 0 1.10 2.54
cell8t::rect metal2 2.50 0 2.70 2.54
cell8t::rect metal2 4.42 0 4.80 2.54

cell8t::pin BLL metal2 0.90 2.30 1.10 2.50 1
cell8t::pin BLR metal2 2.50 2.30 2.70 2.50 2
cell8t::pin WL1 metal1 0.00 0.50 0.20 0.66 3
cell8t::pin WL2 metal1 0.00 0.16 0.20 0.32 4
cell8t::pin VDD metal2 4.42 1.50 4.80 1.70 5
cell8t::pin VSS metal2 0.00 1.50 0.38 1.70 6

cellname filepath cell8t build/layout
save
snap $cell8t::snap
