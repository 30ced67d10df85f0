source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# BIAS SIZES, SHARED BY BOTH CORES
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

# MIM capacitors in a row under the bank, west to east: name, side, top plate net
set mims {
    CREF   30.0  GB
    CCASC  30.0  CASC
    CVC    30.0  VC
}

# CHANNEL AND BANK, SHARED BY BOTH CORES
set tracks {MT SC GB PG IREF CASC VC ST VDD VSS}
set mim_gap 3.8             ;# west of each MIM in the row, the room for its tab
set bank_x 3.2              ;# west edge of the bank's plate, east of the VDD stack
set bank_column_gaps {4.0 1.8}  ;# MIM to MIM: DAMP rises between columns 0 and 1
set bank_row_gap 1.8        ;# keeps TopMetal1 of CBANK 2.2 um from its DAMP neighbour
set bank_side 50.0

# CELL
proc begin_core {cell} {
    global output tracks channel_y track_y
    set output build/layout/$cell.magic.gds
    drc off
    cellname rename (UNNAMED) $cell
    load $cell
    snap internal

    # channel
    array set track_y {}
    set i 0
    foreach net $tracks {
        set track_y($net) [expr {$channel_y + 0.6 + 1.2 * $i}]
        incr i
    }
}

# The MIM row from mim_x, the bank over the channel, and the channel's tracks, with the VSS track
# tied to the bank plate's south rim
proc bank_and_channel {mim_x} {
    global track_y bank_x at extent
    set bank_y [expr {$track_y(VSS) - 0.3}]
    mim_row $mim_x [expr {$bank_y - 0.7}]
    bank $bank_x $bank_y
    reach IREF 0.0
    reach VSS [expr {$at(bank_east) - 0.6}]
    tracks
    lassign $extent(VSS) x1 x2
    shapes::rect via4 [expr {$x1 + 0.05}] [expr {$bank_y + 0.05}] [expr {$x2 - 0.05}] [expr {$bank_y + 0.55}]
}

proc finish_core {} {
    global output track_y
    shapes::pin IREF m4 0.0 [expr {$track_y(IREF) - 0.3}] 1.0 [expr {$track_y(IREF) + 0.3}]
    select top cell
    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}

# CHANNEL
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

# C_EXT
# Bottom plate (S) on Metal5 up to the S bridge, top plate (G) on TopMetal1 from the G stack,
# which stands west of the plate (side 1) or east of it (side -1). Both pins run to the south edge.
proc cext_mim {name cx cy s_bridge g_top g_pin s_pin {side 1}} {
    global cext_side
    set plate [expr {$cext_side / 2.0 + 0.6}]
    set top [expr {$cext_side / 2.0 - 0.2}]
    lassign $s_bridge s1 s2
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cext_side l $cext_side]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    identify $name

    # bottom plate up to the S bridge
    shapes::rect m5 [expr {$cx - $plate}] [expr {$cy + $plate - 0.1}] [expr {$cx + $plate}] $s2
    shapes::via m3 m5 [expr {$cx - $plate}] $s1 [expr {$cx + $plate}] $s2

    # top plate from the G stack
    lassign $g_top gx y1 y2
    set inner [expr {$cx - $side * ($top - 0.4)}]
    shapes::rect m6 [expr {min($gx, $inner)}] $y1 [expr {max($gx, $inner)}] $y2

    # pins on the south edge
    set g1 [expr {$cx - $side * $top}]
    set g2 [expr {$g1 + $side * 2.0}]
    shapes::pin $g_pin m6 [expr {min($g1, $g2)}] 0 [expr {max($g1, $g2)}] [expr {$cy - $top + 0.4}]
    set s1 [expr {$cx + $side * 0.5}]
    set s2 [expr {$cx + $side * ($plate - 0.2)}]
    shapes::pin $s_pin m5 [expr {min($s1, $s2)}] 0 [expr {max($s1, $s2)}] [expr {$cy - $plate + 0.1}]
}

# RESISTORS
# The kit's rhigh with its own tie ring. A terminal pad's net rises on Metal3 from the pad
# (north end) or beside the ring (south end).
proc resistor {name length x y {side 1}} {
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length bar 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set pad [expr {$length / 2.0 + 0.24}]
    set yn [expr {$y + $pad}]
    set ys [expr {$y - $pad}]
    set reach [expr {$x + $side * 1.6}]
    shapes::rect m2 [expr {$x - 0.25}] [expr {$yn - 0.25}] [expr {$x + 0.25}] [expr {$yn + 0.25}]
    shapes::rect m2 [expr {min($x - 0.25, $reach)}] [expr {$ys - 0.25}] [expr {max($x + 0.25, $reach)}] [expr {$ys + 0.25}]
    return [list $x $yn [expr {$x + $side * 1.4}] $ys]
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
proc mim_row {x0 top {row ""}} {
    global mims mim_gap track_y
    if {$row eq ""} {
        set row $mims
    }
    set x $x0
    foreach {name side net} $row {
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
    set rows 0
    foreach {name column row net} $bank {
        set rows [expr {max($rows, $row + 1)}]
    }
    set ys [list $y0]
    for {set row 1} {$row < $rows} {incr row} {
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
