# ============================================================================
# caparray1.tcl    First-integrator unit-capacitor array layout
# ============================================================================
# Lengths in um. Unit sites are the 11 um cap_mim_m3_1 generator cell placed
# by its lower-left corner: metal3 plate 12.86 x 11.4, capm inset 0.2, top
# metal4 inset 0.395, bottom-plate metal4 strip at 12.36 to 12.84.

drc off
load caparray1
edit

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}

proc unit {name x y size} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Active sites, bottom row first. A and B are Ci1 of sides a and b, S and T
# are Cs1. The pattern is point-symmetric about the array centre, so every
# group has the same centroid, and the right half is the left half mirrored
# with the sides exchanged.
set pattern {
    ABTBABASAB
    BABASTBABA
    ABABTSABAB
    BASABABTBA
}
array set top_net {A ci_top_a B ci_top_b S cs_top_a T cs_top_b}
array set bot_net {A ci_bot_a B ci_bot_b S cs_bot_a T cs_bot_b}
array set line    {A 0 S 1 T 2 B 3}

set rows    [expr {[llength $pattern] + 2}]
set columns [expr {[string length [lindex $pattern 0]] + 2}]
set pitch_x 14.2

# Channels alternate: even ones carry metal3 bottom-plate lines, odd ones
# metal4 top-plate lines. The metal3 lines keep 1.34 um from every capm
# (capm.11), the metal4 lines clear the top-plate tabs.
set gap(bottom) 6.4
set gap(top)    9.8
set row_y(0) 0.0
for {set i 1} {$i < $rows} {incr i} {
    set kind [expr {($i - 1) % 2 ? "top" : "bottom"}]
    set row_y($i) [expr {$row_y([expr {$i - 1}]) + 11.0 + $gap($kind)}]
}
set x_max [expr {($columns - 1) * $pitch_x + 12.86}]
set y_max [expr {$row_y([expr {$rows - 1}]) + 11.4}]

for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$j * $pitch_x}]
        set y $row_y($i)
        if {$i == 0 || $j == 0 || $i == $rows - 1 || $j == $columns - 1} {
            set group D
        } else {
            set group [string index [lindex $pattern [expr {$i - 1}]] [expr {$j - 1}]]
        }
        set site($i,$j) $group
        unit [string tolower $group]_${i}_$j $x $y 11
    }
}

# ----------------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------------
# Each dummy's top plate is strapped to its own bottom-plate strip, and the
# plate is tied outward to the substrate ring.
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        if {$site($i,$j) ne "D"} continue
        set x [expr {$j * $pitch_x}]
        set y $row_y($i)
        rect metal4 [expr {$x + 10.9}] [expr {$y + 2.0}] [expr {$x + 12.5}] [expr {$y + 9.4}]
        if {$j == 0} {
            set stub [list [expr {$x - 1.6}] [expr {$y + 4.2}] [expr {$x + 0.05}] [expr {$y + 7.2}]]
            set cut  [list [expr {$x - 1.35}] [expr {$y + 4.45}] [expr {$x - 0.85}] [expr {$y + 4.95}]]
        } elseif {$j == $columns - 1} {
            set stub [list [expr {$x + 12.81}] [expr {$y + 4.2}] [expr {$x + 14.46}] [expr {$y + 7.2}]]
            set cut  [list [expr {$x + 13.71}] [expr {$y + 4.45}] [expr {$x + 14.21}] [expr {$y + 4.95}]]
        } elseif {$i == 0} {
            set stub [list [expr {$x + 4.0}] [expr {$y - 1.6}] [expr {$x + 7.0}] [expr {$y + 0.05}]]
            set cut  [list [expr {$x + 4.25}] [expr {$y - 1.35}] [expr {$x + 4.75}] [expr {$y - 0.85}]]
        } else {
            set stub [list [expr {$x + 4.0}] [expr {$y + 11.35}] [expr {$x + 7.0}] [expr {$y + 13.0}]]
            set cut  [list [expr {$x + 4.25}] [expr {$y + 12.25}] [expr {$x + 4.75}] [expr {$y + 12.75}]]
        }
        rect metal3 {*}$stub
        lassign $cut x1 y1 x2 y2
        rect metal2 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect via2   {*}$cut
        rect via1   {*}$cut
    }
}

# ----------------------------------------------------------------------------
# Substrate ring (vssa)
# ----------------------------------------------------------------------------
proc ring {layer inner outer} {
    global x_max y_max
    set x1 [expr {-$outer}]
    set y1 [expr {-$outer}]
    set x2 [expr {$x_max + $outer}]
    set y2 [expr {$y_max + $outer}]
    set width [expr {$outer - $inner}]
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
ring psd    0.55 1.65
ring psc    0.75 1.00
ring li     0.65 1.55
ring mcon   1.20 1.45
ring metal1 0.55 1.65
pin vssa metal1 -1.65 -1.65 -0.55 -0.55

# ----------------------------------------------------------------------------
# Channel lines
# ----------------------------------------------------------------------------
# Side a leaves on the left and side b on the right. Every line runs the
# whole array and stops at the same distance past the far ring, so the a
# and b lines have equal length.
set trunk(ci_top_a) -8.2
set trunk(cs_top_a) -5.0
set trunk(cs_bot_a) -10.0
set trunk(ci_bot_a) -11.2
foreach {net left} [array get trunk] {
    set right_net [string map {_a _b} $net]
    set trunk($right_net) [expr {$x_max - $left - ([string match *top* $net] ? 1.6 : 0.6)}]
}

proc line_span {net} {
    global trunk x_max
    set width [expr {[string match *top* $net] ? 1.6 : 0.6}]
    if {[string match *_a $net]} {
        return [list $trunk($net) [expr {$x_max + 2.6}]]
    }
    return [list -2.6 [expr {$trunk($net) + $width}]]
}

for {set c 0} {$c < $rows - 1} {incr c} {
    set base [expr {$row_y($c) + 11.2}]
    foreach group {A S T B} {
        set k $line($group)
        if {$c % 2} {
            set net $top_net($group)
            lassign [line_span $net] x1 x2
            set y1 [expr {$base + 1.9 + 1.6 * $k}]
            rect metal4 $x1 $y1 $x2 [expr {$y1 + 1.2}]
            set tx $trunk($net)
            rect via4 [expr {$tx + 0.21}] [expr {$y1 + 0.01}] [expr {$tx + 1.39}] [expr {$y1 + 1.19}]
            lappend trunk_y($net) $y1 [expr {$y1 + 1.2}]
        } else {
            set net $bot_net($group)
            lassign [line_span $net] x1 x2
            set y1 [expr {$base + 1.4 + 1.0 * $k}]
            rect metal3 $x1 $y1 $x2 [expr {$y1 + 0.6}]
            set tx $trunk($net)
            rect via2 [expr {$tx + 0.16}] [expr {$y1 + 0.16}] [expr {$tx + 0.44}] [expr {$y1 + 0.44}]
            lappend trunk_y($net) $y1 [expr {$y1 + 0.6}]
        }
    }
}

# ----------------------------------------------------------------------------
# Unit connections
# ----------------------------------------------------------------------------
# Every unit reaches its line the same way: a metal5 bridge from a via4 on
# a top-plate tab, and a metal2 bridge from a via2 on a bottom-plate tab,
# so a unit's wiring differs only by the line it lands on. The via4 stays
# off the capm, because Magic flags a via4 stacked on the MiM contact.
for {set i 1} {$i < $rows - 1} {incr i} {
    for {set j 1} {$j < $columns - 1} {incr j} {
        set group $site($i,$j)
        set k $line($group)
        set x [expr {$j * $pitch_x}]
        set y $row_y($i)
        set lower_x [expr {$x + 1.2}]
        set upper_x [expr {$x + 6.2}]

        # Top plate, channel above (i odd) or below (i even)
        if {$i % 2} {
            set base [expr {$y + 11.2}]
            set line_y [expr {$base + 1.9 + 1.6 * $k}]
            set q $lower_x
            rect metal4 $q [expr {$base - 0.4}] [expr {$q + 1.18}] [expr {$base + 1.4}]
            rect via4 $q [expr {$base + 0.22}] [expr {$q + 1.18}] [expr {$base + 1.4}]
            rect via4 $q [expr {$line_y + 0.01}] [expr {$q + 1.18}] [expr {$line_y + 1.19}]
            rect metal5 [expr {$q - 0.21}] [expr {$base + 0.07}] [expr {$q + 1.39}] [expr {$line_y + 1.34}]
        } else {
            set base [expr {$y + 0.2 - $gap(top)}]
            set line_y [expr {$base + 1.9 + 1.6 * $k}]
            set q $upper_x
            rect metal4 $q [expr {$y - 1.2}] [expr {$q + 1.18}] [expr {$y + 0.6}]
            rect via4 $q [expr {$y - 1.2}] [expr {$q + 1.18}] [expr {$y - 0.02}]
            rect via4 $q [expr {$line_y + 0.01}] [expr {$q + 1.18}] [expr {$line_y + 1.19}]
            rect metal5 [expr {$q - 0.21}] [expr {$line_y - 0.14}] [expr {$q + 1.39}] [expr {$y + 0.13}]
        }

        # Bottom plate, the other channel
        if {$i % 2} {
            set base [expr {$y + 0.2 - $gap(bottom)}]
            set b $upper_x
            set via_y [expr {$base + 1.56 + 1.0 * $k}]
            rect metal3 $b [expr {$base + 5.4}] [expr {$b + 0.6}] [expr {$y + 0.25}]
            rect via2 [expr {$b + 0.16}] [expr {$base + 5.55}] [expr {$b + 0.44}] [expr {$base + 5.83}]
            rect via2 [expr {$b + 0.16}] $via_y [expr {$b + 0.44}] [expr {$via_y + 0.28}]
            rect metal2 $b [expr {$via_y - 0.045}] [expr {$b + 0.6}] [expr {$base + 5.875}]
        } else {
            set base [expr {$y + 11.2}]
            set b $lower_x
            set via_y [expr {$base + 1.56 + 1.0 * $k}]
            rect metal3 $b [expr {$base - 0.05}] [expr {$b + 0.6}] [expr {$base + 0.8}]
            rect via2 [expr {$b + 0.16}] [expr {$base + 0.4}] [expr {$b + 0.44}] [expr {$base + 0.68}]
            rect via2 [expr {$b + 0.16}] $via_y [expr {$b + 0.44}] [expr {$via_y + 0.28}]
            rect metal2 $b [expr {$base + 0.355}] [expr {$b + 0.6}] [expr {$via_y + 0.325}]
        }
    }
}

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------
# Top-plate trunks are metal5, bottom-plate trunks metal2, both run down
# past the substrate ring to the port labels.
foreach net [array names trunk_y] {
    set ys [lsort -real $trunk_y($net)]
    set y2 [lindex $ys end]
    set tx $trunk($net)
    if {[string match *top* $net]} {
        rect metal5 $tx -6.0 [expr {$tx + 1.6}] [expr {$y2 + 0.3}]
        pin $net metal5 $tx -6.0 [expr {$tx + 1.6}] -4.4
    } else {
        rect metal2 $tx -6.0 [expr {$tx + 0.6}] $y2
        pin $net metal2 $tx -6.0 [expr {$tx + 0.6}] -5.0
    }
}

# ----------------------------------------------------------------------------
# Cg
# ----------------------------------------------------------------------------
# One 3.42 um unit a side, below the array and clear of the trunks. The
# generator cell's metal3 plate is 5.28 x 3.82 from its lower-left corner.
foreach side {a b} {
    if {$side eq "a"} {
        set x 2.0
    } else {
        set x [expr {$x_max - 2.0 - 5.28}]
    }
    set y -10.0
    unit cg_$side $x $y 3.42
    rect metal4 [expr {$x + 1.0}] [expr {$y + 2.0}] [expr {$x + 2.4}] [expr {$y + 6.0}]
    pin cg_top_$side metal4 [expr {$x + 1.0}] [expr {$y + 5.0}] [expr {$x + 2.4}] [expr {$y + 6.0}]
    rect metal3 [expr {$x + 1.0}] [expr {$y - 2.0}] [expr {$x + 4.0}] [expr {$y + 0.05}]
    pin cg_bot_$side metal3 [expr {$x + 1.0}] [expr {$y - 2.0}] [expr {$x + 4.0}] [expr {$y - 1.0}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write caparray1.gds
quit -noprompt
