source [file join [file dirname [file normalize [info script]]] core.tcl]

# SIZES
set rf_length 0.13          ;# M1P, M1N, M2P, M2N, MB, MR
set m1_finger 4.0           ;# M1P, M1N and MB
set m2_finger 2.0           ;# M2P, M2N and MR

# RF block as a cross-quad about a vertical axis. Each device is split into a group of 17 fingers
# in rows A and B and one of 18 in rows C and D, and the P half's lower groups stand west of the
# axis and its upper groups east of it, so mirroring the block about the axis exchanges P and N
# and both halves share one centroid.
#   row  device  fingers  bar  strip nets  gate
set rf_rows {
    A    M2      17       s    {D X}       CASC
    B    M1      17       n    {S X}       G
    C    M1      18       s    {S X}       G
    D    M2      18       n    {D X}       CASC
}
set row_y {A 16.0 B 19.6 C 25.6 D 31.2}   ;# bottom of each row's active areas
set axis 81.7               ;# centre of the bank, the RF block and MB and MR
set inner 3.3               ;# axis to the inner edge of every group
set cext_offset 10.0        ;# axis to the centre of C_EXTP and C_EXTN

# Each half's two groups are joined through the middle column, where the four nets of each half
# rise on Metal3 at these distances from the axis and cross to the other side. A P net crosses
# back on Metal2 and an N net on Metal4, so the two never touch.
set lanes {G 0.65 S 1.35 X 2.05 D 2.75}
set lane_half 0.17

# MB under MR on the axis, above the RF block: fingers, strip nets from the west, gate
set mirror_pair {
    MB   5   {VSS BD}   GB   38.9
    MR   7   {BD IREF}  VC   44.5
}

# rhigh, 0.5 um wide, upright at its centre x y: name, length, south end net, north end net.
# The chokes stand beside their halves, their south ends on the gate lines.
set chokes {
    RCHOKEP 6.2   GP    GB    61.1  27.2  1
    RCHOKEN 6.2   GN    GB    102.3 27.2  -1
}
set resistors {
    RSHIFT  9.0   IREF  GB    122.0 47.0
    RSTACK  4.0   SC    MT    125.5 47.0
    RFILT   20.0  ST    VC    129.0 45.0
    RCASC   5.0   VC    CASC  132.5 47.0
}

set cext_side 10.0          ;# C_EXTP and C_EXTN, G over S

# Decoupling bank of 50 um MIMs in two rows on one Metal5 plate (VSS), with RDAMP under CBANK.
# Each CDAMP is one of the four parallel copies of the schematic's XCDAMP.
#   name     column  row  top plate net
set bank {
    CBANK    0       0    VDD
    CDAMP1   1       0    DAMP
    CDAMP2   2       0    DAMP
    CDAMP3   0       1    DAMP
    CDAMP4   1       1    DAMP
}
set rdamp {50.0 1.0 5}      ;# RDAMP: width, length, copies (the PCell's m, stacked north)

# PLACEMENT
set bias_origin {36.0 40.0} ;# bias row, under CREF
set pmos_origin {106.0 41.0}    ;# clamp and PMOS copy, under CVC
set channel_y 56.2          ;# Metal4 tracks between the circuits and the bank
set mim_x 29.1              ;# centres CCASC on the axis

begin_core lna_core_diff

# MIRRORED COORDINATES
# x at a distance from the axis on one side (-1 west, 1 east)
proc side_x {side distance} {
    global axis
    return [expr {$axis + $side * $distance}]
}

proc span {layer xa ya xb yb} {
    shapes::rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# RF GROUPS
# One group of a half on a side. Its strips run from the outer edge inward as listed, so the
# groups on either side of the axis are mirror images.
proc group {name side row half} {
    global rf_rows row_y rf_length m1_finger m2_finger inner
    foreach {r device fingers bar nets gate} $rf_rows {
        if {$r eq $row} {
            break
        }
    }
    set width [expr {$device eq "M1" ? $m1_finger : $m2_finger}]
    set gate_net [expr {$gate eq "CASC" ? "CASC" : "$gate$half"}]
    lassign $nets first second
    set strips [shapes::alternate $first$half $second$half $fingers]
    lassign [shapes::with_dummies $strips $gate_net $fingers VSS] strips gates
    set length [expr {0.30 + [llength $gates] * ($rf_length + 0.38)}]
    if {$side < 0} {
        set x [side_x -1 [expr {$inner + $length}]]
    } else {
        set x [side_x 1 $inner]
        set strips [lreverse $strips]
        set gates [lreverse $gates]
    }
    array set y $row_y
    shapes::island $name n $x $y($row) $width $rf_length $strips $gates $bar
}

# Extent of a Metal2 strap or bar strip of a group, as its inner and outer ends
proc ends {name net kind} {
    global axis
    if {$kind eq "bar"} {
        lassign [shapes::bar_of $name $net] x1 x2
        set x1 [expr {$x1 - 0.12}]
        set x2 [expr {$x2 + 0.12}]
    } else {
        set list [shapes::strips_of $name $net]
        set x1 [expr {[lindex $list 0] - 0.15}]
        set x2 [expr {[lindex $list end] + 0.15}]
    }
    if {$x2 < $axis} {
        return [list $x2 $x1]
    }
    return [list $x1 $x2]
}

# HALF
# The groups of one half, its straps and the lines that join its lower groups (rows A and B,
# on side) with its upper groups (rows C and D, on the other side).
proc half {half side} {
    global row_y m1_finger m2_finger lanes lane_half at
    array set y $row_y
    set top_b [expr {$y(B) + $m1_finger}]
    foreach row {A B C D} {
        set groupside [expr {$row in {A B} ? $side : -$side}]
        group $half$row $groupside $row $half
        shapes::tie_dummies $half$row
    }

    # X across the gaps, straight up into M2's strips
    foreach {lower upper} [list ${half}A ${half}B ${half}C ${half}D] {
        set south [shapes::get $lower y2]
        shapes::extend $lower X$half [expr {[shapes::get $upper y1] + 0.1}]
        set lines [shapes::strips_of $lower X$half]
        set band1 [expr {$south + 0.3}]
        set band2 [expr {$south + 1.3}]
        shapes::rect m1 [expr {[lindex $lines 0] - 0.13}] $band1 [expr {[lindex $lines end] + 0.13}] $band2
        shapes::strap $lower X$half $band1 $band2
        set band($lower) [list $band1 $band2]
    }

    # straps and gate bars
    foreach row {B C} {
        shapes::strap $half$row S$half [expr {$y($row) + 0.4}] [expr {$y($row) + $m1_finger - 0.4}]
        shapes::bar_vias $half$row G$half
    }
    foreach row {A D} {
        shapes::strap $half$row D$half [expr {$y($row) + 0.3}] [expr {$y($row) + $m2_finger - 0.3}]
        shapes::bar_vias $half$row CASC
    }

    # levels of each net in the lower and the upper groups: y1 y2 of the line and the kind of strip
    set middle_b [expr {$y(B) + $m1_finger / 2.0}]
    set middle_c [expr {$y(C) + $m1_finger / 2.0}]
    set middle_a [expr {$y(A) + $m2_finger / 2.0}]
    set middle_d [expr {$y(D) + $m2_finger / 2.0}]
    set levels [list \
        G [list ${half}B [expr {$top_b + 0.09}] [expr {$top_b + 0.43}] ${half}C [expr {$y(C) - 0.43}] [expr {$y(C) - 0.09}] bar] \
        S [list ${half}B [expr {$middle_b - 0.5}] [expr {$middle_b + 0.5}] ${half}C [expr {$middle_c - 0.5}] [expr {$middle_c + 0.5}] strap] \
        X [list ${half}A {*}$band(${half}A) ${half}C {*}$band(${half}C) strap] \
        D [list ${half}A [expr {$middle_a - 0.5}] [expr {$middle_a + 0.5}] ${half}D [expr {$middle_d - 0.5}] [expr {$middle_d + 0.5}] strap]]

    foreach {net distance} $lanes {
        lassign [dict get $levels $net] low l1 l2 high h1 h2 kind
        set lane [side_x $side $distance]
        set x1 [expr {$lane - $lane_half}]
        set x2 [expr {$lane + $lane_half}]

        # lower groups out to the lane
        lassign [ends $low $net$half $kind] near far
        span m2 $near $l1 [expr {$lane - $side * $lane_half}] $l2
        shapes::via m2 m3 $x1 $l1 $x2 $l2
        shapes::rect m3 $x1 $l1 $x2 $h2

        # across the axis to the upper groups
        lassign [ends $high $net$half $kind] near far
        if {$half eq "P"} {
            shapes::via m2 m3 $x1 $h1 $x2 $h2
            span m2 [expr {$lane + $side * $lane_half}] $h1 [expr {$near - $side * 0.3}] $h2
        } else {
            shapes::via m3 m4 $x1 $h1 $x2 $h2
            set stack [expr {$near - $side * 0.5}]
            span m4 [expr {$lane + $side * $lane_half}] $h1 $stack $h2
            shapes::via m2 m4 [expr {min($near, $stack)}] $h1 [expr {max($near, $stack)}] $h2
        }
        set at(lane,$net$half) $lane
    }

    # D down to the pin on the south edge, widened toward the axis under row A, where no other
    # lane runs, and again under the ring
    set lane $at(lane,D$half)
    shapes::rect m3 [expr {$lane - $lane_half}] 0 [expr {$lane + $lane_half}] [expr {$middle_a + 0.5}]
    span m3 [expr {$lane + $side * $lane_half}] [expr {$y(A) - 2.4}] [side_x $side 0.6] [expr {$y(A) + 0.3}]
    span m3 [side_x $side 4.0] 0 [side_x $side 0.6] [expr {$y(A) - 2.4}]
    shapes::pin D$half m3 [expr {$lane - $lane_half}] 0 [expr {$lane + $lane_half}] 1.0
}

# RF BLOCK
proc rf_block {} {
    global row_y m2_finger axis at
    array set y $row_y
    half P -1
    half N 1

    # substrate ring and the tie column on the axis
    set west [expr {min([shapes::get NC x1], [shapes::get PB x1]) - 0.7}]
    set east [side_x 1 [expr {$axis - $west}]]
    set south [expr {$y(A) - 1.0}]
    set north [expr {$y(D) + $m2_finger + 1.0}]
    shapes::ring p $west $south $east $north
    shapes::tap p [expr {$axis - 0.15}] $south [expr {$axis + 0.15}] $north

    # ring to VSS from a tap beyond each northern corner
    foreach side {-1 1} {
        set t1 [side_x $side [expr {$axis - $west + 1.1}]]
        set t2 [side_x $side [expr {$axis - $west - 0.3}]]
        shapes::tap p [expr {min($t1, $t2)}] [expr {$north - 1.0}] [expr {max($t1, $t2)}] $north
        set x [side_x $side [expr {$axis - $west + 0.4}]]
        stack m1 m3 $x [expr {$north - 0.5}] 0.35
        riser VSS $x [expr {$north - 0.85}] 0.35
    }

    # CASC: a bridge south of row A and one north of row D, joined on the axis
    set bridges {}
    foreach row {A D} sign {-1 1} {
        set edge [expr {$sign < 0 ? $y(A) : $y(D) + $m2_finger}]
        set strip [expr {$edge + $sign * 0.26}]
        set b1 [expr {$edge + $sign * 1.3}]
        set b2 [expr {$edge + $sign * 2.0}]
        foreach half {P N} {
            lassign [shapes::bar_of $half$row CASC] c1 c2
            span m2 $c1 $strip $c2 $b2
        }
        lassign [shapes::bar_of P$row CASC] c1 c2
        lassign [shapes::bar_of N$row CASC] c3 c4
        span m2 [expr {min($c1, $c3)}] $b1 [expr {max($c2, $c4)}] $b2
        stack m2 m3 $axis [expr {($b1 + $b2) / 2.0}] 0.17
        lappend bridges [expr {min($b1, $b2)}] [expr {max($b1, $b2)}]
    }
    lassign $bridges s1 s2 n1 n2
    shapes::rect m3 [expr {$axis - 0.17}] $s1 [expr {$axis + 0.17}] $n2
    set cx [side_x 1 8.0]
    stack m2 m3 $cx [expr {($n1 + $n2) / 2.0}] 0.3
    riser CASC $cx $n1 0.3
    set at(s_bridge) [list [expr {$s1 - 1.4}] [expr {$s1 - 0.4}]]
}

# GATE AND SOURCE LINES TO C_EXT
# G leaves row B's bar outward to the choke and down to the G stack beside C_EXT; S leaves row
# B's strap outward and down to the S bridge over C_EXT's bottom plate.
proc cext_half {half side} {
    global cext_offset cext_side at
    set cx [side_x $side $cext_offset]
    lassign $at(s_bridge) s1 s2
    set plate [expr {$cext_side / 2.0 + 0.6}]
    set cy [expr {$s1 - $plate}]

    # G stack 1 um beyond the bottom plate's outer edge
    set outer [side_x $side [expr {$cext_offset + $plate + 1.0}]]
    set gc [expr {$outer + $side * 1.1}]
    set g1 [expr {$s1 - 3.1}]
    set g2 [expr {$s1 - 1.1}]
    span m2 [expr {$gc - 1.1}] $g1 [expr {$gc + 1.1}] $g2
    shapes::via m2 m5 [expr {$gc - 1.1}] $g1 [expr {$gc + 1.1}] $g2
    shapes::topvia [expr {$gc - 0.31}] [expr {($g1 + $g2) / 2.0 - 0.31}] [expr {$gc + 0.31}] [expr {($g1 + $g2) / 2.0 + 0.31}]

    # G from the bar out past the stack to the choke, and down the stack's line
    lassign [ends ${half}B G$half bar] near far
    set gy1 [expr {[shapes::get ${half}B y2] + 0.09}]
    set gy2 [expr {$gy1 + 0.34}]
    set choke_pad [side_x $side [expr {$cext_offset + $plate + 1.0 + 2.2 + 0.4}]]
    span m2 $far $gy1 $choke_pad $gy2
    shapes::rect m2 [expr {$gc - 1.1}] $g1 [expr {$gc + 1.1}] $gy2

    # S from the strap out and down to the bridge, 1.5 um wide to keep its resistance low
    lassign [ends ${half}B S$half strap] near far
    set middle [expr {([shapes::get ${half}B y1] + [shapes::get ${half}B y2]) / 2.0}]
    set sx [side_x $side [expr {$cext_offset + $plate - 0.3}]]
    set stub1 [expr {[shapes::get ${half}B y1] + 0.4}]
    set stub2 [expr {$middle + 0.5}]
    span m2 $far $stub1 [expr {$sx + $side * 0.75}] $stub2
    shapes::via m2 m3 [expr {$sx - 0.75}] $stub1 [expr {$sx + 0.75}] $stub2
    shapes::rect m3 [expr {$sx - 0.75}] $s1 [expr {$sx + 0.75}] $stub2

    # G widened between the group and the stack, clear of the S stub below it
    span m2 [expr {$far + $side * 0.3}] [expr {$stub2 + 0.4}] $gc $gy2
    span m2 $choke_pad [expr {$gy1 - 0.08}] $gc [expr {$gy2 + 0.08}]

    cext_mim C_EXT$half $cx $cy $at(s_bridge) [list [expr {$gc + $side * 0.63}] $g1 $g2] G$half S$half $side
}

# MB AND MR
# On their own islands on the axis with a dummy at each end, BD joined in the gap as in lna_core.
proc mirror_pair {} {
    global mirror_pair rf_length m1_finger m2_finger axis
    foreach {name fingers nets gate y} $mirror_pair {
        set strips [shapes::alternate {*}$nets $fingers]
        lassign [shapes::with_dummies $strips $gate $fingers VSS] strips gates
        set length [expr {0.30 + [llength $gates] * ($rf_length + 0.38)}]
        set width [expr {$name eq "MB" ? $m1_finger : $m2_finger}]
        set bar [expr {$name eq "MB" ? "s" : "n"}]
        shapes::island $name n [expr {$axis - $length / 2.0}] $y $width $rf_length $strips $gates $bar
        shapes::tie_dummies $name
        shapes::bar_vias $name $gate
    }
    set lower_top [shapes::get MB y2]
    set band1 [expr {$lower_top + 0.3}]
    set band2 [expr {$lower_top + 1.3}]
    shapes::extend MB BD $band2
    shapes::extend MR BD $band1
    set lines [lsort -real [concat [shapes::strips_of MB BD] [shapes::strips_of MR BD]]]
    shapes::rect m1 [expr {[lindex $lines 0] - 0.13}] $band1 [expr {[lindex $lines end] + 0.13}] $band2

    # substrate ring
    set west [expr {[shapes::get MR x1] - 1.0}]
    set east [expr {[shapes::get MR x2] + 1.0}]
    set south [expr {[shapes::get MB y1] - 1.0}]
    set north [expr {[shapes::get MR y2] + 1.0}]
    shapes::ring p $west $south $east $north

    # MB's sources across the ring, to VSS west of it
    set s1 [expr {[shapes::get MB y1] + 0.4}]
    set s2 [expr {$lower_top - 0.4}]
    set vx [expr {$axis - 6.0}]
    shapes::strap MB VSS $s1 $s2 [expr {$vx - 0.3}] [expr {$east + 0.15}]
    foreach x [list [expr {$west + 0.15}] [expr {$east - 0.15}]] {
        shapes::rect via1 [expr {$x - 0.1}] [expr {$s1 + 0.05}] [expr {$x + 0.1}] [expr {$s2 - 0.05}]
    }
    stack m2 m3 $vx [expr {($s1 + $s2) / 2.0}] 0.3
    riser VSS $vx [expr {($s1 + $s2) / 2.0}] 0.3

    # GB: MB's gate bar out west
    lassign [shapes::bar_of MB GB] b1 b2
    set mid [expr {[shapes::get MB y1] - 0.26}]
    set gx [expr {$axis - 4.2}]
    shapes::rect m2 [expr {$gx - 0.2}] [expr {$mid - 0.17}] $b1 [expr {$mid + 0.17}]
    stack m2 m3 $gx $mid 0.17
    riser GB $gx [expr {$mid - 0.17}]

    # VC: MR's gate, straight up from the middle of its bar
    lassign [shapes::bar_of MR VC] v1 v2
    set mid [expr {[shapes::get MR y2] + 0.26}]
    set vx [expr {($v1 + $v2) / 2.0}]
    shapes::rect via2 [expr {$vx - 0.1}] [expr {$mid - 0.1}] [expr {$vx + 0.1}] [expr {$mid + 0.1}]
    riser VC $vx [expr {$mid - 0.15}]

    # IREF: MR's drains out east
    set d1 [expr {[shapes::get MR y1] + 0.3}]
    set d2 [expr {[shapes::get MR y2] - 0.3}]
    set ix [expr {$axis + 4.6}]
    shapes::strap MR IREF $d1 $d2 "" [expr {$ix + 0.25}]
    shapes::via m2 m3 [expr {$ix - 0.25}] $d1 [expr {$ix + 0.25}] $d2
    riser IREF $ix $d1 0.25
}

# CORE
rf_block
cext_half P -1
cext_half N 1
mirror_pair

lassign $bias_origin x y
bias_row $x $y
pmos_pair {*}$pmos_origin

# chokes: the south ends lie on the gate lines, the north ends rise to GB
foreach {name length south north x y side} $chokes {
    lassign [resistor $name $length $x $y $side] nx ny sx sy
    stack m2 m3 $nx $ny 0.2
    riser $north $nx $ny
}
foreach {name length south north x y} $resistors {
    lassign [resistor $name $length $x $y] nx ny sx sy
    stack m2 m3 $nx $ny 0.2
    riser $north $nx $ny
    stack m2 m3 $sx $sy 0.2
    riser $south $sx $sy
}

bank_and_channel $mim_x

finish_core
