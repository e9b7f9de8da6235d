# Wiring primitives shared by the nz_core drawing procedures (coordinates in um)

namespace eval nz_core {}

# Box on one layer
proc nz_core::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal rectangles and the vias between two metals, all over one box.
# Metals are named as in Magic: metal1 to metal5, metal6 (TopMetal1), metal7 (TopMetal2).
proc nz_core::stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        nz_core::rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        # TopVia1 and TopVia2 need 0.42 um of metal around them, more than
        # Magic leaves, so their cut area is drawn inset.
        set inset [expr {$level >= 5 ? 0.5 : 0}]
        nz_core::rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Labelled rectangle, the form every pin takes
proc nz_core::pin {layer net x1 y1 x2 y2} {
    nz_core::rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2um 0 0 0 c $layer
}
