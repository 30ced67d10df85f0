source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# SIZES, as in the schematic (LVS holds them to it); plates 1.6 um clear of RCD2's stacks
#   name  kind   w     l     centre x y
set devices {
    CD1   mim    13.7  13.7  10.0  10.0
    RCD2  rsil   2.0   2.0   20.5  10.0
    CD2   mim    13.3  13.3  30.25 10.0
}
set outline {0.0 0.0 39.5 20.0}    ;# substrate tie ring, 0.5 um wide, on VSS
set plate_rim 0.6                  ;# the PCell's Metal5 beyond the MIM

# CELL
drc off
cellname rename (UNNAMED) output_match
load output_match
snap internal

array set at {}
foreach {name kind w l x y} $devices {
    if {$kind eq "mim"} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        # bottom plate (Metal5) and top plate (TopMetal1) edges, each side from the centre
        set at($name,plate) [expr {$w / 2.0 + $plate_rim}]
        set at($name,top) [expr {$w / 2.0 - 0.2}]
    } else {
        # bar 0: CntB.h1; guard 0: the cell's ring ties the substrate
        set cell [magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 guard 0]
        # head pads on Metal2 at each end, 0.29 um tall, from l / 2 + 0.055
        set at($name,pad) [expr {$l / 2.0 + 0.055}]
        set at($name,half) [expr {$w / 2.0 - 0.07}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set at($name,x) $x
    set at($name,y) $y
}

# SUBSTRATE TIES
# One ring around the cell keeps every point within 10 um of a tie (LU.b asks 20 um).
lassign $outline ox1 oy1 ox2 oy2
shapes::ring p $ox1 $oy1 $ox2 $oy2 0.5

# D: CD1's top plate west to the cell's edge on TopMetal1
set cy $at(CD1,y)
set inner [expr {$at(CD1,x) - $at(CD1,top) + 0.4}]
shapes::rect m6 $ox1 [expr {$cy - 1.5}] $inner [expr {$cy + 1.5}]
shapes::pin D m6 $ox1 [expr {$cy - 1.5}] [expr {$ox1 + 2.0}] [expr {$cy + 1.5}]

# RFOUT: CD1's bottom plate east over RCD2's north head, down to its pad
set rx $at(RCD2,x)
set ry $at(RCD2,y)
set pad $at(RCD2,pad)
set half $at(RCD2,half)
set plate1_east [expr {$at(CD1,x) + $at(CD1,plate)}]
shapes::via m2 m5 [expr {$rx - $half}] [expr {$ry + $pad}] [expr {$rx + $half}] [expr {$ry + $pad + 0.8}]
shapes::rect m5 [expr {$plate1_east - 0.1}] [expr {$ry + $pad}] [expr {$rx + $half}] [expr {$ry + $pad + 0.8}]
set px [expr {$at(CD1,x) + 4.0}]
shapes::rect m5 $px $oy1 [expr {$px + 2.0}] [expr {$at(CD1,y) - $at(CD1,plate) + 0.1}]
shapes::pin RFOUT m5 $px $oy1 [expr {$px + 2.0}] [expr {$oy1 + 2.0}]

# SHUNT: RCD2's south head up to TopMetal1 and east onto CD2's top plate
set sy1 [expr {$ry - $pad - 2.5}]
set sy2 [expr {$ry - $pad}]
shapes::via m2 m5 [expr {$rx - $half}] $sy1 [expr {$rx + $half}] $sy2
shapes::topvia [expr {$rx - 0.31}] [expr {$sy1 + 0.1}] [expr {$rx + 0.31}] [expr {$sy1 + 0.72}]
set inner [expr {$at(CD2,x) - $at(CD2,top) + 0.4}]
shapes::rect m6 [expr {$rx - 0.63}] [expr {$sy1 - 0.22}] $inner [expr {$sy1 + 1.78}]  ;# TM1.a: 1.64 um

# VSS: CD2's bottom plate east onto the ring, down to its Metal1
set plate2_east [expr {$at(CD2,x) + $at(CD2,plate)}]
set cy $at(CD2,y)
shapes::rect m5 [expr {$plate2_east - 0.1}] [expr {$cy - 1.5}] $ox2 [expr {$cy + 1.5}]
shapes::via m1 m5 [expr {$ox2 - 0.5}] [expr {$cy - 1.5}] $ox2 [expr {$cy + 1.5}]
shapes::pin VSS m5 [expr {$ox2 - 2.0}] [expr {$cy - 1.5}] $ox2 [expr {$cy + 1.5}]

select top cell
file mkdir build/layout
gds write build/layout/output_match.magic.gds
quit -noprompt
