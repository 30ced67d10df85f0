source [file join [file dirname [file normalize [info script]]] core.tcl]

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

# rhigh, 0.5 um wide, upright at its centre x y: name, length, south end net, north end net
set resistors {
    RCHOKE  6.2   G     GB    2.9   17.7
    RSHIFT  9.0   IREF  GB    71.0  18.0
    RSTACK  4.0   SC    MT    74.5  18.0
    RFILT   20.0  ST    VC    78.0  14.0
    RCASC   5.0   VC    CASC  81.5  18.0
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
set rdamp {50.0 1.0 10}     ;# RDAMP: width, length, copies (the PCell's m, stacked north)

# PLACEMENT
set rf_origin {7.5 16.0}    ;# lower left of M1's active area
set bias_gap 5.0            ;# from the RF block's last active edge to the bias row
set bias_row_y 14.0         ;# bottom of the bias row's active areas
set pmos_gap 1.5            ;# from the bias row's tie ring to the PMOS NWell
set channel_y 28.2          ;# Metal4 tracks between the circuits and the bank

begin_core lna_core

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
proc cext {cx} {
    global cext_side at
    lassign $at(s_bridge) s1 s2
    set cy [expr {$s1 - $cext_side / 2.0 - 0.6}]
    cext_mim CEXT $cx $cy $at(s_bridge) $at(g_top) G S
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

bank_and_channel [expr {$at(rf_x_end) + 3.5}]

# PINS
lassign $at(d_pin) d1 d2
shapes::pin D m4 $d1 0 $d2 1.0

finish_core
