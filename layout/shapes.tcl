namespace eval shapes {
    variable strip_x      ;# island,net -> list of strip centres
    variable island       ;# island,key -> value
    array set strip_x {}
    array set island {}
}

# PRIMITIVES
# Coordinates are in um, rounded to the 5 nm grid.

proc shapes::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc shapes::rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]
    set y1 [snap $y1]
    set x2 [snap $x2]
    set y2 [snap $y2]
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via areas are drawn 0.05 um inside the metals, so each cut has at least 0.055 um of
# metal on every side, more than the 0.01 and 0.05 um that V1.c, V1.c1 and Vn.c1 ask for.
proc shapes::via {lower upper x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set from [lsearch $metals $lower]
    set to [lsearch $metals $upper]
    if {$from < 0 || $to <= $from} {
        error "no via from $lower to $upper"
    }
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts $level] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# TopVia1 from Metal5 to TopMetal1: the via area carries the 0.1 um of Metal5 around the
# 0.42 um cut, and TopMetal1 must reach 0.42 um beyond the cut (TV1.d).
proc shapes::topvia {x1 y1 x2 y2} {
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
}

# Substrate tie (P+ in the substrate) or well tie (N+ in an NWell) on the given active area.
proc shapes::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Tie ring whose active strip is width wide, drawn inside the outline x1 y1 x2 y2.
proc shapes::ring {kind x1 y1 x2 y2 {width 0.3}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc shapes::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# MOS ISLANDS

# One active area with vertical gates. strips holds a net for each source or drain strip from
# west to east and gates a net for each gate between them. bar is the side (s or n) of the
# gate contacts: neighbouring gates on one net share a poly and Metal1 bar, and a lone gate
# such as a dummy gets its own pad. The strip centres are kept for routing.
proc shapes::island {name type x y w l strips gates bar} {
    variable island
    variable strip_x
    if {[llength $strips] != [llength $gates] + 1} {
        error "$name: [llength $strips] strips for [llength $gates] gates"
    }
    if {$type eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    # A 0.16 um contact 0.11 um from each gate (Cnt.f) sets the pitch. Gate pads stand 0.07 um
    # off the active area (Gat.d) with their contacts 0.14 um off it (Cnt.e), and the Metal1 bar
    # keeps 0.185 um from the strips' ends.
    set pitch [expr {$l + 0.38}]
    set count [llength $gates]
    set width [expr {0.30 + $count * $pitch}]
    set top [expr {$y + $w}]
    set island($name,x1) $x
    set island($name,x2) [expr {$x + $width}]
    set island($name,y1) $y
    set island($name,y2) $top
    set island($name,l) $l
    set island($name,bar) $bar

    rect $diffusion $x $y [expr {$x + $width}] $top

    # gates, with the pad row on the bar side
    if {$bar eq "s"} {
        set pad1 [expr {$y - 0.37}]
        set pad2 [expr {$y - 0.07}]
        set cut1 [expr {$y - 0.30}]
        set cut2 [expr {$y - 0.14}]
        set metal1 [expr {$y - 0.405}]
        set metal2 [expr {$y - 0.115}]
        set poly1 $pad1
        set poly2 [expr {$top + 0.18}]
    } else {
        set pad1 [expr {$top + 0.07}]
        set pad2 [expr {$top + 0.37}]
        set cut1 [expr {$top + 0.14}]
        set cut2 [expr {$top + 0.30}]
        set metal1 [expr {$top + 0.115}]
        set metal2 [expr {$top + 0.405}]
        set poly1 [expr {$y - 0.18}]
        set poly2 $pad2
    }
    set island($name,bar1) $metal1
    set island($name,bar2) $metal2
    set half [expr {$l > 0.3 ? $l / 2.0 : 0.15}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + 0.34 + $i * $pitch}]
        lappend centres [expr {$gx + $l / 2.0}]
        rect poly $gx $poly1 [expr {$gx + $l}] $poly2
    }
    set island($name,gates) $centres
    set island($name,gatenets) $gates

    # runs of gates on one net share a bar
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $gates $i] eq [lindex $gates $start]} {
            continue
        }
        set first [lindex $centres $start]
        set last [lindex $centres [expr {$i - 1}]]
        rect poly [expr {$first - $half}] $pad1 [expr {$last + $half}] $pad2
        for {set j $start} {$j < $i} {incr j} {
            set gc [lindex $centres $j]
            rect pc [expr {$gc - 0.08}] $cut1 [expr {$gc + 0.08}] $cut2
        }
        rect m1 [expr {$first - 0.16}] $metal1 [expr {$last + 0.16}] $metal2
        lappend island($name,runs) [list [lindex $gates $start] $start [expr {$i - 1}]]
        set start $i
    }

    # source and drain strips
    for {set i 0} {$i <= $count} {incr i} {
        set sx [expr {$x + 0.15 + $i * $pitch}]
        set net [lindex $strips $i]
        lappend strip_x($name,$net) $sx
        rect $contact [expr {$sx - 0.08}] [expr {$y + 0.07}] [expr {$sx + 0.08}] [expr {$top - 0.07}]
        rect m1 [expr {$sx - 0.13}] [expr {$y + 0.07}] [expr {$sx + 0.13}] [expr {$top - 0.07}]
    }
    set island($name,strips) $strips
}

# Strip nets of n fingers between a first and a second net: first second first ...
proc shapes::alternate {first second n} {
    set nets {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# n fingers with a dummy at each end: the outer strips repeat the end strips, so each dummy
# has source and drain on one net.
proc shapes::with_dummies {nets gate n dummy} {
    set strips [concat [list [lindex $nets 0]] $nets [list [lindex $nets end]]]
    set gates [concat [list $dummy] [lrepeat $n $gate] [list $dummy]]
    return [list $strips $gates]
}

proc shapes::get {name key} {
    variable island
    return $island($name,$key)
}

proc shapes::strips_of {name net} {
    variable strip_x
    if {![info exists strip_x($name,$net)]} {
        return {}
    }
    return $strip_x($name,$net)
}

# Extent of the gate bar of one net, as x1 x2.
proc shapes::bar_of {name net} {
    variable island
    set centres $island($name,gates)
    foreach run $island($name,runs) {
        lassign $run runnet first last
        if {$runnet eq $net} {
            return [list [expr {[lindex $centres $first] - 0.16}] [expr {[lindex $centres $last] + 0.16}]]
        }
    }
    error "$name has no gate bar on $net"
}

# Metal1 of the strips of net stretched to y (beyond the active area, away from the bar).
proc shapes::extend {name net y} {
    variable island
    foreach sx [strips_of $name $net] {
        if {$y > $island($name,y2)} {
            rect m1 [expr {$sx - 0.13}] [expr {$island($name,y2) - 0.1}] [expr {$sx + 0.13}] $y
        } else {
            rect m1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] [expr {$island($name,y1) + 0.1}]
        }
    }
}

# Metal2 strap across the strips of net between y1 and y2, with Via1 on each strip.
proc shapes::strap {name net y1 y2 {x1 ""} {x2 ""}} {
    set list [strips_of $name $net]
    if {$list eq ""} {
        error "$name has no strip on $net"
    }
    foreach sx $list {
        rect via1 [expr {$sx - 0.1}] [expr {$y1 + 0.05}] [expr {$sx + 0.1}] [expr {$y2 - 0.05}]
    }
    if {$x1 eq ""} {
        set x1 [expr {[lindex $list 0] - 0.15}]
    }
    if {$x2 eq ""} {
        set x2 [expr {[lindex $list end] + 0.15}]
    }
    rect m2 $x1 $y1 $x2 $y2
}

# Via1 onto the gate bar of net at every gate, under a Metal2 strip as long as the bar.
proc shapes::bar_vias {name net} {
    variable island
    lassign [bar_of $name $net] x1 x2
    set y1 $island($name,bar1)
    set y2 $island($name,bar2)
    set middle [expr {($y1 + $y2) / 2.0}]
    set centres $island($name,gates)
    set nets $island($name,gatenets)
    for {set i 0} {$i < [llength $centres]} {incr i} {
        if {[lindex $nets $i] ne $net} {
            continue
        }
        set gc [lindex $centres $i]
        rect via1 [expr {$gc - 0.1}] [expr {$middle - 0.1}] [expr {$gc + 0.1}] [expr {$middle + 0.1}]
    }
    rect m2 [expr {$x1 - 0.12}] [expr {$middle - 0.17}] [expr {$x2 + 0.12}] [expr {$middle + 0.17}]
}

# Dummy at index (0 or the last gate) tied to the outer strip beside it, whose net is also the
# net of the strip on its other side: gate, source and drain on one net.
proc shapes::tie_dummy {name index} {
    variable island
    set gc [lindex $island($name,gates) $index]
    set pitch [expr {$island($name,l) + 0.38}]
    if {$index == 0} {
        set sx [expr {$gc - $island($name,l) / 2.0 - 0.19}]
    } else {
        set sx [expr {$gc + $island($name,l) / 2.0 + 0.19}]
    }
    set y1 $island($name,bar1)
    set y2 $island($name,bar2)
    if {$island($name,bar) eq "s"} {
        rect m1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] [expr {$island($name,y1) + 0.1}]
    } else {
        rect m1 [expr {$sx - 0.13}] [expr {$island($name,y2) - 0.1}] [expr {$sx + 0.13}] $y2
    }
    rect m1 [expr {min($sx - 0.13, $gc - 0.16)}] $y1 [expr {max($sx + 0.13, $gc + 0.16)}] $y2
}

proc shapes::tie_dummies {name} {
    variable island
    tie_dummy $name 0
    tie_dummy $name [expr {[llength $island($name,gates)] - 1}]
}
