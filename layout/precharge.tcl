# precharge: one pmos from VDD to BLL, gate PCB on metal3, 4.8 x 1.60 um. Coordinates in um.

namespace eval precharge {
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
load precharge -silent
box -1um -1um 6um 3um
erase *
erase labels
set precharge::snap [snap list]
snap internal

# MP 0.6/0.13: BLL | gate | VDD, with the well tie on the same VDD strap
precharge::rect nwell 0.62 0 4.49 1.60
precharge::rect pdiff 0.93 0.50 1.74 1.10
precharge::cut pdc 1.08 0.80
precharge::cut pdc 1.59 0.80
precharge::rect poly 1.27 0.32 1.40 1.17
precharge::rect nsd 2.05 0.55 2.35 1.05
precharge::cut nsc 2.20 0.80

# substrate tie under the VSS track (psd and nsd ties, as in cell8t)
precharge::rect psd 0.03 0.50 0.38 1.10
precharge::cut psc 0.205 0.80
precharge::rect metal1 0.045 0.60 0.335 1.00
precharge::cut via1 0.19 0.80

# BLL up to its track
precharge::rect metal1 0.855 0.65 1.21 0.95
precharge::cut via1 1.00 0.80

# VDD strap from the source and the tie to the track
precharge::rect metal1 1.46 0.695 4.755 0.905
precharge::cut via1 4.61 0.80

# PCB: gate contact with via1 and via2 stacked on it, up to the metal3 line
precharge::rect poly 1.27 1.17 1.65 1.47
precharge::cut pc 1.50 1.32
precharge::rect metal1 1.355 1.16 1.645 1.48
precharge::cut via1 1.50 1.32
precharge::rect metal2 1.31 1.13 1.69 1.51
precharge::cut via2 1.50 1.32
precharge::rect metal3 0 1.22 4.8 1.42

# metal2 through-tracks; BLR passes unconnected from the write driver to the cells
precharge::rect metal2 0 0 0.38 1.60
precharge::rect metal2 0.90 0 1.10 1.60
precharge::rect metal2 2.50 0 2.70 1.60
precharge::rect metal2 4.42 0 4.80 1.60

precharge::pin BLL metal2 0.90 0.10 1.10 0.30 1
precharge::pin PCB metal3 0.00 1.22 0.20 1.42 2
precharge::pin VDD metal2 4.42 0.10 4.80 0.30 3
# VSS is no port of the subckt; LVS takes the label (the net carries no device)
precharge::pin VSS metal2 0.00 0.10 0.38 0.30 4

cellname filepath precharge build/layout
save
snap $precharge::snap
