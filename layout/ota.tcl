# ============================================================================
# ota.tcl    Layout of the bulk-driven folded-cascode OTA
# ============================================================================
load ota
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates in um, painted on the 5 nm internal grid
proc internal {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Tap strip: diffusion, li and metal1 over its whole area, contacts inset
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    foreach layer [list $diff li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set box [list [expr {$x1 + 0.5}] [expr {$yc - 0.085}] \
            [expr {$x2 - 0.5}] [expr {$yc + 0.085}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set box [list [expr {$xc - 0.085}] [expr {$y1 + 0.5}] \
            [expr {$xc + 0.085}] [expr {$y2 - 0.5}]]
    }
    rect $contact {*}$box
    rect mcon {*}$box
}

# Tap ring, outer edges given, 0.29 wide
proc ring {kind x1 y1 x2 y2} {
    set width 0.29
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Place a generator device by the lower left corner of its diffusion. The
# offsets of the generator's bounding box and of its gate contact metal1
# were read from its output.
proc mos {type name x y w l nf} {
    if {[string match *pfet* $type]} {
        set offset {0.18 0.31}
        set contact 0.205
    } else {
        set offset {0.0 0.13}
        set contact 0.16
    }
    set x0 [internal [expr {$x - [lindex $offset 0]}]]
    set y0 [internal [expr {$y - [lindex $offset 1]}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    return [dict create strips $strips width $width top [expr {$y + $w}] \
        gate [expr {$y + $w + $contact}] \
        left [expr {$x + 0.31}] right [expr {$x + $width - 0.31}]]
}

# ----------------------------------------------------------------------------
# Nets on metal3
# ----------------------------------------------------------------------------
# One vertical line per net and block, at a fixed x. Each connection adds
# its y, and the lines are drawn at the end over the span they collect.
array set line {}
array set span {}

proc reach {block net y} {
    global span
    lappend span($block,$net) $y
}

proc draw_lines {} {
    global line span
    foreach key [array names span] {
        set ys [lsort -real $span($key)]
        set x $line($key)
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {max([lindex $ys end] + 0.2, $y1 + 0.8)}]
        rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# ----------------------------------------------------------------------------
# Rows of the main block
# ----------------------------------------------------------------------------
# A row is a list of units {type w l nf nets gate}, with one net per
# diffusion strip from left to right. The strips drop on metal1 into a
# channel of metal2 tracks below the row, one track per net, listed from the
# bottom. Nets in tie are also dropped onto the ring's left side. Neighbours
# on one gate net and of one width share a gate bar, which runs to that
# net's metal3 line. Every row ends in a tap strip across the region,
# because a diffusion more than 15 um from a tap breaks the latch-up rule.
set gap          0.6
set track_pitch  0.6

proc row {y0 x0 units tracks {tie {}}} {
    global line gap track_pitch region
    set count [llength $tracks]
    set bottom [expr {$y0 + 0.3 + $count * $track_pitch}]

    # devices and gate groups
    set x $x0
    set strips {}
    set groups {}
    set top $bottom
    set index 0
    foreach unit $units {
        lassign $unit type w l nf nets gate
        set name "[lindex $nets 0]_[incr index]_[internal $y0]"
        set device [mos $type $name $x $bottom $w $l $nf]
        foreach sx [dict get $device strips] net $nets {
            lappend strips $sx $net
        }
        set left [dict get $device left]
        set right [dict get $device right]
        set ybar [dict get $device gate]
        if {[llength $groups] > 0 && [lindex $groups end 0] eq $gate
                && [lindex $groups end 3] == $ybar} {
            lset groups end 2 $right
        } else {
            lappend groups [list $gate $left $right $ybar]
        }
        set top [expr {max($top, [dict get $device top])}]
        set x [expr {$x + [dict get $device width] + $gap}]
    }

    # strips down to their tracks
    array set reached {}
    foreach {sx net} $strips {
        set ytrack [expr {$y0 + 0.3 + [lsearch $tracks $net] * $track_pitch}]
        rect m1 [expr {$sx - 0.115}] $ytrack [expr {$sx + 0.115}] $bottom
        via1 $sx $ytrack
        lappend reached($net) $sx
    }

    # tracks, to the net's metal3 line and the ring
    set i 0
    foreach net $tracks {
        set ytrack [expr {$y0 + 0.3 + $i * $track_pitch}]
        set xline $line(main,$net)
        set xs [concat $reached($net) $xline]
        if {[lsearch $tie $net] >= 0} {
            set xring [expr {[dict get $region x1] + 0.145}]
            lappend xs $xring
            via1 $xring $ytrack
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$ytrack - 0.16}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$ytrack + 0.16}]
        via2 $xline $ytrack
        reach main $net $ytrack
        incr i
    }

    # gate bars
    foreach group $groups {
        lassign $group gate left right ybar
        set xline $line(main,$gate)
        set xs [lsort -real [list $left $right [expr {$xline - 0.2}] \
            [expr {$xline + 0.2}]]]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        foreach other $groups {
            if {$other ne $group && $x1 < [lindex $other 2] + 0.5
                    && $x2 > [lindex $other 1] - 0.5} {
                error "the $gate gate bar runs into the [lindex $other 0] one"
            }
        }
        rect m1 $x1 $ybar $x2 [expr {$ybar + 0.34}]
        set ygate [expr {$ybar + 0.17}]
        via1 $xline $ygate
        via2 $xline $ygate
        reach main $gate $ygate
    }

    # tap strip
    tap [dict get $region tap] [dict get $region x1] [expr {$top + 0.9}] \
        [dict get $region x2] [expr {$top + 1.19}]
    return [expr {$top + 1.49}]
}

# Units of a stack level in a pattern of A and B
proc units {pattern a b} {
    set list {}
    foreach side [split $pattern ""] {
        lappend list [expr {$side eq "A" ? $a : $b}]
    }
    return $list
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Input column of six wells on the left, its metal3 bus, then the main block
# with the NMOS region below the PMOS region.
# Each well holds its device 1 um inside its ring, and the widest row is six
# sink units.
set well_width   [expr {2 * 20 + 3 * 0.29 + 2 * 1.47}]
set well_height  [expr {1.47 + 7.5 + 1.2 + 0.47}]
set well_pitch   [expr {$well_height + 1.46}]
set bus_left     [expr {$well_width + 1.0}]
set main_left    [expr {$bus_left + 7.5}]
set row_left     [expr {$main_left + 1.29}]
set row_width    [expr {6 * (3 * 4 + 4 * 0.29) + 5 * $gap}]
set main_right   [expr {$row_left + $row_width + 1.29}]

set k 0
foreach net {vssa tail foldn foldp inp inn vdda} {
    set line(bus,$net) [expr {$bus_left + $k * 1.0}]
    incr k
}

# The cmc line must fall under the CMFB sinks and the nc line right of them,
# because both gate bars share one row.
set k 0
foreach net {vssa nb skp1 skn1 skp2 skn2 foldp foldn cmc outp outn pc srcp
             srcn tail nc tailc sp3 sn3 sp2 sn2 sp1 sn1 pb vddt vdda} {
    set line(main,$net) [expr {$row_left + 1.0 + $k * 1.2}]
    incr k
}

set nfet    sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8_lvt

# ----------------------------------------------------------------------------
# Input column
# ----------------------------------------------------------------------------
# Wells from the bottom: dummy, A, B, B, A, dummy (A holds an inp half).
# Each half sits in its own well with its own ring.
set side(A) {inp foldn}
set side(B) {inn foldp}

# Metal2 from a point to a bus line
proc to_bus {x y net} {
    global line
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] \
        [expr {$line(bus,$net) + 0.25}] [expr {$y + 0.16}]
    via2 $line(bus,$net) $y
    reach bus $net $y
}

set k 0
foreach kind {D A B B A D} {
    set y0 [expr {$k * $well_pitch}]
    set ydiff [expr {$y0 + 1.47}]
    rect nwell 0 $y0 $well_width [expr {$y0 + $well_height}]
    ring n 0.18 [expr {$y0 + 0.18}] [expr {$well_width - 0.18}] \
        [expr {$y0 + $well_height - 0.18}]
    set device [mos $pfet "input_${kind}_$k" 1.47 $ydiff 7.5 20 2]
    lassign [dict get $device strips] drain1 source drain2
    set ybar [dict get $device gate]
    set left [dict get $device left]
    set right [dict get $device right]
    set xring [expr {$well_width - 0.18 - 0.145}]
    rect m1 $left $ybar $right [expr {$ybar + 0.34}]

    if {$kind eq "D"} {
        # shorted dummy, every terminal and the well on vssa, because a
        # supply-tied dummy couples ripple into the neighbouring inp well only
        rect m1 0.3 $ybar $left [expr {$ybar + 0.34}]
        set y [expr {$ydiff + 3.75}]
        foreach x [list $drain1 $source $drain2 $xring] {
            via1 $x $y
        }
        to_bus $drain1 $y vssa
    } else {
        lassign $side($kind) well fold

        # drains
        set y [expr {$ydiff + 1.5}]
        via1 $drain1 $y
        via1 $drain2 $y
        to_bus $drain1 $y $fold

        # source
        set y [expr {$ydiff + 3.75}]
        via1 $source $y
        to_bus $source $y tail

        # well
        set y [expr {$ydiff + 6.0}]
        via1 $xring $y
        to_bus $xring $y $well

        # gates
        set y [expr {$ybar + 0.17}]
        via1 [expr {$right - 0.5}] $y
        to_bus [expr {$right - 0.5}] $y vssa
    }
    incr k
}

# ----------------------------------------------------------------------------
# NMOS region
# ----------------------------------------------------------------------------
set region [dict create x1 $main_left x2 $main_right tap p]
tap p $main_left 0 $main_right 0.29
set y 0.59

# Folding sinks, two rows a level in a checkerboard
# Strips of an A unit and of a B unit, then the channel's tracks
set sink(1) {{foldp skp2 foldp skp2}  {foldn skn2 foldn skn2}  {foldp skp2 foldn skn2}}
set sink(2) {{skp2  skp1 skp2  skp1}  {skn2  skn1 skn2  skn1}  {skp2  skp1 skn2  skn1}}
set sink(3) {{skp1  vssa skp1  vssa}  {skn1  vssa skn1  vssa}  {skp1  skn1 vssa}}
foreach level {3 2 1} {
    lassign $sink($level) a b tracks
    foreach pattern {ABABAB BABABA} {
        set y [row $y $row_left [units $pattern [list $nfet 2.5 4 3 $a nb] \
            [list $nfet 2.5 4 3 $b nb]] $tracks vssa]
    }
}

# CMFB sinks A B B A on shared vssa strips, then the NMOS cascodes
set y [row $y $row_left [list \
    [list $nfet 2.5 4 4 {foldp vssa foldn vssa foldp} cmc] \
    [list $nfetlvt 4 1 1 {foldp outp} nc] \
    [list $nfetlvt 4 1 1 {outn foldn} nc]] \
    {foldp foldn vssa outp outn} vssa]
set ntop [expr {$y - 0.3}]
ring p $main_left 0 $main_right $ntop

# ----------------------------------------------------------------------------
# PMOS region
# ----------------------------------------------------------------------------
set pbottom [expr {$ntop + 1.5}]
set region [dict create x1 [expr {$main_left + 0.18}] \
    x2 [expr {$main_right - 0.18}] tap n]
tap n [dict get $region x1] [expr {$pbottom + 0.18}] [dict get $region x2] \
    [expr {$pbottom + 0.47}]
set y [expr {$pbottom + 0.77}]

# PMOS cascodes side by side, then the tail cascode
set y [row $y $row_left [list \
    [list $pfet 2 1 2 {srcp outp srcp} pc] \
    [list $pfet 2 1 2 {srcn outn srcn} pc] \
    [list $pfet 2 1 14 [concat [lrepeat 7 tailc tail] tailc] pc]] \
    {srcp outp srcn outn tailc tail}]

# Output sources, A B B A A B B A in every level
set output(1) {{srcp sp3  srcp}  {srcn sn3  srcn}  {srcp sp3 srcn sn3}}
set output(2) {{sp3  sp2  sp3}   {sn3  sn2  sn3}   {sp3  sp2 sn3  sn2}}
set output(3) {{sp2  sp1  sp2}   {sn2  sn1  sn2}   {sp2  sp1 sn2  sn1}}
set output(4) {{sp1  vdda sp1}   {sn1  vdda sn1}   {sp1  sn1 vdda}}
foreach level {1 2 3 4} {
    lassign $output($level) a b tracks
    set y [row $y $row_left [units ABBAABBA [list $pfet 2 4 2 $a pb] \
        [list $pfet 2 4 2 $b pb]] $tracks vdda]
}

# Tail source
set y [row $y $row_left [list \
    [list $pfet 2 4 14 [concat [lrepeat 7 tailc vddt] tailc] pb]] \
    {tailc vddt}]
set ptop [expr {$y - 0.3}]
ring n [dict get $region x1] [expr {$pbottom + 0.18}] \
    [dict get $region x2] $ptop
rect nwell $main_left $pbottom $main_right [expr {$ptop + 0.18}]

# ----------------------------------------------------------------------------
# Links between the input column and the main block
# ----------------------------------------------------------------------------
set k 0
foreach net {vssa tail foldn foldp vdda} {
    set y [expr {20.0 + $k * 1.0}]
    rect m4 [expr {$line(bus,$net) - 0.2}] [expr {$y - 0.2}] \
        [expr {$line(main,$net) + 0.2}] [expr {$y + 0.2}]
    via3 $line(bus,$net) $y
    via3 $line(main,$net) $y
    reach bus $net $y
    reach main $net $y
    incr k
}
draw_lines

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Each port is labelled at the top end of its metal3 line.
proc port_label {block net} {
    global line span
    set x $line($block,$net)
    set y [lindex [lsort -real $span($block,$net)] end]
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] \
        [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
    label $net c metal3
    port make
}
foreach net {inp inn} {
    port_label bus $net
}
foreach net {outp outn cmc pb pc nb nc vddt vdda vssa} {
    port_label main $net
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write ota.gds
quit -noprompt
