# Wordline core of sram16x16 in Magic (make layout)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out mag]
cd [file join $out mag]
foreach stale [glob -nocomplain *.mag] {file delete $stale}
units internal
snap internal

# Every device is one row of fingers with its diffusion top on the row line and its gate
# contacts strapped into one bar above. Each terminal rises or falls on its own metal1
# column to the metal2 track of its net, so the tracks may run over the devices.
set track_pitch 0.42
set first_track 0.95
set row_bottom 1.05

# geometry in um

proc u {x} {expr {int(round($x * 200))}}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tag {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set fh [open $file]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend rects $layer [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $fh
    return $rects
}

proc bbox {rects {above ""}} {
    set box {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$above ne "" && $y1 <= $above} continue
        if {$box eq ""} {set box $r; continue}
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
            [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
    }
    return $box
}

# cell being drawn

proc begin_cell {name row_height base} {
    global cur
    set cur $name
    cellname create $name
    load $name
    dict set ::cells $name [dict create row_height $row_height base $base \
        row_top [expr {$base + $::row_bottom + $row_height}] cursor 0.2 \
        terms {} regions {} region {} tracks {} straps {} track_y {} height 0]
}

proc cell_get {key} {dict get $::cells $::cur $key}
proc cell_set {key value} {dict set ::cells $::cur $key $value}
proc cell_lappend {key args} {
    set list [cell_get $key]
    lappend list {*}$args
    cell_set $key $list
}

proc use_cell {name} {
    set ::cur $name
    load $name
}

proc track_y {track} {
    expr {[cell_get base] + $::first_track + $track * $::track_pitch}
}

# well and substrate regions

proc close_region {} {
    set region [cell_get region]
    if {$region eq ""} return
    lassign $region kind net x0 right
    set x1 [expr {$right + ($kind eq "well" ? 0.18 : 0.34)}]
    cell_lappend regions [list $kind $net $x0 $x1]
    cell_set cursor $x1
    cell_set region {}
}

proc region {kind net {start ""}} {
    close_region
    set x0 [cell_get cursor]
    if {$start ne "" && $start > $x0} {set x0 $start}
    cell_set cursor $x0
    cell_set region [list $kind $net $x0 $x0]
}

proc region_span {cell net} {
    foreach r [dict get $::cells $cell regions] {
        lassign $r kind rnet x0 x1
        if {$rnet eq $net} {return [list $x0 $x1]}
    }
    error "no $net region in $cell"
}

# fewest fingers within the row height, on the 5 nm grid
proc fingers {w row_height} {
    for {set nf 1} {$nf <= 64} {incr nf} {
        set finger [expr {double($w) / $nf}]
        if {$finger <= $row_height + 1e-9 && abs($finger * 200 - round($finger * 200)) < 1e-6} {
            return $nf
        }
    }
    error "no finger count for W=$w"
}

# device: kind n or p, nets as drain gate source
# The generator draws at the origin of the edit cell, so each device is a cell of its own,
# placed once its contact columns are read back from the saved .mag. With min_allc 0 every
# gate contact is on top, and the poly bar below joins the pads that would be too close.
proc device {name kind w l nets} {
    lassign $nets drain gate source
    set nf [fingers $w [cell_get row_height]]
    set finger [expr {double($w) / $nf}]
    set generator sky130::sky130_fd_pr__${kind}fet_01v8
    set params [dict merge [${generator}_defaults] \
        [dict create w $finger l $l nf $nf guard 0 topc 1 botc 0 viagate 0 min_allc 0]]
    set dcell ${::cur}_$name
    cellname create $dcell
    pushstack $dcell
    ${generator}_draw $params
    save
    popstack

    set rects [mag_rects $dcell.mag]
    set diff [bbox [concat [dict get $rects ${kind}diff] [dict get $rects ${kind}diffc] \
        [dict get $rects ${kind}mos]]]
    lassign $diff dx1 dy1 dx2 dy2
    set columns [lsort -real -index 0 [dict get $rects ${kind}diffc]]
    set poly_pad [bbox [dict get $rects poly] [expr {$dy2 + 0.01}]]
    set li_pad [bbox [dict get $rects locali] [expr {$dy2 + 0.05}]]

    set first [lindex $columns 0]
    set cx0 [expr {([lindex $first 0] + [lindex $first 2]) / 2.0}]
    set ox [expr {[cell_get cursor] + 0.53 - $cx0}]
    set oy [expr {[cell_get row_top] - $dy2}]
    box values 0 0 0 0
    getcell $dcell child 0 0 parent [u $ox] [u $oy]

    # gate bar and its contact
    set gx [expr {[cell_get cursor] + 0.13}]
    lassign $li_pad lx1 ly1 lx2 ly2
    set ly1 [expr {$ly1 + $oy}]
    set ly2 [expr {$ly2 + $oy}]
    rect locali [expr {$gx - 0.085}] $ly1 [expr {$lx2 + $ox}] $ly2
    square mcon $gx [expr {($ly1 + $ly2) / 2.0}] 0.17
    if {$nf > 1} {
        lassign $poly_pad px1 py1 px2 py2
        rect poly [expr {$px1 + $ox}] [expr {$py1 + $oy}] [expr {$px2 + $ox}] [expr {$py2 + $oy}]
    }
    cell_lappend terms [list $gate $gx [expr {$ly1 - 0.06}] [expr {$ly2 + 0.06}] $name]

    set i 0
    foreach c $columns {
        lassign $c x1 y1 x2 y2
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set x [expr {($x1 + $x2) / 2.0 + $ox}]
        cell_lappend terms [list $net $x [expr {$y1 + $oy}] [expr {$y2 + $oy}] $name]
        incr i
    }
    cell_set cursor [expr {$x + 0.27}]
    set region [cell_get region]
    lset region 3 [expr {$dx2 + $ox}]
    cell_set region $region
}

proc gate_x {name} {
    foreach t [cell_get terms] {
        if {[lindex $t 4] eq $name} {return [lindex $t 1]}
    }
    error "no device $name"
}

# wiring

proc strap {net x width} {
    cell_lappend straps [list $net $x $width]
}

proc strap_x {net} {
    foreach s [cell_get straps] {
        if {[lindex $s 0] eq $net} {return [lindex $s 1]}
    }
    return ""
}

# Extra arguments are x points the track must also reach, for vias and labels drawn in the
# core cell.
proc wire {net track args} {
    set ty [track_y $track]
    set xs $args
    foreach t [cell_get terms] {
        lassign $t tnet x y1 y2
        if {$tnet ne $net} continue
        rect metal1 [expr {$x - 0.13}] [expr {min($y1, $ty - 0.16)}] \
            [expr {$x + 0.13}] [expr {max($y2, $ty + 0.16)}]
        square via1 $x $ty 0.26
        lappend xs $x
    }
    set sx [strap_x $net]
    if {$sx ne ""} {
        rect metal2 [expr {$sx - 0.2}] [expr {$ty - 0.14}] [expr {$sx + 0.2}] [expr {$ty + 0.14}]
        square via2 $sx $ty 0.28
        lappend xs $sx
    }
    if {[llength $xs] == 0} {error "$::cur: net $net has nothing to wire"}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    foreach used [cell_get tracks] {
        lassign $used unet utrack ux1 ux2
        if {$utrack == $track && $x1 < $ux2 + 0.14 && $ux1 < $x2 + 0.14} {
            error "$::cur: $net and $unet overlap on track $track"
        }
    }
    cell_lappend tracks [list $net $track $x1 $x2]
    rect metal2 $x1 [expr {$ty - 0.13}] $x2 [expr {$ty + 0.13}]
    set ys [cell_get track_y]
    dict set ys $net $ty
    cell_set track_y $ys
}

proc net_track_y {cell net} {dict get [dict get $::cells $cell track_y] $net}

# Each net goes on the lowest track that is free over its span, taking the nets from the
# left, so a resize moves the tracks with the devices. Reach holds extra x points by net.
proc route {nets {reach {}}} {
    set spans {}
    foreach net $nets {
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        foreach t [cell_get terms] {
            if {[lindex $t 0] eq $net} {lappend xs [lindex $t 1]}
        }
        set sx [strap_x $net]
        if {$sx ne ""} {lappend xs $sx}
        if {[llength $xs] == 0} {error "$::cur: net $net has nothing to wire"}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set track 0
        while {[dict exists $ends $track] && $x1 < [dict get $ends $track] + 0.55} {incr track}
        dict set ends $track $x2
        set extra [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        wire $net $track {*}$extra
    }
}

# taps, wells and straps
proc finish_cell {} {
    set wired [dict keys [cell_get track_y]]
    foreach t [cell_get terms] {
        if {[lindex $t 0] ni $wired} {error "$::cur: net [lindex $t 0] of [lindex $t 4] is not wired"}
    }
    set top [expr {[cell_get row_top] + 0.6}]
    foreach used [cell_get tracks] {
        set top [expr {max($top, [track_y [lindex $used 1]] + 0.28)}]
    }
    set base [cell_get base]
    cell_set height $top

    set ty [expr {$base + 0.405}]
    foreach r [cell_get regions] {
        lassign $r kind net x0 x1
        if {$kind eq "well"} {
            lassign {nsd nsc 0.3} diff contact inset
            rect nwell $x0 $base $x1 $top
        } else {
            lassign {psd psc 0.4} diff contact inset
        }
        set t1 [expr {$x0 + $inset}]
        set t2 [expr {$x1 - $inset}]
        rect $diff $t1 [expr {$ty - 0.205}] $t2 [expr {$ty + 0.205}]
        rect $contact [expr {$t1 + 0.12}] [expr {$ty - 0.085}] [expr {$t2 - 0.12}] [expr {$ty + 0.085}]
        rect locali [expr {$t1 + 0.04}] [expr {$ty - 0.085}] [expr {$t2 - 0.04}] [expr {$ty + 0.085}]
        rect mcon [expr {$t1 + 0.12}] [expr {$ty - 0.085}] [expr {$t2 - 0.12}] [expr {$ty + 0.085}]
        rect metal1 [expr {$t1 + 0.06}] [expr {$ty - 0.145}] [expr {$t2 - 0.06}] [expr {$ty + 0.145}]
        set sx [strap_x $net]
        if {$sx eq "" || $sx - 0.6 < $t1 || $sx + 0.6 > $t2} {
            error "$::cur: no $net strap over the $net taps"
        }
        square via1 [expr {$sx - 0.25}] $ty 0.26
        rect metal2 [expr {$sx - 0.5}] [expr {$ty - 0.2}] [expr {$sx + 0.5}] [expr {$ty + 0.2}]
        square via2 [expr {$sx + 0.2}] $ty 0.28
    }
    foreach s [cell_get straps] {
        lassign $s net x width
        rect metal3 [expr {$x - $width / 2.0}] $base [expr {$x + $width / 2.0}] $top
    }
}

# power straps over the taps
proc power_straps {} {
    foreach r [cell_get regions] {
        lassign $r kind net x0 x1
        strap $net [expr {$kind eq "well" ? $x0 + 1.0 : round(($x0 + $x1) * 100) / 200.0}] 0.8
    }
}

proc check_apart {xs} {
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 1.0} {error "metal3 verticals at $a and $b are too close"}
    }
}

# word driver

begin_cell sram_wordline_driver 2.5 0

region well VDDP
device select_p p 6.5 0.15 {select SELN VDDP}
device idle_p p 2 0.15 {idle select VDDP}
device down_p1 p 2.5 0.15 {down_mid select VDDP}
device down_p2 p 2.5 0.15 {down active down_mid}

region sub VSS
device select_n n 2 0.15 {select SELN VSS}
device idle_n n 0.84 0.15 {idle select VSS}
device down_n2 n 0.84 0.15 {down select VSS}
device down_n1 n 0.42 0.15 {down active VSS}
device release_n n 2 0.15 {release idle VSS}
device lift n 2 0.15 {VDDP select release}
device back_restore n 2 0.15 {VDDP idle back_gate}
device pass_down_b n 6 0.15 {pass_down_mid back_gate VSS}
device pass_down_a n 6 0.15 {pass_gate select pass_down_mid}
device active_n n 0.42 0.15 {active pass_gate VSS}
device back_set_b n 16 0.15 {back_set_mid STEP VSS}
device back_set_a n 16 0.15 {back_gate select back_set_mid}
device assist n 2 0.15 {VDDP select WL}
device down n 2 0.15 {WL down VSS}
device clamp n 0.42 0.15 {WL CLAMP VSS}

region well VB
device release_p p 0.42 0.15 {release pass_gate VB}
device pass_up p 4 0.15 {pass_gate release VB}
device pass_off p 16 0.15 {pass_gate back_gate VB}
device active_p p 0.84 0.15 {active pass_gate VB}
device back_idle p 3 0.15 {back_idle_mid select VDDP}
device back_idle_hv p 3 0.15 {back_gate release back_idle_mid}
device back_follow p 0.42 0.15 {back_gate pass_gate VB}
device pass p 6 0.15 {WL pass_gate VB}
device back p 8 0.15 {WL back_gate VDDP}
close_region

power_straps
strap CLAMP [gate_x clamp] 0.4
set wl_end [expr {[lindex [region_span sram_wordline_driver VB] 1] + 1.6}]

# boost generator

set mim_w 30
set mim_l 18

begin_cell sram_wordline_boost 8.0 [expr {$mim_l + 3.2}]

region well VDDP
device window_p p 6.5 0.15 {window SELB VDDP}
device window_b_p p 1 0.15 {window_b window VDDP}
device window_late_p p 1 0.15 {window_late window_b VDDP}
device release_pa p 4 0.15 {release_mid window VDDP}
device release_pb p 4 0.15 {release_b window_late release_mid}
device start_p p 4 0.15 {start_b window VDDP}
device plate_p p 80 0.15 {BOOST start_b VDDP}

region sub VSS
device plate_n n 2.5 0.15 {BOOST start_b VSS}
device start_n n 8 0.15 {start_b window VSS}
device window_n n 2 0.15 {window SELB VSS}
device window_b_n n 0.84 0.15 {window_b window VSS}
device window_late_n n 1 0.15 {window_late window_b VSS}
device release_na n 8 0.15 {release_b window VSS}
device release_nb n 1 0.15 {release_b window_late VSS}
device gate_n n 4 0.15 {precharge_gate release_b VSS}

region well VB
device gate_p p 12 0.15 {precharge_gate release_b VB}
device precharge p 28 0.15 {VB precharge_gate VDDP}
close_region

power_straps
set boost_vb_x [strap_x VB]
set boost_x [lindex [region_span sram_wordline_boost VSS] 0]
route {SELB window window_b window_late release_mid release_b precharge_gate start_b BOOST \
    VDDP VSS VB} [dict create SELB 0.3 BOOST $boost_x]
finish_cell

# boost capacitor under the generator, VB on the top plate
cellname create sram_wordline_boost_cap
pushstack sram_wordline_boost_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w $mim_w l $mim_l]]
save
popstack
set rects [mag_rects sram_wordline_boost_cap.mag]
lassign [bbox [dict get $rects metal3]] bx1 by1 bx2 by2
lassign [bbox [dict get $rects mimcap]] cx1 cy1 cx2 cy2
set ox [expr {max(0.2 - $bx1, $boost_vb_x + 1.0 - $cx2)}]
set oy [expr {0.4 - $by1}]
if {$cx1 + $ox > $boost_vb_x - 0.6 || $cx2 + $ox < $boost_vb_x + 0.6} {
    error "the VB strap misses the MIM top plate"
}
if {$bx1 + $ox > $boost_x - 0.5 || $bx2 + $ox < $boost_x + 0.5} {
    error "the BOOST riser misses the MIM bottom plate"
}
box values 0 0 0 0
getcell sram_wordline_boost_cap child 0 0 parent [u $ox] [u $oy]
set plate_top [expr {$by2 + $oy}]
set cap_top [expr {$cy2 + $oy}]

set base [cell_get base]
set y [net_track_y sram_wordline_boost BOOST]
rect metal3 [expr {$boost_x - 0.25}] [expr {$plate_top - 0.5}] [expr {$boost_x + 0.25}] [expr {$y + 0.2}]
rect metal2 [expr {$boost_x - 0.2}] [expr {$y - 0.14}] [expr {$boost_x + 0.2}] [expr {$y + 0.14}]
square via2 $boost_x $y 0.28
rect metal3 [expr {$boost_vb_x - 0.4}] [expr {$base - 0.4}] [expr {$boost_vb_x + 0.4}] $base
square via3 $boost_vb_x [expr {$base - 0.2}] 0.32
rect metal4 [expr {$boost_vb_x - 0.3}] [expr {$cap_top - 1.5}] [expr {$boost_vb_x + 0.3}] [expr {$base - 0.02}]

# metal3 verticals of both cells
set boost_verticals [dict create BOOST $boost_x]
foreach strap [dict get $::cells sram_wordline_boost straps] {
    dict set boost_verticals {*}[lrange $strap 0 1]
}
set driver_verticals [dict create]
foreach strap [dict get $::cells sram_wordline_driver straps] {
    dict set driver_verticals {*}[lrange $strap 0 1]
}

# STEP strap, clear of the other driver verticals
set driver_vss_x [dict get $driver_verticals VSS]
foreach offset {1.2 -1.2 2.4 -2.4 3.6 -3.6} {
    set step_x [expr {$driver_vss_x + $offset}]
    set clear 1
    foreach x [dict values $driver_verticals] {
        if {abs($x - $step_x) < 1.0} {set clear 0}
    }
    if {$clear} break
}
if {!$clear} {error "no room for the STEP strap"}
dict set driver_verticals STEP $step_x

# driver wiring

use_cell sram_wordline_driver
wire SELN 0 0.3
wire VSS 0
wire VB 0
wire select 1
wire VDDP 2
wire idle 3
wire back_gate 3
wire release 4
wire down_mid 4
wire back_idle_mid 5
wire active 5
wire CLAMP 6
wire down 6
wire STEP 7 $step_x
wire WL 7 [expr {$wl_end - 0.2}]
wire pass_gate 9
wire back_set_mid 8
wire pass_down_mid 8
finish_cell

# core, replica driver at the far end

check_apart [dict values $driver_verticals]
check_apart [dict values $boost_verticals]

# A strap that sits at another x in the boost than in the drivers jogs in the gap between
# them, each at its own level, on metal4 unless the two places nearly meet.
set jogs {}
foreach net {VDDP VSS VB} {
    if {abs([dict get $driver_verticals $net] - [dict get $boost_verticals $net]) > 1e-6} {lappend jogs $net}
}
foreach net {VDDP VSS VB} {
    foreach other [dict keys $boost_verticals] {
        set dx [expr {[dict get $driver_verticals $net] - [dict get $boost_verticals $other]}]
        if {$net ne $other && abs($dx) < 1.0} {error "$net and $other cross in the gap"}
    }
}

set driver_height [dict get $::cells sram_wordline_driver height]
set boost_height [dict get $::cells sram_wordline_boost height]
set gap [expr {max(1.4, 0.8 + [llength $jogs] * 1.0)}]
set first_row [expr {$boost_height + $gap}]

cellname create sram_wordline
use_cell sram_wordline
box values 0 0 0 0
getcell sram_wordline_boost child 0 0 parent 0 0
for {set k 0} {$k <= 16} {incr k} {
    box values 0 0 0 0
    getcell sram_wordline_driver child 0 0 parent 0 [u [expr {$first_row + $k * $driver_height}]]
}

proc row_y {k net} {
    expr {$::first_row + $k * $::driver_height + [net_track_y sram_wordline_driver $net]}
}

# rails across the gap
set level [expr {$boost_height + 0.9}]
foreach net {VDDP VSS VB} {
    set xd [dict get $driver_verticals $net]
    set xb [dict get $boost_verticals $net]
    if {$net in $jogs} {
        set ylow [expr {$level - 0.3}]
        set yhigh [expr {$level + 0.3}]
        if {abs($xd - $xb) < 1.0} {
            rect metal3 [expr {min($xd, $xb) - 0.4}] $ylow [expr {max($xd, $xb) + 0.4}] $yhigh
        } else {
            rect metal4 [expr {min($xd, $xb) - 0.3}] $ylow [expr {max($xd, $xb) + 0.3}] $yhigh
            square via3 $xd $level 0.32
            square via3 $xb $level 0.32
        }
        set level [expr {$level + 1.0}]
    } else {
        set ylow [expr {$boost_height - 0.1}]
        set yhigh [expr {$first_row + 0.1}]
    }
    tag $net metal3 [expr {$xd - 0.4}] $ylow [expr {$xd + 0.4}] [expr {$first_row + 0.1}]
    rect metal3 [expr {$xb - 0.4}] [expr {$boost_height - 0.1}] [expr {$xb + 0.4}] $yhigh
}

# STEP up the 16 rows and the replica
tag STEP metal3 [expr {$step_x - 0.2}] [expr {[row_y 0 STEP] - 0.2}] [expr {$step_x + 0.2}] \
    [expr {[row_y 16 STEP] + 0.2}]
set vias {}
for {set k 0} {$k <= 16} {incr k} {lappend vias $step_x [row_y $k STEP]}
foreach {x y} $vias {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    square via2 $x $y 0.28
}

# port labels
for {set k 0} {$k <= 16} {incr k} {
    set name [expr {$k < 16 ? "WL$k" : "WLR"}]
    tag $name metal2 [expr {$wl_end - 0.5}] [expr {[row_y $k WL] - 0.13}] $wl_end [expr {[row_y $k WL] + 0.13}]
    set name [expr {$k < 16 ? "SELN$k" : "SELR"}]
    tag $name metal2 0.1 [expr {[row_y $k SELN] - 0.13}] 0.6 [expr {[row_y $k SELN] + 0.13}]
}
set y [net_track_y sram_wordline_boost SELB]
tag SELB metal2 0.1 [expr {$y - 0.13}] 0.6 [expr {$y + 0.13}]
set x [dict get $driver_verticals CLAMP]
tag CLAMP metal3 [expr {$x - 0.2}] $first_row [expr {$x + 0.2}] [expr {$first_row + 1.0}]
tag BOOST metal3 [expr {$boost_x - 0.25}] [expr {$plate_top - 0.5}] [expr {$boost_x + 0.25}] $plate_top

# write out
use_cell sram_wordline
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "sram_wordline: %.2f um wide, %.2f um high, %.1f um2, driver pitch %.2f um" \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] \
    [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}] $driver_height]
writeall force
gds write [file join $out sram_wordline.gds]
quit -noprompt
