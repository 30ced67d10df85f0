source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# SIZES
set rf_length 0.13          ;# M1, M2, Mb, Mr
set m1_finger 4.0           ;# M1 and Mb
set m2_finger 2.0           ;# M2 and Mr

# RF block in three columns, west to east, each a lower and an upper island: finger counts,
# the two strip nets that alternate from the west (source first) and the gate nets.
#   lower upper  fingers  lower strips  upper strips  gates
set rf_columns {
    M1a   M2a    {17 17}  {S X}         {D X}         {G CASC}
    Mb    Mr     {5 7}    {VSS BD}      {BD IREF}     {GB VC}
    M1b   M2b    {18 18}  {S X}         {D X}         {G CASC}
}

# Bias devices in one row, gate contacts to the south. x is from the row's west end;
# a gate on one of the strip nets is diode-connected.
#   name  x     finger  length  strips        gate
set bias_row {
    Msu   0.8   1.0     1.0     {VDD ST}      IREF
    Mn    3.8   2.0     0.13    {VSS NC}      GB
    Mnc   5.6   1.4     0.13    {NC PG}       VC
    Mc    7.5   0.3     0.13    {ST SC}       ST
    Mt    8.8   4.0     0.13    {VSS MT}      GB
    Ms    10.8  1.0     0.13    {VSS GB}      GB
}
set bias_links {Mn NC Mnc NC}   ;# neighbouring strips joined in Metal1

# Mp1 (drains PG) and Mp2 (drains ST) interleaved on one island, two fingers a drain, with
# the clamp Mcl on its own island west of them in the same NWell
set pmos_finger 12.0
set pmos_length 0.5
set pmos_strips {VDD PG VDD ST VDD PG VDD ST VDD}
set clamp {4.0 0.13 {IREF VSS} VC}  ;# Mcl: finger, length, strips, gate

# rhigh, 0.5 um wide, upright at its centre x y: name, length, south end net, north end net
set resistors {
    RCHOKE  6.2   G     GB    2.9   17.7
    RSHIFT  9.0   IREF  GB    71.0  18.0
    RSTACK  4.0   SC    MT    74.5  18.0
    RFILT   20.0  ST    VC    78.0  14.0
    RCASC   5.0   VC    CASC  81.5  18.0
}

# MIM capacitors in a row under the bank, west to east: name, side, top plate net
set mims {
    CREF   30.0  GB
    CCASC  30.0  CASC
    CVC    30.0  VC
}
set cext_side 10.0          ;# C_ext, G over S

# Decoupling bank of 50 um MIMs in three rows of three on one Metal5 plate (VSS), with RDAMP
# under CBANK. Each CDAMP is one of the eight parallel copies of the schematic's XCDAMP.
#   name     column  row  top plate net
set bank {
    CBANK    0       0    VDD
    CDAMP1   1       0    DAMP
    CDAMP2   2       0    DAMP
    CDAMP3   0       1    DAMP
    CDAMP4   1       1    DAMP
    CDAMP5   2       1    DAMP
    CDAMP6   0       2    DAMP
    CDAMP7   1       2    DAMP
    CDAMP8   2       2    DAMP
}
set bank_side 50.0
set rdamp {50.0 1.0 10}     ;# RDAMP: width, length, copies (the PCell's m, stacked north)

# PLACEMENT
set rf_origin {7.5 16.0}    ;# lower left of M1's active area
set bias_gap 5.0            ;# from the RF block's last active edge to the bias row
set bias_row_y 14.0         ;# bottom of the bias row's active areas
set pmos_gap 1.5            ;# from the bias row's tie ring to the PMOS NWell
set channel_y 28.2          ;# Metal4 tracks between the circuits and the bank
set tracks {MT SC GB PG IREF CASC VC ST VDD VSS}
set mim_gap 3.8             ;# west of each MIM in the row, the room for its tab
set bank_x 3.2              ;# west edge of the bank's plate, east of the VDD stack
set bank_column_gaps {4.0 1.8}  ;# MIM to MIM: DAMP rises between columns 0 and 1
set bank_row_gap 1.8        ;# keeps TopMetal1 of CBANK 2.2 um from its DAMP neighbour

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

# Each track runs from the westmost to the eastmost point that lands on it.
array set reach {}
proc reach {net x} {
    global reach
    lappend reach($net) $x
}

proc tracks {} {
    global reach track_y extent
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set extent($net) [list [expr {max(0.0, [lindex $xs 0] - 0.3)}] [expr {[lindex $xs end] + 0.3}]]
        lassign $extent($net) x1 x2
        shapes::rect m4 $x1 [expr {$track_y($net) - 0.3}] $x2 [expr {$track_y($net) + 0.3}]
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

# Via1 and Via2 onto a strip, widening its Metal1 a little. On an island too short for it the
# stack stands higher, clear of the gate bar.
proc strip_stack {name x} {
    set y1 [shapes::get $name y1]
    set y [expr {max(($y1 + [shapes::get $name y2]) / 2.0, $y1 + 0.4)}]
    shapes::via m1 m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    return $y
}

# Metal3 to TopMetal1 on one box
proc drop {x1 y1 x2 y2} {
    shapes::via m3 m5 $x1 $y1 $x2 $y2
    shapes::topvia $x1 $y1 $x2 $y2
}

# RF BLOCK
# M1 over M2 in three columns (M1 and M2 halves, Mb and Mr in the middle), each island with a
# dummy at both ends. X and BD cross the gap between the rows as straight Metal1 lines.
# A dummy's gate is tied to the outer strip beside it, which repeats the net of the island's
# end strip: signoff drops a dummy only when its gate, source and drain share one net. Mb's
# west dummy therefore sits on VSS, and every other dummy on the signal net of its end strip.
proc rf_block {x0 y0} {
    global rf_length m1_finger m2_finger rf_columns at
    set gap 1.6
    set lower_top [expr {$y0 + $m1_finger}]
    set y2 [expr {$lower_top + $gap}]
    set top [expr {$y2 + $m2_finger}]
    set band1 [expr {$lower_top + 0.3}]
    set band2 [expr {$lower_top + 1.3}]
    set pitch [expr {$rf_length + 0.38}]

    # islands, the narrower of each pair centred under the wider, and tie columns
    set x $x0
    set columns {}
    foreach {lower upper fingers lower_nets upper_nets gates} $rf_columns {
        lassign $fingers low_n up_n
        lassign $gates low_gate up_gate
        set shift [expr {($up_n - $low_n) / 2 * $pitch}]
        set low_x [expr {$x + max(0.0, $shift)}]
        set up_x [expr {$x + max(0.0, -$shift)}]
        set nets [shapes::alternate {*}$lower_nets $low_n]
        lassign [shapes::with_dummies $nets $low_gate $low_n VSS] strips gates
        shapes::island $lower n $low_x $y0 $m1_finger $rf_length $strips $gates s
        set nets [shapes::alternate {*}$upper_nets $up_n]
        lassign [shapes::with_dummies $nets $up_gate $up_n VSS] strips gates
        shapes::island $upper n $up_x $y2 $m2_finger $rf_length $strips $gates n
        set x [expr {max([shapes::get $lower x2], [shapes::get $upper x2]) + 0.4}]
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

    # X across the gap, straight up into M2's strips
    foreach {lower upper} {M1a M2a M1b M2b} {
        shapes::extend $lower X [expr {$y2 + 0.1}]
        set lines [shapes::strips_of $lower X]
        shapes::rect m1 [expr {[lindex $lines 0] - 0.13}] $band1 [expr {[lindex $lines end] + 0.13}] $band2
    }
    shapes::strap M1a X $band1 $band2 [expr {[lindex [shapes::strips_of M1a X] 0] - 0.15}] \
        [expr {[lindex [shapes::strips_of M1b X] end] + 0.15}]
    shapes::strap M1b X $band1 $band2

    # BD: Mb's and Mr's strips meet on a band in the gap, since Mb's outer strip lies under one
    # of Mr's IREF strips
    shapes::extend Mb BD $band2
    shapes::extend Mr BD $band1
    set lines [lsort -real [concat [shapes::strips_of Mb BD] [shapes::strips_of Mr BD]]]
    shapes::rect m1 [expr {[lindex $lines 0] - 0.13}] $band1 [expr {[lindex $lines end] + 0.13}] $band2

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
    shapes::bar_vias Mb GB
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

    # GB: Mb's gate, up column 1
    lassign [shapes::bar_of Mb GB] ba1 ba2
    set mid [expr {$y0 - 0.26}]
    shapes::rect via2 [expr {$ba1 + 0.03}] [expr {$mid - 0.1}] [expr {$ba2 - 0.03}] [expr {$mid + 0.1}]
    shapes::rect m3 [expr {$column1 - 0.25}] [expr {$mid - 0.15}] [expr {$ba2 + 0.02}] [expr {$mid + 0.15}]
    riser GB $column1 [expr {$mid - 0.15}] 0.25

    # IREF: Mr's drains, up column 2
    shapes::strap Mr IREF $d1 $d2 "" [expr {$column2 + 0.25}]
    shapes::rect via2 [expr {$column2 - 0.15}] [expr {$d1 + 0.05}] [expr {$column2 + 0.15}] [expr {$d2 - 0.05}]
    riser IREF $column2 $d1 0.25

    # VC: Mr's gate, straight up from the middle of its bar
    lassign [shapes::bar_of Mr VC] va1 va2
    set mid [expr {$top + 0.26}]
    set vx [expr {($va1 + $va2) / 2.0}]
    shapes::rect via2 [expr {$vx - 0.1}] [expr {$mid - 0.1}] [expr {$vx + 0.1}] [expr {$mid + 0.1}]
    riser VC $vx [expr {$mid - 0.15}]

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
            gate_riser $name $gate
        }
        foreach net [lsort -unique $strips] {
            if {$net eq "VSS"} {
                shapes::extend $name VSS [expr {$north - 0.1}]
            } elseif {[lsearch -exact $bias_links $net] < 0} {
                strip_risers $name $net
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

# gate up on Metal3 just east of the island
proc gate_riser {name gate} {
    shapes::bar_vias $name $gate
    set rx [expr {[shapes::get $name x2] + 0.6}]
    set mid [expr {[shapes::get $name y1] - 0.26}]
    lassign [shapes::bar_of $name $gate] b1 b2
    shapes::rect m2 $b1 [expr {$mid - 0.17}] [expr {$rx + 0.2}] [expr {$mid + 0.17}]
    stack m2 m3 $rx $mid 0.17
    riser $gate $rx [expr {$mid - 0.17}]
}

proc strip_risers {name net} {
    foreach sx [shapes::strips_of $name $net] {
        set ym [strip_stack $name $sx]
        riser $net $sx $ym 0.15
    }
}

# PMOS COPY AND CLAMP
proc pmos_pair {x0 y0} {
    global pmos_finger pmos_length pmos_strips clamp

    # clamp
    lassign $clamp w l strips gate
    shapes::island Mcl p $x0 $y0 $w $l $strips [list $gate] s
    gate_riser Mcl $gate
    foreach net $strips {
        strip_risers Mcl $net
    }

    # copy
    set xp [expr {[shapes::get Mcl x2] + 1.6}]
    set count [expr {[llength $pmos_strips] - 1}]
    lassign [shapes::with_dummies $pmos_strips PG $count VDD] strips gates
    shapes::island Mp p $xp $y0 $pmos_finger $pmos_length $strips $gates s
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
        set rx [expr {$xp + $rise}]
        stack m2 m3 $rx [expr {$y + $band / 2.0}] 0.2
        riser $net $rx [expr {$y + $band / 2.0}]
        set y [expr {$y + $band + 0.8}]
    }

    # Mp1's gate to its drain, the ring to VDD
    shapes::bar_vias Mp PG
    set mid [expr {$y0 - 0.26}]
    stack m2 m3 [expr {$xp + 3.0}] $mid 0.17
    shapes::rect m3 [expr {$xp + 2.8}] [expr {$mid - 0.17}] [expr {$xp + 3.2}] [expr {$y0 + 3.0}]
    stack m1 m3 [expr {$xp + 0.6}] [expr {$ry2 - 0.25}] 0.2
}

# MIM ROW
# The three MIMs stand over the bias circuits and the channel, their plates up against the
# bank's. Each top plate reaches its track through a TopMetal1 tab west into the gap before it,
# far enough from the neighbour's TopMetal1 (TM1.b) and with its Metal5 pad clear of both plates.
proc mim_row {x0 top} {
    global mims mim_gap track_y
    set x $x0
    foreach {name side net} $mims {
        set west [expr {$x + $mim_gap}]
        set cx [expr {$west + $side / 2.0}]
        set cy [expr {$top - $side / 2.0}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        identify $name

        # tab
        set tx [expr {$west - 1.65}]
        set ty $track_y($net)
        shapes::rect m6 [expr {$tx - 0.63}] [expr {$ty - 0.9}] [expr {$west + 1.0}] [expr {$ty + 0.9}]
        shapes::topvia [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
        shapes::rect via4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        reach $net $tx
        set x [expr {$west + $side}]
    }

    # bottom plates up to the bank's
    shapes::rect m5 [expr {$x0 + $mim_gap - 0.6}] [expr {$top + 0.6}] [expr {$x + 0.6}] [expr {$top + 0.7}]
}

# DECOUPLING BANK
# The plates' Metal5 rims and the gaps between them are one VSS plate, whose south rim lies on
# the VSS track. VDD comes up the west edge to CBANK's TopMetal1; DAMP rises between columns 0
# and 1, where the Metal5 plate is cut back around its pad.
proc bank {x0 y0} {
    global bank bank_side bank_column_gaps bank_row_gap rdamp track_y at
    set plate [expr {$bank_side + 1.2}]
    set xs [list $x0]
    foreach gap $bank_column_gaps {
        lappend xs [expr {[lindex $xs end] + $plate + $gap - 1.2}]
    }
    set ys [list $y0]
    for {set row 1} {$row < 3} {incr row} {
        lappend ys [expr {[lindex $ys end] + $plate + $bank_row_gap - 1.2}]
    }
    set east [expr {[lindex $xs end] + $plate}]
    set north [expr {[lindex $ys end] + $plate}]
    set at(bank_east) $east

    foreach {name column row net} $bank {
        set cx [expr {[lindex $xs $column] + $plate / 2.0}]
        set cy [expr {[lindex $ys $row] + $plate / 2.0}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $bank_side l $bank_side]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        identify $name
        set top_net($column,$row) $net
    }

    # RDAMP under CBANK: the PCell stacks its copies north at a pitch of the length plus 1.38 um,
    # each with its ends on Metal2 pads 0.24 um beyond the body.
    lassign $rdamp width length copies
    set pitch [expr {$length + 1.38}]
    set first [expr {-($copies * $pitch - 1.38) / 2.0}]
    set rx [expr {$x0 + $plate / 2.0}]
    set ry [expr {$y0 + 14.0}]
    set cell [magic::gencell_makecell sg13g2::rhigh w $width l $length m $copies bar 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${rx}um ${ry}um
    identify RDAMP
    set south_pads {}
    set north_pads {}
    for {set k 0} {$k < $copies} {incr k} {
        set body [expr {$ry + $first + $k * $pitch}]
        lappend south_pads [expr {$body - 0.24}]
        lappend north_pads [expr {$body + $length + 0.24}]
    }

    # RDAMP's ends: two interleaved Metal3 combs, VDD from the south and DAMP from the north
    set south_top [expr {[lindex $south_pads 0] - 0.485}]
    set north_bottom [expr {[lindex $north_pads end] + 0.485}]
    set span [expr {$width / 2.0 - 1.0}]
    set fingers [expr {int(2 * $span / 2.4)}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set fx [expr {$rx - $span + 2.4 * $i}]
        if {$i % 2 == 0} {
            set pads $south_pads
            set y1 [expr {$south_top - 0.5}]
            set y2 [expr {[lindex $pads end] + 0.235}]
        } else {
            set pads $north_pads
            set y1 [expr {[lindex $pads 0] - 0.235}]
            set y2 [expr {$north_bottom + 0.5}]
        }
        shapes::rect m3 [expr {$fx - 0.5}] $y1 [expr {$fx + 0.5}] $y2
        foreach pad $pads {
            shapes::rect via2 [expr {$fx - 0.3}] [expr {$pad - 0.1}] [expr {$fx + 0.3}] [expr {$pad + 0.1}]
        }
    }

    # VDD: south comb west to a stack on the west edge, down to the VDD track and up to a
    # TopMetal1 stub on CBANK's plate, which carries the pin
    set vy1 [expr {$south_top - 1.0}]
    set vy2 [expr {$vy1 + 8.0}]
    shapes::rect m3 0.4 $vy1 [expr {$rx + $span + 0.5}] $south_top
    drop 0.4 $vy1 2.6 $vy2
    shapes::rect m4 0.4 [expr {$track_y(VDD) - 0.3}] 2.6 $vy1
    reach VDD 1.5
    set plate_top [expr {$y0 + $plate - 0.8}]
    shapes::rect m6 0.0 [expr {$vy1 - 0.32}] [expr {$x0 + 1.6}] $plate_top
    shapes::pin VDD m6 0.0 [expr {$plate_top - 5.0}] 2.0 $plate_top

    # DAMP: north comb east into the gap, up to TopMetal1 and onto CDAMP1
    set gap_west [expr {[lindex $xs 0] + $plate}]
    set gap_east [lindex $xs 1]
    set tx [expr {$gap_west + 1.65}]
    set dy1 $north_bottom
    set dy2 [expr {$dy1 + 5.0}]
    shapes::rect m3 [expr {$rx - $span - 0.5}] $north_bottom [expr {$tx + 0.31}] [expr {$north_bottom + 1.0}]
    drop [expr {$tx - 0.31}] $dy1 [expr {$tx + 0.31}] $dy2
    shapes::rect m6 [expr {$tx - 0.63}] [expr {$dy1 - 0.32}] [expr {$gap_east + 1.6}] [expr {$dy2 + 0.32}]

    # Metal5 between the plates, cut back 0.6 um around the DAMP pad
    shapes::rect m5 $gap_west $y0 $gap_east [expr {$dy1 - 0.6}]
    shapes::rect m5 $gap_west [expr {$dy2 + 0.6}] $gap_east $north
    for {set column 1} {$column < [llength $xs] - 1} {incr column} {
        shapes::rect m5 [expr {[lindex $xs $column] + $plate}] $y0 [lindex $xs [expr {$column + 1}]] $north
    }
    for {set row 0} {$row < [llength $ys] - 1} {incr row} {
        shapes::rect m5 $x0 [expr {[lindex $ys $row] + $plate}] $east [lindex $ys [expr {$row + 1}]]
    }
    shapes::rect m5 0.0 [lindex $ys 1] $x0 $north
    shapes::pin VSS m5 0.0 [expr {[lindex $ys 1] + 2.0}] 2.0 [expr {[lindex $ys 1] + 7.0}]

    # CDAMP top plates joined across each gap between two of them
    set strap 10.0
    foreach {name column row net} $bank {
        set x1 [lindex $xs $column]
        set y1 [lindex $ys $row]
        set east_net [lindex [array get top_net [expr {$column + 1}],$row] 1]
        set north_net [lindex [array get top_net $column,[expr {$row + 1}]] 1]
        if {$net eq "DAMP" && $east_net eq "DAMP"} {
            set cy [expr {$y1 + $plate / 2.0}]
            shapes::rect m6 [expr {$x1 + $plate - 1.6}] [expr {$cy - $strap}] \
                [expr {[lindex $xs [expr {$column + 1}]] + 1.6}] [expr {$cy + $strap}]
        }
        if {$net eq "DAMP" && $north_net eq "DAMP"} {
            set cx [expr {$x1 + $plate / 2.0}]
            shapes::rect m6 [expr {$cx - $strap}] [expr {$y1 + $plate - 1.6}] \
                [expr {$cx + $strap}] [expr {[lindex $ys [expr {$row + 1}]] + 1.6}]
        }
    }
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

set bank_y [expr {$track_y(VSS) - 0.3}]
mim_row [expr {$at(rf_x_end) + 3.5}] [expr {$bank_y - 0.7}]
bank $bank_x $bank_y
reach IREF 0.0
reach VSS [expr {$at(bank_east) - 0.6}]
tracks

# VSS track to the plate's south rim
lassign $extent(VSS) x1 x2
shapes::rect via4 [expr {$x1 + 0.05}] [expr {$bank_y + 0.05}] [expr {$x2 - 0.05}] [expr {$bank_y + 0.55}]

# PINS
shapes::pin IREF m4 0.0 [expr {$track_y(IREF) - 0.3}] 1.0 [expr {$track_y(IREF) + 0.3}]
lassign $at(d_pin) d1 d2
shapes::pin D m4 $d1 0 $d2 1.0

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
