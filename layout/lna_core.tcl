source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# SIZES
set rf_length 0.13          ;# M1, M2, Mb, Mr
set m1_finger 4.0           ;# M1 and Mb
set m2_finger 2.0           ;# M2 and Mr
set m1_halves {17 18}       ;# 35 fingers
set m2_halves {17 18}       ;# under the same columns as M1
set mirror_fingers 1        ;# Mb and Mr, each in the middle column

# Bias devices in one row, gate contacts to the south. x is from the row's west end;
# a gate on one of the strip nets is diode-connected.
#   name  x     finger  length  strips        gate
set bias_row {
    Msu   0.8   1.0     1.0     {VDD ST}      IREF
    Mn    3.8   4.0     0.13    {VSS NC}      IREF
    Mnc   5.6   2.0     0.13    {NC PG}       VC
    Mc    7.9   2.0     0.13    {ST MD}       ST
    Md    9.7   10.0    1.0     {MD VSS MD}   MD
}
set bias_links {Mn NC Mnc NC  Mc MD Md MD}   ;# neighbouring strips joined in Metal1

# Mp1 (drains PG) and Mp2 (drains ST) interleaved on one island, two fingers a drain
set pmos_finger 6.0
set pmos_length 0.5
set pmos_strips {VDD PG VDD ST VDD PG VDD ST VDD}

# rhigh, 0.5 um wide, upright at its centre x y: name, length, south end net, north end net
set resistors {
    RCHOKE  6.2   G     IREF  2.9   17.7
    RFILT   20.0  ST    VC    67.5  14.0
    RCASC   5.0   CASC  VC    71.0  20.0
}

# MIM capacitors in the row under the top edge, west to east: name, side, top plate net
set mims {
    CREF   30.0  IREF
    CCASC  30.0  CASC
    CVC    30.0  VC
}
set cext_side 9.2           ;# C_ext, G over S

# PLACEMENT
set rf_origin {7.5 16.0}    ;# lower left of M1's active area
set bias_gap 5.0            ;# from the RF block's last active edge to the bias row
set bias_row_y 14.0         ;# bottom of the bias row's active areas
set pmos_gap 1.5            ;# from the bias row's tie ring to the PMOS NWell
set channel_y 27.0          ;# Metal4 tracks between the circuits and the MIM row
set tracks {VDD ST VC CASC IREF VSS}
set shared_tracks {PG IREF} ;# PG runs at IREF's height, east of IREF's end
set mim_pitch 31.5          ;# TopMetal1 plates 1.9 um apart (TM1.b asks 1.64)
# The decoupling bank has the room north of the MIM row, on the same Metal5 plate.

set output build/layout/lna_core.magic.gds

drc off
cellname rename (UNNAMED) lna_core
load lna_core
snap internal

# CHANNEL
array set track_y {}
set i 0
foreach net $tracks {
    set track_y($net) [expr {$channel_y + 0.6 + 1.2 * $i}]
    incr i
}
foreach {net twin} $shared_tracks {
    set track_y($net) $track_y($twin)
}

# Each track runs from the westmost to the eastmost point that lands on it.
array set reach {}
proc reach {net x} {
    global reach
    lappend reach($net) $x
}

proc tracks {} {
    global reach track_y shared_tracks
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set extent($net) [list [expr {max(0.0, [lindex $xs 0] - 0.3)}] [expr {[lindex $xs end] + 0.3}]]
        lassign $extent($net) x1 x2
        shapes::rect m4 $x1 [expr {$track_y($net) - 0.3}] $x2 [expr {$track_y($net) + 0.3}]
    }
    foreach {net twin} $shared_tracks {
        lassign [lsort -real -index 0 [list $extent($net) $extent($twin)]] west east
        if {[lindex $west 1] + 0.3 > [lindex $east 0]} {
            error "tracks $net and $twin overlap: $extent($net) and $extent($twin)"
        }
    }
}

# Metal3 from y up to the track of net, with Via3 onto it
proc riser {net x y {half 0.2}} {
    global track_y
    reach $net $x
    set yt $track_y($net)
    shapes::rect m3 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$yt + 0.3}]
    shapes::via m3 m4 [expr {$x - $half}] [expr {$yt - 0.3}] [expr {$x + $half}] [expr {$yt + 0.3}]
}

proc stack {lower upper x y {half 0.2}} {
    shapes::via $lower $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 and Via2 onto a strip at height y, widening its Metal1 a little
proc strip_stack {x y} {
    shapes::via m1 m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# RF BLOCK
# M1 over M2 in three columns (M1 and M2 halves, Mb and Mr in the middle), each island with a
# dummy at both ends. X and BD cross the gap between the rows as straight Metal1 lines.
# A dummy's gate is tied to the strips beside it, so signoff drops it as a shorted dummy.
proc rf_block {x0 y0} {
    global rf_length m1_finger m2_finger m1_halves m2_halves mirror_fingers at
    set gap 1.6
    set lower_top [expr {$y0 + $m1_finger}]
    set y2 [expr {$lower_top + $gap}]
    set top [expr {$y2 + $m2_finger}]
    set band1 [expr {$lower_top + 0.3}]
    set band2 [expr {$lower_top + 1.3}]

    # islands and tie columns
    lassign $m1_halves left right
    set x $x0
    set columns {}
    foreach {lower upper n low_first up_first middle low_gate up_gate} [list \
            M1a M2a $left S D X G CASC \
            Mb Mr $mirror_fingers VSS IREF BD IREF VC \
            M1b M2b $right S D X G CASC] {
        lassign [shapes::with_dummies [shapes::alternate $low_first $middle $n] $low_gate $n VSS] strips gates
        shapes::island $lower n $x $y0 $m1_finger $rf_length $strips $gates s
        lassign [shapes::with_dummies [shapes::alternate $up_first $middle $n] $up_gate $n VSS] strips gates
        shapes::island $upper n $x $y2 $m2_finger $rf_length $strips $gates n
        set x [expr {[shapes::get $lower x2] + 0.4}]
        lappend columns [expr {$x + 0.15}]
        set x [expr {$x + 0.7}]
    }
    set columns [lrange $columns 0 end-1]
    set x_end [shapes::get M1b x2]
    set at(rf_x_end) $x_end
    set at(mb_centre) [expr {([shapes::get Mb x1] + [shapes::get Mb x2]) / 2.0}]

    # substrate ring and columns
    set south [expr {$y0 - 1.0}]
    set north [expr {$top + 1.0}]
    shapes::ring p [expr {$x0 - 0.7}] $south [expr {$x_end + 0.7}] $north
    foreach column $columns {
        shapes::tap p [expr {$column - 0.15}] $south [expr {$column + 0.15}] $north
    }
    lassign $columns column1 column2

    # ring to VSS from a tap west of its north-west corner
    shapes::tap p [expr {$x0 - 1.8}] [expr {$north - 1.0}] [expr {$x0 - 0.4}] $north
    stack m1 m3 [expr {$x0 - 1.1}] [expr {$north - 0.5}] 0.35
    riser VSS [expr {$x0 - 1.1}] [expr {$north - 0.85}] 0.35

    # dummies
    foreach island {M1a Mb M1b M2a Mr M2b} {
        shapes::tie_dummies $island
    }

    # X and BD across the gap
    foreach {lower upper net} {M1a M2a X Mb Mr BD M1b M2b X} {
        shapes::extend $lower $net [expr {$y2 + 0.1}]
        set lines [shapes::strips_of $lower $net]
        if {[llength $lines] > 1} {
            shapes::rect m1 [expr {[lindex $lines 0] - 0.13}] $band1 [expr {[lindex $lines end] + 0.13}] $band2
        }
    }
    shapes::strap M1a X $band1 $band2 [expr {[lindex [shapes::strips_of M1a X] 0] - 0.15}] \
        [expr {[lindex [shapes::strips_of M1b X] end] + 0.15}]
    shapes::strap M1b X $band1 $band2

    # source S and drain D straps
    set s1 [expr {$y0 + 0.4}]
    set s2 [expr {$lower_top - 0.4}]
    set d1 [expr {$y2 + 0.3}]
    set d2 [expr {$top - 0.3}]
    foreach half {M1a M1b} {
        shapes::strap $half S $s1 $s2
    }
    foreach half {M2a M2b} {
        shapes::strap $half D $d1 $d2
    }

    # Mb's sources to both columns
    shapes::strap Mb VSS $s1 $s2 [expr {$column1 - 0.15}] [expr {$column2 + 0.15}]
    foreach column $columns {
        shapes::rect via1 [expr {$column - 0.1}] [expr {$s1 + 0.05}] [expr {$column + 0.1}] [expr {$s2 - 0.05}]
    }

    # gate bars
    foreach half {M1a M1b} {
        shapes::bar_vias $half G
    }
    foreach half {M2a M2b} {
        shapes::bar_vias $half CASC
    }
    shapes::bar_vias Mb IREF
    shapes::bar_vias Mr VC

    # G under the lower row, out to the west for the choke
    set g1 [expr {$y0 - 2.0}]
    set g2 [expr {$y0 - 1.3}]
    lassign [shapes::bar_of M1a G] ga1 ga2
    lassign [shapes::bar_of M1b G] gb1 gb2
    shapes::rect m2 $ga1 $g1 $ga2 [expr {$y0 - 0.26}]
    shapes::rect m2 $gb1 $g1 $gb2 [expr {$y0 - 0.26}]
    shapes::rect m2 $ga1 $g1 $gb2 $g2
    set at(g_bridge) [list $g1 $g2]

    # G down to TopMetal1, west of C_ext's bottom plate
    set gx1 [expr {$x0 + 0.8}]
    set gx2 [expr {$x0 + 3.0}]
    shapes::rect m2 $gx1 [expr {$y0 - 6.5}] $gx2 $g2
    shapes::via m2 m5 $gx1 [expr {$y0 - 6.5}] $gx2 [expr {$y0 - 4.5}]
    set gc [expr {($gx1 + $gx2) / 2.0}]
    shapes::topvia [expr {$gc - 0.31}] [expr {$y0 - 5.81}] [expr {$gc + 0.31}] [expr {$y0 - 5.19}]
    set at(g_top) [list [expr {$gc - 0.63}] [expr {$y0 - 6.5}] [expr {$y0 - 4.5}]]

    # CASC over the upper row
    set c1 [expr {$top + 1.3}]
    set c2 [expr {$top + 2.0}]
    lassign [shapes::bar_of M2a CASC] ca1 ca2
    lassign [shapes::bar_of M2b CASC] cb1 cb2
    shapes::rect m2 $ca1 [expr {$top + 0.26}] $ca2 $c2
    shapes::rect m2 $cb1 [expr {$top + 0.26}] $cb2 $c2
    shapes::rect m2 $ca1 $c1 $cb2 $c2
    set cx [expr {$cb1 + 2.0}]
    stack m2 m3 $cx [expr {($c1 + $c2) / 2.0}] 0.3
    riser CASC $cx $c1 0.3

    # IREF: Mb's gate and Mr's drains, up column 1
    lassign [shapes::bar_of Mb IREF] ia1 ia2
    set mid [expr {$y0 - 0.26}]
    shapes::rect via2 [expr {$ia1 + 0.03}] [expr {$mid - 0.1}] [expr {$ia2 - 0.03}] [expr {$mid + 0.1}]
    shapes::rect m3 [expr {$column1 - 0.25}] [expr {$mid - 0.15}] [expr {$ia2 + 0.02}] [expr {$mid + 0.15}]
    riser IREF $column1 [expr {$mid - 0.15}] 0.25
    shapes::strap Mr IREF $d1 $d2 [expr {$column1 - 0.25}]
    shapes::rect via2 [expr {$column1 - 0.15}] [expr {$d1 + 0.05}] [expr {$column1 + 0.15}] [expr {$d2 - 0.05}]

    # VC: Mr's gate, up column 2
    lassign [shapes::bar_of Mr VC] va1 va2
    set mid [expr {$top + 0.26}]
    shapes::rect via2 [expr {$va1 + 0.03}] [expr {$mid - 0.1}] [expr {$va2 - 0.03}] [expr {$mid + 0.1}]
    shapes::rect m3 [expr {$va1 - 0.02}] [expr {$mid - 0.15}] [expr {$column2 + 0.25}] [expr {$mid + 0.15}]
    riser VC $column2 [expr {$mid - 0.15}] 0.25

    # S to Metal3 over each lower half, joined south of the ring, clear of the G stack
    foreach half {M1a M1b} {
        set list [shapes::strips_of $half S]
        set x1 [expr {[lindex $list 0] - 0.15}]
        set x2 [expr {[lindex $list end] + 0.15}]
        shapes::via m2 m3 $x1 $s1 $x2 $s2
        shapes::rect m3 [expr {max($x1, $gx2 + 1.5)}] [expr {$y0 - 3.4}] $x2 $s2
    }
    shapes::rect m3 [expr {$gx2 + 1.5}] [expr {$y0 - 3.4}] [lindex [shapes::strips_of M1b S] end] [expr {$y0 - 2.4}]
    set at(s_bridge) [list [expr {$y0 - 3.4}] [expr {$y0 - 2.4}]]

    # D to Metal3 over each upper half, joined on Metal4 and taken down the east side
    foreach half {M2a M2b} {
        set list [shapes::strips_of $half D]
        set x1 [expr {[lindex $list 0] - 0.15}]
        set x2 [expr {[lindex $list end] + 0.15}]
        shapes::via m2 m4 $x1 $d1 $x2 $d2
    }
    shapes::rect m4 [expr {[lindex [shapes::strips_of M2a D] 0] - 0.15}] $d1 [expr {$x_end + 2.7}] $d2
    shapes::rect m4 [expr {$x_end + 1.2}] 0 [expr {$x_end + 2.7}] $d2
    set at(d_pin) [list [expr {$x_end + 1.2}] [expr {$x_end + 2.7}]]
}

# C_EXT
# Bottom plate (S) on Metal5 under the S bridge, top plate (G) on TopMetal1 from the G stack.
proc cext {cx} {
    global cext_side at
    set plate [expr {$cext_side / 2.0 + 0.6}]
    set top [expr {$cext_side / 2.0 - 0.2}]
    lassign $at(s_bridge) s1 s2
    set cy [expr {$s1 - $plate}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cext_side l $cext_side]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    identify CEXT

    # bottom plate up to the S bridge
    shapes::rect m5 [expr {$cx - $plate}] [expr {$cy + $plate - 0.1}] [expr {$cx + $plate}] $s2
    shapes::via m3 m5 [expr {$cx - $plate}] $s1 [expr {$cx + $plate}] $s2

    # top plate from the G stack
    lassign $at(g_top) gx y1 y2
    shapes::rect m6 $gx $y1 [expr {$cx - $top + 0.4}] $y2

    # pins on the south edge
    shapes::pin G m6 [expr {$cx - $top}] 0 [expr {$cx - $top + 2.0}] [expr {$cy - $top + 0.4}]
    shapes::pin S m5 [expr {$cx + 0.5}] 0 [expr {$cx + $plate - 0.2}] [expr {$cy - $plate + 0.1}]
}

# RESISTORS
# The kit's rhigh with its own tie ring. A terminal pad's net rises on Metal3 from the pad
# (north end) or beside the ring (south end).
proc resistor {name length x y} {
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length bar 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set pad [expr {$length / 2.0 + 0.24}]
    set yn [expr {$y + $pad}]
    set ys [expr {$y - $pad}]
    shapes::rect m2 [expr {$x - 0.25}] [expr {$yn - 0.25}] [expr {$x + 0.25}] [expr {$yn + 0.25}]
    shapes::rect m2 [expr {$x - 0.25}] [expr {$ys - 0.25}] [expr {$x + 1.6}] [expr {$ys + 0.25}]
    return [list $x $yn [expr {$x + 1.4}] $ys]
}

# BIAS ROW
proc bias_row {x0 y0} {
    global bias_row bias_links at
    set east 0
    set tallest 0
    foreach {name dx w l strips gate} $bias_row {
        set gates [lrepeat [expr {[llength $strips] - 1}] $gate]
        shapes::island $name n [expr {$x0 + $dx}] $y0 $w $l $strips $gates s
        set east [expr {max($east, [shapes::get $name x2])}]
        set tallest [expr {max($tallest, $w)}]
    }

    # tie ring, to VSS from its north-west corner
    set south [expr {$y0 - 1.5}]
    set north [expr {$y0 + $tallest + 0.9}]
    set ring_east [expr {$east + 0.8}]
    shapes::ring p $x0 $south $ring_east $north
    shapes::tap p [expr {$x0 - 1.0}] [expr {$north - 1.0}] [expr {$x0 + 0.3}] $north
    stack m1 m3 [expr {$x0 - 0.5}] [expr {$north - 0.5}] 0.35
    riser VSS [expr {$x0 - 0.5}] [expr {$north - 0.85}] 0.35
    set at(bias_ring_east) $ring_east

    foreach {name dx w l strips gate} $bias_row {
        set y1 [shapes::get $name y1]
        set y2 [shapes::get $name y2]
        if {$gate in $strips} {
            # diode: the strips on the gate's net reach down into the widened gate bar
            set xs [shapes::strips_of $name $gate]
            lassign [shapes::bar_of $name $gate] b1 b2
            foreach sx $xs {
                shapes::rect m1 [expr {$sx - 0.13}] [shapes::get $name bar1] [expr {$sx + 0.13}] [expr {$y1 + 0.1}]
            }
            shapes::rect m1 [expr {min($b1, [lindex $xs 0] - 0.13)}] [shapes::get $name bar1] \
                [expr {max($b2, [lindex $xs end] + 0.13)}] [shapes::get $name bar2]
        } else {
            # gate up on Metal3 just east of the island
            shapes::bar_vias $name $gate
            set rx [expr {[shapes::get $name x2] + 0.6}]
            set mid [expr {$y1 - 0.26}]
            lassign [shapes::bar_of $name $gate] b1 b2
            shapes::rect m2 $b1 [expr {$mid - 0.17}] [expr {$rx + 0.2}] [expr {$mid + 0.17}]
            stack m2 m3 $rx $mid 0.17
            riser $gate $rx [expr {$mid - 0.17}]
        }
        foreach net [lsort -unique $strips] {
            if {$net eq "VSS"} {
                shapes::extend $name VSS [expr {$north - 0.1}]
            } elseif {[lsearch -exact $bias_links $net] < 0} {
                foreach sx [shapes::strips_of $name $net] {
                    set ym [expr {($y1 + $y2) / 2.0}]
                    strip_stack $sx $ym
                    riser $net $sx $ym 0.15
                }
            }
        }
    }

    # local nets between neighbours
    foreach {from net to -} $bias_links {
        set xa [lindex [shapes::strips_of $from $net] end]
        set xb [lindex [shapes::strips_of $to $net] 0]
        set y [expr {$y0 + 0.8}]
        shapes::rect m1 [expr {$xa - 0.13}] $y [expr {$xb + 0.13}] [expr {$y + 0.3}]
    }
}

# PMOS COPY
proc pmos_pair {x0 y0} {
    global pmos_finger pmos_length pmos_strips
    set count [expr {[llength $pmos_strips] - 1}]
    lassign [shapes::with_dummies $pmos_strips PG $count VDD] strips gates
    shapes::island Mp p $x0 $y0 $pmos_finger $pmos_length $strips $gates s
    set x2 [shapes::get Mp x2]
    set y2 [shapes::get Mp y2]

    # NWell with its tie ring
    set rx1 [expr {$x0 - 1.2}]
    set rx2 [expr {$x2 + 1.2}]
    set ry1 [expr {$y0 - 1.4}]
    set ry2 [expr {$y2 + 1.2}]
    shapes::ring n $rx1 $ry1 $rx2 $ry2 0.5
    shapes::rect nwell [expr {$rx1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$ry2 + 0.4}]
    shapes::tie_dummies Mp

    # drains and sources on Metal2, each up on Metal3
    set band 1.2
    set y [expr {$y0 + 0.4}]
    foreach net {VDD PG ST} rise {0.6 3.0 6.0} {
        shapes::strap Mp $net $y [expr {$y + $band}]
        set rx [expr {$x0 + $rise}]
        stack m2 m3 $rx [expr {$y + $band / 2.0}] 0.2
        riser $net $rx [expr {$y + $band / 2.0}]
        set y [expr {$y + $band + 0.8}]
    }

    # Mp1's gate to its drain, the ring to VDD
    shapes::bar_vias Mp PG
    set mid [expr {$y0 - 0.26}]
    stack m2 m3 [expr {$x0 + 3.0}] $mid 0.17
    shapes::rect m3 [expr {$x0 + 2.8}] [expr {$mid - 0.17}] [expr {$x0 + 3.2}] [expr {$y0 + 3.0}]
    stack m1 m3 [expr {$x0 + 0.6}] [expr {$ry2 - 0.25}] 0.2
}

# MIM ROW
# One Metal5 plate (VSS) under every capacitor, on the VSS track; each top plate reaches its
# track through a TopMetal1 tab and TopVia1.
proc mim_row {} {
    global mims mim_pitch track_y
    set bottom [expr {$track_y(VSS) - 0.3}]
    set x 0.15
    set tallest 0
    foreach {name side net} $mims {
        set tallest [expr {max($tallest, $side)}]
        set cx [expr {$x + $mim_pitch / 2.0 - 0.15}]
        set cy [expr {$bottom + $side / 2.0 + 0.6}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        identify $name

        # tab from the top plate down to the track
        set tx [expr {$cx - $side / 2.0 + 5.0}]
        set ty $track_y($net)
        shapes::rect m6 [expr {$tx - 1.0}] [expr {$ty - 0.63}] [expr {$tx + 1.0}] [expr {$cy - $side / 2.0 + 1.0}]
        shapes::topvia [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
        shapes::rect via4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        reach $net $tx
        set x [expr {$x + $mim_pitch}]
    }
    set east [expr {$x - 0.15}]
    reach VSS 0.45
    reach VSS [expr {$east - 0.3}]
    set top [expr {$bottom + $tallest + 1.2}]
    shapes::rect m5 0.15 $bottom $east $top
    shapes::rect via4 0.2 [expr {$bottom + 0.05}] [expr {$east - 0.05}] [expr {$bottom + 0.55}]
    shapes::pin VSS m5 0.15 [expr {$top - 1.0}] 2.15 $top
}

# CORE
lassign $rf_origin x0 y0
rf_block $x0 $y0
cext $at(mb_centre)

set bias_x [expr {$at(rf_x_end) + $bias_gap}]
bias_row $bias_x $bias_row_y
pmos_pair [expr {$at(bias_ring_east) + $pmos_gap + 1.5}] [expr {$bias_row_y + 2.0}]

# resistor ends: the choke's south end joins the G bridge, every other end rises to its track
foreach {name length south north x y} $resistors {
    lassign [resistor $name $length $x $y] nx ny sx sy
    stack m2 m3 $nx $ny 0.2
    riser $north $nx $ny
    if {$south eq "G"} {
        lassign $at(g_bridge) g1 g2
        shapes::rect m2 [expr {$sx - 1.65}] $g1 [expr {$x0 + 1.0}] $g2
        shapes::rect m2 [expr {$sx - 1.65}] $g1 [expr {$sx - 1.15}] [expr {$sy + 0.25}]
    } else {
        stack m2 m3 $sx $sy 0.2
        riser $south $sx $sy
    }
}

mim_row
reach VDD 0.0
reach IREF 0.0
tracks

# PINS
shapes::pin VDD m4 0.0 [expr {$track_y(VDD) - 0.3}] 1.0 [expr {$track_y(VDD) + 0.3}]
shapes::pin IREF m4 0.0 [expr {$track_y(IREF) - 0.3}] 1.0 [expr {$track_y(IREF) + 0.3}]
lassign $at(d_pin) d1 d2
shapes::pin D m4 $d1 0 $d2 1.0

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
