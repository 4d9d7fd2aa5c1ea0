# ============================================================================
# ota.tcl    Layout of the bulk-driven folded-cascode OTA
# ============================================================================
# Units are um. Devices come from the kit's generators with their gate
# contacts on top. Each row drops its diffusion strips on metal1 into a
# channel of metal2 tracks below it, metal3 runs vertically one line per net,
# and metal4 links the input column to the main block.

load ota
edit
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc iu {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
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
        set cont nsc
    } else {
        set diff psd
        set cont psc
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
    rect $cont {*}$box
    rect mcon {*}$box
}

# Tap ring, outer edges given, 0.29 wide
proc ring {kind x1 y1 x2 y2} {
    set t 0.29
    tap $kind $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $kind $x1 [expr {$y2 - $t}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $t}] $y2
    tap $kind [expr {$x2 - $t}] $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Offsets of the generator's bounding box from the diffusion, and of the
# gate contact's metal1 above the diffusion, read from its output.
proc mos {type name x y w l nf} {
    if {[string match *pfet* $type]} {
        set ox 0.18
        set oy 0.31
        set gate 0.205
    } else {
        set ox 0.0
        set oy 0.13
        set gate 0.16
    }
    box values [iu [expr {$x - $ox}]] [iu [expr {$y - $oy}]] \
        [iu [expr {$x - $ox}]] [iu [expr {$y - $oy}]]
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    return [dict create strips $strips width $width \
        dtop [expr {$y + $w}] gate [expr {$y + $w + $gate}] \
        gx1 [expr {$x + 0.31}] gx2 [expr {$x + $width - 0.31}]]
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
# A row is a list of units {type w l nf nets}, with one net per diffusion
# strip from left to right, all on one gate net. Tracks are the channel's
# nets from the bottom. Nets in tie are also dropped onto the ring's left
# side. Every row ends in a tap strip across the region, because a diffusion
# more than 15 um from a tap breaks the latch-up rule.
set gap     0.6
set pitchy  0.6

proc row {y0 x0 units gate tracks {tie {}}} {
    global line gap pitchy region
    set n [llength $tracks]
    set dbot [expr {$y0 + 0.3 + $n * $pitchy}]

    # devices
    set x $x0
    set strips {}
    set index 0
    foreach unit $units {
        lassign $unit type w l nf nets
        set dev [mos $type "[lindex $nets 0]_[incr index]_[iu $y0]" $x $dbot $w $l $nf]
        foreach sx [dict get $dev strips] net $nets {
            lappend strips $sx $net
        }
        if {$index == 1} {
            set gx1 [dict get $dev gx1]
        }
        set gx2 [dict get $dev gx2]
        set dtop [dict get $dev dtop]
        set gy [dict get $dev gate]
        set x [expr {$x + [dict get $dev width] + $gap}]
    }

    # strips down to their tracks
    array set reachx {}
    foreach {sx net} $strips {
        set yt [expr {$y0 + 0.3 + [lsearch $tracks $net] * $pitchy}]
        rect m1 [expr {$sx - 0.115}] $yt [expr {$sx + 0.115}] $dbot
        via1 $sx $yt
        lappend reachx($net) $sx
    }

    # tracks, to the net's metal3 line and the ring
    set i 0
    foreach net $tracks {
        set yt [expr {$y0 + 0.3 + $i * $pitchy}]
        set xl $line(main,$net)
        set xs [concat $reachx($net) $xl]
        if {[lsearch $tie $net] >= 0} {
            set xr [expr {[dict get $region x1] + 0.145}]
            lappend xs $xr
            via1 $xr $yt
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$yt - 0.16}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$yt + 0.16}]
        via2 $xl $yt
        reach main $net $yt
        incr i
    }

    # gate bar
    set xl $line(main,$gate)
    set xs [lsort -real [list $gx1 $gx2 [expr {$xl - 0.2}] [expr {$xl + 0.2}]]]
    rect m1 [lindex $xs 0] $gy [lindex $xs end] [expr {$gy + 0.34}]
    set yg [expr {$gy + 0.17}]
    via1 $xl $yg
    via2 $xl $yg
    reach main $gate $yg

    # tap strip
    tap [dict get $region tap] [dict get $region x1] [expr {$dtop + 0.9}] \
        [dict get $region x2] [expr {$dtop + 1.19}]
    return [expr {$dtop + 1.49}]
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
set wellw   43.81
set wellh   10.64
set wellp   12.1
set xbus    [expr {$wellw + 1.0}]
set xmain   [expr {$xbus + 7.5}]
set xrow    [expr {$xmain + 1.29}]
set rowmax  81.96
set xmainr  [expr {$xrow + $rowmax + 1.29}]

set k 0
foreach net {vssa tail foldn foldp inp inn vdda} {
    set line(bus,$net) [expr {$xbus + $k * 1.0}]
    incr k
}
set k 0
foreach net {vssa nb skp1 skn1 skp2 skn2 foldp foldn cmc nc outp outn pc
             srcp srcn tail tailc sp3 sn3 sp2 sn2 sp1 sn1 pb vddt vdda} {
    set line(main,$net) [expr {$xrow + 1.0 + $k * 1.2}]
    incr k
}

# ----------------------------------------------------------------------------
# Input column
# ----------------------------------------------------------------------------
# Wells from the bottom: dummy, A, B, B, A, dummy (A holds the inp device).
# Each device is one half of its side, two 7.5 um fingers round a shared
# source, in its own well with its own ring.
set nets(A) {inp foldn}
set nets(B) {inn foldp}
set k 0
foreach kind {D A B B A D} {
    set y0 [expr {$k * $wellp}]
    set xd 1.47
    set yd [expr {$y0 + 1.47}]
    rect nwell 0 $y0 $wellw [expr {$y0 + $wellh}]
    ring n 0.18 [expr {$y0 + 0.18}] [expr {$wellw - 0.18}] [expr {$y0 + $wellh - 0.18}]
    set dev [mos sky130_fd_pr__pfet_01v8_lvt "in${kind}_$k" $xd $yd 7.5 20 2]
    lassign [dict get $dev strips] s0 s1 s2
    set gy [dict get $dev gate]
    set xring [expr {$wellw - 0.18 - 0.145}]
    rect m1 [dict get $dev gx1] $gy [dict get $dev gx2] [expr {$gy + 0.34}]

    if {$kind eq "D"} {
        # shorted dummy, every terminal and the well on vdda
        rect m1 0.3 $gy [dict get $dev gx1] [expr {$gy + 0.34}]
        set yt [expr {$yd + 3.75}]
        foreach sx [list $s0 $s1 $s2 $xring] {
            via1 $sx $yt
        }
        rect m2 [expr {$s0 - 0.25}] [expr {$yt - 0.16}] \
            [expr {$line(bus,vdda) + 0.25}] [expr {$yt + 0.16}]
        via2 $line(bus,vdda) $yt
        reach bus vdda $yt
    } else {
        lassign $nets($kind) well fold
        # drains
        set yt [expr {$yd + 1.5}]
        via1 $s0 $yt
        via1 $s2 $yt
        rect m2 [expr {$s0 - 0.25}] [expr {$yt - 0.16}] \
            [expr {$line(bus,$fold) + 0.25}] [expr {$yt + 0.16}]
        via2 $line(bus,$fold) $yt
        reach bus $fold $yt
        # source
        set yt [expr {$yd + 3.75}]
        via1 $s1 $yt
        rect m2 [expr {$s1 - 0.25}] [expr {$yt - 0.16}] \
            [expr {$line(bus,tail) + 0.25}] [expr {$yt + 0.16}]
        via2 $line(bus,tail) $yt
        reach bus tail $yt
        # well
        set yt [expr {$yd + 6.0}]
        via1 $xring $yt
        rect m2 [expr {$xring - 0.25}] [expr {$yt - 0.16}] \
            [expr {$line(bus,$well) + 0.25}] [expr {$yt + 0.16}]
        via2 $line(bus,$well) $yt
        reach bus $well $yt
        # gates
        set yt [expr {$gy + 0.17}]
        set xg [expr {[dict get $dev gx2] - 0.5}]
        via1 $xg $yt
        rect m2 [expr {$xg - 0.25}] [expr {$yt - 0.16}] \
            [expr {$line(bus,vssa) + 0.25}] [expr {$yt + 0.16}]
        via2 $line(bus,vssa) $yt
        reach bus vssa $yt
    }
    incr k
}

# ----------------------------------------------------------------------------
# NMOS region
# ----------------------------------------------------------------------------
set nfet    sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8_lvt

set ybot 0.0
set region [dict create x1 $xmain x2 $xmainr tap p]
tap p $xmain $ybot $xmainr [expr {$ybot + 0.29}]
set y [expr {$ybot + 0.59}]

# Folding sinks, two rows a level in a checkerboard
set sink(1) [list [list $nfet 2.5 4 3 {foldp skp2 foldp skp2}] \
                  [list $nfet 2.5 4 3 {foldn skn2 foldn skn2}] {foldp skp2 foldn skn2}]
set sink(2) [list [list $nfet 2.5 4 3 {skp2 skp1 skp2 skp1}] \
                  [list $nfet 2.5 4 3 {skn2 skn1 skn2 skn1}] {skp2 skp1 skn2 skn1}]
set sink(3) [list [list $nfet 2.5 4 3 {skp1 vssa skp1 vssa}] \
                  [list $nfet 2.5 4 3 {skn1 vssa skn1 vssa}] {skp1 skn1 vssa}]
foreach level {3 2 1} {
    lassign $sink($level) a b tracks
    foreach pattern {ABABAB BABABA} {
        set y [row $y $xrow [units $pattern $a $b] nb $tracks vssa]
    }
}

# CMFB sinks, A B B A on shared vssa strips
set y [row $y $xrow [list [list $nfet 2.5 4 4 {foldp vssa foldn vssa foldp}]] \
    cmc {foldp foldn vssa} vssa]

# NMOS cascodes
set y [row $y $xrow [list [list $nfetlvt 4 1 1 {foldp outp}] \
                          [list $nfetlvt 4 1 1 {outn foldn}]] \
    nc {foldp outp outn foldn}]
set ntop [expr {$y - 0.3}]
ring p $xmain $ybot $xmainr $ntop

# ----------------------------------------------------------------------------
# PMOS region
# ----------------------------------------------------------------------------
set pbot [expr {$ntop + 1.5}]
set region [dict create x1 [expr {$xmain + 0.18}] x2 [expr {$xmainr - 0.18}] tap n]
tap n [dict get $region x1] [expr {$pbot + 0.18}] [dict get $region x2] \
    [expr {$pbot + 0.47}]
set y [expr {$pbot + 0.77}]

# PMOS cascodes round the tail cascode
set y [row $y $xrow [list [list $pfet 2 1 2 {srcp outp srcp}] \
                          [list $pfet 2 1 14 [concat [lrepeat 7 tailc tail] tailc]] \
                          [list $pfet 2 1 2 {srcn outn srcn}]] \
    pc {srcp outp tailc tail srcn outn}]

# Output sources, A B B A A B B A in every level
set source(1) {{srcp sp3 srcp} {srcn sn3 srcn} {srcp sp3 srcn sn3}}
set source(2) {{sp3 sp2 sp3} {sn3 sn2 sn3} {sp3 sp2 sn3 sn2}}
set source(3) {{sp2 sp1 sp2} {sn2 sn1 sn2} {sp2 sp1 sn2 sn1}}
set source(4) {{sp1 vdda sp1} {sn1 vdda sn1} {sp1 sn1 vdda}}
foreach level {1 2 3 4} {
    lassign $source($level) a b tracks
    set y [row $y $xrow [units ABBAABBA [list $pfet 2 4 2 $a] [list $pfet 2 4 2 $b]] \
        pb $tracks vdda]
}

# Tail source
set y [row $y $xrow [list [list $pfet 2 4 14 [concat [lrepeat 7 tailc vddt] tailc]]] \
    pb {tailc vddt}]
set ptop [expr {$y - 0.3}]
ring n [dict get $region x1] [expr {$pbot + 0.18}] [dict get $region x2] $ptop
rect nwell $xmain $pbot $xmainr [expr {$ptop + 0.18}]

# ----------------------------------------------------------------------------
# Links between the input column and the main block
# ----------------------------------------------------------------------------
set k 0
foreach net {vssa tail foldn foldp vdda} {
    set yl [expr {20.0 + $k * 1.0}]
    rect m4 [expr {$line(bus,$net) - 0.2}] [expr {$yl - 0.2}] \
        [expr {$line(main,$net) + 0.2}] [expr {$yl + 0.2}]
    via3 $line(bus,$net) $yl
    via3 $line(main,$net) $yl
    reach bus $net $yl
    reach main $net $yl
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
    box values [iu [expr {$x - 0.2}]] [iu [expr {$y - 0.2}]] \
        [iu [expr {$x + 0.2}]] [iu [expr {$y + 0.2}]]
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
