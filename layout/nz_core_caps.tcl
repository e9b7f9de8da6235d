# Capacitor array of nz_core: Cs and Cf units in a common-centroid array

proc nz_core::caps {} {
    load nz_core_caps

    set height 130.0
    set pitch_x 10.0
    set pitch_y 13.0
    set bottom_row 6.65
    set half 4.65

    # Rows r1 to r7, columns c1 to c6 (A = CsP, B = CsN, FA = CfP, FB = CfN)
    set pattern {
        {A B A B A B}
        {B A B A B A}
        {A B A B A B}
        {A B FA FB B A}
        {B A B A B A}
        {A B A B A B}
        {B A B A B A}
    }

    # Units, dummy ring included
    for {set row 0} {$row <= 8} {incr row} {
        for {set column 0} {$column <= 7} {incr column} {
            set x [expr {-35.0 + $pitch_x * $column}]
            set y [expr {$bottom_row + $pitch_y * $row}]
            set name unit_${row}_${column}
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim $name \
                {*}[dict merge [sg13g2::cap_cmim_defaults] {w 8.1 l 8.1 doports 0}]
            select cell $name
            move to [expr {$x - $half}]um [expr {$y - $half}]um

            # Dummy top plate up to the TopMetal2 lid
            if {$row == 0 || $row == 8 || $column == 0 || $column == 7} {
                nz_core::stack 6 7 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
                continue
            }
            set kind [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]

            # Top plate tab to the strap of its own net. INN straps sit in the
            # even row gaps and INP straps in the odd ones.
            set inn [expr {$kind eq "A" || $kind eq "FA"}]
            if {($row % 2 == 1) == $inn} {
                nz_core::rect metal6 [expr {$x - 1}] [expr {$y - 6}] [expr {$x + 1}] [expr {$y - 3.5}]
            } else {
                nz_core::rect metal6 [expr {$x - 1}] [expr {$y + 3.5}] [expr {$x + 1}] [expr {$y + 6}]
            }

            # Bottom plate down to its column strap, or the Cf output drop
            switch $kind {
                A  { set drop [expr {$x - 4}]; set reach 0.5 }
                B  { set drop [expr {$x + 4}]; set reach 0.5 }
                FA { set drop [expr {$x - 1}]; set reach 0.25 }
                FB { set drop [expr {$x + 1}]; set reach 0.25 }
            }
            set from [expr {$kind in {A B} ? 4 : 3}]
            nz_core::stack $from 5 [expr {$drop - $reach}] [expr {$y - 3}] \
                [expr {$drop + $reach}] [expr {$y + 3}]
        }
    }

    # Top plate straps and spines
    for {set gap 0} {$gap <= 7} {incr gap} {
        set y [expr {$bottom_row + $pitch_y * $gap + 5.5}]
        if {$gap % 2 == 0} {
            nz_core::rect metal6 -42.6 $y 38.5 [expr {$y + 2}]
        } else {
            nz_core::rect metal6 -38.5 $y 42.6 [expr {$y + 2}]
        }
    }
    nz_core::rect metal6 -42.6 12.15 -40.6 123.0
    nz_core::rect metal6 40.6 25.15 42.6 123.0
    nz_core::rect metal6 -42.6 121.0 -0.93 123.0
    nz_core::rect metal6 0.93 121.0 42.6 123.0

    # Dummy ring plates, side bars and the Metal5 floor under the top tracks
    nz_core::rect metal5 -48.0 2.0 48.0 11.3
    nz_core::rect metal5 -48.0 2.0 -30.35 123.6
    nz_core::rect metal5 30.35 2.0 48.0 123.6
    nz_core::rect metal5 -48.0 105.35 48.0 123.6
    nz_core::stack 4 7 -48.0 2.0 -45.0 124.5
    nz_core::stack 4 7 45.0 2.0 48.0 124.5

    # Summing nodes down to Metal3 through holes in the floor
    foreach {lo hi} {-3.17 -0.33 0.33 3.17} {
        box values ${lo}um 120.4um ${hi}um 123.6um
        erase metal5
    }
    foreach {pad_lo pad_hi lo hi} {-2.57 -0.93 -1.75 -1.25 0.93 2.57 1.25 1.75} {
        nz_core::stack 5 6 $pad_lo 121.0 $pad_hi 123.0
        nz_core::stack 3 5 $lo 121.0 $hi 123.0
        nz_core::rect metal3 $lo 121.0 $hi $height
    }

    # Bottom plate column straps and buses
    for {set column 1} {$column <= 6} {incr column} {
        set x [expr {-35.0 + $pitch_x * $column}]
        nz_core::rect metal4 [expr {$x - 4.5}] 15.65 [expr {$x - 3.5}] 117.6
        nz_core::stack 2 4 [expr {$x - 4.3}] 117.0 [expr {$x - 3.7}] 117.6
        nz_core::rect metal4 [expr {$x + 3.5}] 15.65 [expr {$x + 4.5}] 119.0
        nz_core::stack 2 4 [expr {$x + 3.7}] 118.4 [expr {$x + 4.3}] 119.0
    }
    nz_core::rect metal2 -29.5 117.0 21.5 117.6
    nz_core::rect metal2 -21.5 118.4 29.5 119.0
    nz_core::stack 2 3 -12.25 117.0 -11.75 117.6
    nz_core::rect metal3 -12.25 117.0 -11.75 $height
    nz_core::stack 2 3 11.75 118.4 12.25 119.0
    nz_core::rect metal3 11.75 118.4 12.25 $height

    # Cf outputs, with a grounded Metal4 lid up to the top band
    set middle [expr {$bottom_row + 4 * $pitch_y}]
    foreach {lo hi} {-6.25 -5.75 5.75 6.25} {
        nz_core::rect metal3 $lo [expr {$middle - 3}] $hi $height
        nz_core::rect metal4 [expr {$lo - 0.5}] [expr {$middle + 3.5}] [expr {$hi + 0.5}] 124.0
    }

    # TopMetal2 lid over the straps, open above the active rows
    nz_core::rect metal7 -48.0 2.0 48.0 124.5
    for {set row 1} {$row <= 7} {incr row} {
        set y [expr {$bottom_row + $pitch_y * $row}]
        box values -30.65um [expr {$y - 3.35}]um 30.65um [expr {$y + 3.35}]um
        erase metal7
    }

    # Shielded summing pair and the top VSS band
    foreach x {-2.75 0 2.75} {
        nz_core::rect metal3 [expr {$x - 0.25}] 120.0 [expr {$x + 0.25}] $height
        nz_core::stack 3 4 [expr {$x - 0.25}] 126.0 [expr {$x + 0.25}] 128.0
    }
    nz_core::rect metal4 -3.0 123.5 3.0 $height
    nz_core::rect metal4 -48.0 124.0 48.0 128.5
    nz_core::rect metal4 -48.0 2.0 -45.0 128.5
    nz_core::rect metal4 45.0 2.0 48.0 128.5

    # Pins
    set edge [expr {$height - 1.5}]
    nz_core::pin metal3 INN -1.75 $edge -1.25 $height
    nz_core::pin metal3 INP 1.25 $edge 1.75 $height
    nz_core::pin metal3 XP -6.25 $edge -5.75 $height
    nz_core::pin metal3 XN 5.75 $edge 6.25 $height
    nz_core::pin metal3 BP -12.25 $edge -11.75 $height
    nz_core::pin metal3 BN 11.75 $edge 12.25 $height
    foreach x {-2.75 0 2.75} {
        nz_core::pin metal3 VSS [expr {$x - 0.25}] $edge [expr {$x + 0.25}] $height
    }
    nz_core::pin metal4 VSS -3.0 $edge 3.0 $height
    nz_core::pin metal4 VSS -24.0 $edge -20.0 $height
    nz_core::pin metal4 VSS 20.0 $edge 24.0 $height
    nz_core::pin metal4 VSS -48.0 125.0 -45.0 128.0
    nz_core::pin metal4 VSS 45.0 125.0 48.0 128.0
}
