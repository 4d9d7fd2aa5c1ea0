# ============================================================================
# cmfb.tcl    Switched-capacitor CMFB layout
# ============================================================================
# Coordinates are in Magic internal units of 5 nm. The p half is drawn at
# negative x and the n half is its mirror image about x = 0.

drc off
snap internal
load cmfb
edit

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x y index} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# NMOS groups at the ends, one PMOS well in the middle. Every switch has its
# own kit guard ring, and the pitches make neighbouring rings share a bar.
# The NMOS rings stand 0.65 um off the well.
set npitch    316
set ppitch    356
set well_edge [expr {int(3.5 * $ppitch) + 231}]
set pinner    [expr {-$ppitch / 2}]
set ninner    [expr {-($well_edge + 130 + 175)}]

# Switches of the p half, outer to inner: name, type, column, left net,
# right net, gate
set half {
    sop_n  n  3  outp  topp  ph1
    svp_n  n  2  vcm   topp  ph2
    sbp_n  n  1  nb    botp  ph2
    scp_n  n  0  botp  cmc   ph1
    sop_p  p  3  outp  topp  ph1b
    svp_p  p  2  vcm   topp  ph2b
    sbp_p  p  1  nb    botp  ph2b
    scp_p  p  0  botp  cmc   ph1b
}

# Metal2 tracks above the rows and clock buses below them. The clock side
# lies under a grounded metal2 sheet and metal3 cover that stop at shield_top.
array set track {vcm 330 nb 440 top 550 bot 660 out 770 cmc 880}
array set bus   {ph2 -400 ph1 -510 ph1b -620 ph2b -730}
set shield_y   -280
set shield_top  240
set vdda_y     -850
set vssa_y     -970

# Kit generator geometry about the device centre
array set half_box {n {158 168} p {178 173}}
array set terminal {n 44 p 64}
array set bar_y    {n -168 p -173}
set cap_half_x  486
set cap_half_y  340
set contact_y   260

# PMOS gate straps. The kit PMOS couples about 4 aF less from gate to
# source and drain than the NMOS, so its metal1 gate pad is widened until
# every node sees the same charge from a clock and from its complement.
# The reaches were trimmed on the capacitance-only extraction, at about
# 0.5 aF a terminal for each 5 nm step, and cmc has its own on the inner pair.
set strap_half  47
set strap_cmc   46
set strap_y     {-93 -47}

proc track_of {net} {
    regsub {[pn]$} $net {} base
    if {$base in {top bot out}} { return $::track($base) }
    return $::track($net)
}

proc mirror_net {net} {
    if {[regexp {^(top|bot|out)p$} $net -> base]} { return ${base}n }
    return $net
}

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
set devices {}
foreach {name type column left right gate} $half {
    if {$type eq "n"} {
        set x [expr {int($ninner - $column * $npitch)}]
    } else {
        set x [expr {int($pinner - $column * $ppitch)}]
    }
    lappend devices $name $type $x $left $right $gate
    regsub {^(s.)p_} $name {\1n_} mirrored
    lappend devices $mirrored $type [expr {-$x}] \
        [mirror_net $right] [mirror_net $left] $gate
}

foreach {name type x left right gate} $devices {
    lassign $half_box($type) dx dy
    box values [expr {$x - $dx}] [expr {-$dy}] [expr {$x - $dx}] [expr {-$dy}]
    if {$type eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name \
            w 0.42 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name \
            w 0.42 l 0.35 nf 1 m 1 guard 1 topc 0 botc 1
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Sense capacitors in the middle, where their bottom plates join as cmc.
# The n half is flipped so that both halves see the same surroundings.
# The plates stand more than 8 um (Magic's coupling halo) from every clock
# wire. Nearer, their fringe reaches the gate risers below the shield and
# leaves up to 4 aF from ph2b alone on cmc.
set cap_y 2020
set caps {crp -1780 0 csp -560 0 csn 560 1 crn 1780 1}
foreach {name x flip} $caps {
    set corner_x [expr {$x - $cap_half_x}]
    set corner_y [expr {$cap_y - $cap_half_y}]
    box values $corner_x $corner_y $corner_x $corner_y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3 l 3
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# ----------------------------------------------------------------------------
# Source and drain risers onto the tracks
# ----------------------------------------------------------------------------
array set reach {}
proc reach {net x} {
    lappend ::reach($net) $x
}

foreach {name type x left right gate} $devices {
    foreach net [list $left $right] side {-1 1} {
        set tx [expr {$x + $side * $terminal($type)}]
        set ty [track_of $net]
        rect metal1 [expr {$tx - 26}] 20 [expr {$tx + 26}] [expr {$ty + 35}]
        rect via1   [expr {$tx - 26}] [expr {$ty - 26}] \
                    [expr {$tx + 26}] [expr {$ty + 26}]
        reach $net $tx
    }
}

# ----------------------------------------------------------------------------
# Capacitor risers
# ----------------------------------------------------------------------------
# Top plates on metal4 through a via2/via3 stack, bottom plates on metal3
set plate_top [expr {$cap_y - $contact_y + 70}]
foreach side {1 -1} suffix {p n} {
    foreach net {top out} x {-1900 -700} {
        set rx [expr {$side * $x}]
        set ty $track(${net})
        rect metal2 [expr {$rx - 40}] [expr {$ty - 40}] [expr {$rx + 40}] [expr {$ty + 40}]
        rect metal3 [expr {$rx - 50}] [expr {$ty - 50}] [expr {$rx + 50}] [expr {$ty + 50}]
        rect via2   [expr {$rx - 28}] [expr {$ty - 28}] [expr {$rx + 28}] [expr {$ty + 28}]
        rect via3   [expr {$rx - 32}] [expr {$ty - 32}] [expr {$rx + 32}] [expr {$ty + 32}]
        rect metal4 [expr {$rx - 40}] [expr {$ty - 40}] [expr {$rx + 40}] $plate_top
        reach ${net}${suffix} $rx
    }

    set rx [expr {$side * -1400}]
    set ty $track(bot)
    rect metal2 [expr {$rx - 40}] [expr {$ty - 40}] [expr {$rx + 40}] [expr {$ty + 40}]
    rect metal3 [expr {$rx - 40}] [expr {$ty - 40}] [expr {$rx + 40}] [expr {$cap_y - $cap_half_y + 50}]
    rect via2   [expr {$rx - 28}] [expr {$ty - 28}] [expr {$rx + 28}] [expr {$ty + 28}]
    reach bot${suffix} $rx
}

# cmc joins the two sense bottom plates straight above its track
set ty $track(cmc)
rect metal2 -40 [expr {$ty - 40}] 40 [expr {$ty + 40}]
rect metal3 -80 [expr {$ty - 40}] 80 [expr {$cap_y + $cap_half_y}]
rect via2   -28 [expr {$ty - 28}] 28 [expr {$ty + 28}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
foreach net [array names reach] {
    set xs [lsort -integer $reach($net)]
    set ty [track_of $net]
    rect metal2 [expr {[lindex $xs 0] - 40}] [expr {$ty - 30}] \
                [expr {[lindex $xs end] + 40}] [expr {$ty + 30}]
}

# ----------------------------------------------------------------------------
# Gates and clock buses
# ----------------------------------------------------------------------------
set left_end  [expr {int($ninner - 3 * $npitch) - 120}]
set right_end [expr {-$left_end}]
foreach clock [array names bus] {
    rect metal2 $left_end [expr {$bus($clock) - 30}] $right_end [expr {$bus($clock) + 30}]
}

foreach {name type x left right gate} $devices {
    set by $bus($gate)
    rect metal1 [expr {$x - 26}] [expr {$by - 35}] [expr {$x + 26}] -60
    rect via1   [expr {$x - 26}] [expr {$by - 26}] [expr {$x + 26}] [expr {$by + 26}]
    if {$type eq "p"} {
        set reach_left  [expr {$left eq "cmc" ? $strap_cmc : $strap_half}]
        set reach_right [expr {$right eq "cmc" ? $strap_cmc : $strap_half}]
        lassign $strap_y bottom top
        rect metal1 [expr {$x - $reach_left}] $bottom [expr {$x + $reach_right}] $top
    }
}

# ----------------------------------------------------------------------------
# Guard ring ties and supply rails
# ----------------------------------------------------------------------------
rect metal1 [expr {-$well_edge}] [expr {$vdda_y - 40}] $well_edge [expr {$vdda_y + 40}]
rect metal1 [expr {$left_end - 100}] [expr {$vssa_y - 40}] \
            [expr {$right_end + 100}] [expr {$vssa_y + 40}]

set ties {}
foreach {name type x left right gate} $devices {
    lassign $half_box($type) dx dy
    foreach bx [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {"$type $bx" ni $ties} { lappend ties "$type $bx" }
    }
}
foreach tie $ties {
    lassign $tie type bx
    set top [expr {$bar_y($type) + 17}]
    set rail [expr {$type eq "n" ? $vssa_y : $vdda_y}]
    rect viali  [expr {$bx - 17}] [expr {$top - 34}] [expr {$bx + 17}] $top
    rect metal1 [expr {$bx - 26}] [expr {$rail - 40}] [expr {$bx + 26}] [expr {$top + 12}]
    if {$type eq "n"} {
        rect via1 [expr {$bx - 26}] [expr {$shield_y - 26}] \
                  [expr {$bx + 26}] [expr {$shield_y + 26}]
    }
}

# ----------------------------------------------------------------------------
# Clock shield
# ----------------------------------------------------------------------------
# VSSA metal2 sheet over the switch rows and metal3 cover over rows, gates and
# buses, tied by the NMOS ring ties and a via2 row
rect metal2 [expr {$left_end - 100}] [expr {$shield_y - 30}] \
            [expr {$right_end + 100}] $shield_top
rect metal3 [expr {$left_end - 100}] [expr {$vssa_y - 40}] \
            [expr {$right_end + 100}] $shield_top
for {set step -7} {$step <= 7} {incr step} {
    set x [expr {400 * $step}]
    rect via2 [expr {$x - 28}] -28 [expr {$x + 28}] 28
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set index 1
foreach {name layer x y} [list \
        outp  metal2 -2000 $track(out) \
        outn  metal2  2000 $track(out) \
        cmc   metal2     0 $track(cmc) \
        vcm   metal2     0 $track(vcm) \
        nb    metal2     0 $track(nb) \
        ph1   metal2     0 $bus(ph1) \
        ph1b  metal2     0 $bus(ph1b) \
        ph2   metal2     0 $bus(ph2) \
        ph2b  metal2     0 $bus(ph2b) \
        vdda  metal1     0 $vdda_y \
        vssa  metal1     0 $vssa_y] {
    pin $name $layer $x $y $index
    incr index
}

# ----------------------------------------------------------------------------
# Magic DRC summary and GDS
# ----------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes])"
}
gds write cmfb.gds
quit -noprompt
