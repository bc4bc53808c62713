# Run from build/inamp: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/inamp.tcl
drc off
locking disable
units microns
snap internal
cellname create inamp
load inamp

set out [pwd]
set grid 0.005
set wire 0.3        ;# every M3 and M4 wire
set pad 0.4         ;# landing pads on each side of a via
set pitch 0.75      ;# tracks, drops and spines
set spacing 2.0     ;# between the outlines of neighbouring devices

# GEOMETRY HELPERS

proc g {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x0 x1} {
    global wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1} {
    global wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Via stack from metal "bottom" up to metal "top", with a pad on every metal.
proc stack {x y bottom top} {
    global pad
    for {set level $bottom} {$level < $top} {incr level} {
        square m$level $x $y $pad
        square m[expr {$level + 1}] $x $y $pad
        square via$level $x $y 0.2
    }
}

# DEVICE GENERATORS
# Each placed device is remembered in the array "dev": its stripes, gate contact and guard ring
# in the parent's coordinates, read from the label and FIXED_BBOX lines of the generated cell.

proc generated {instance} {
    global out
    set child [instance list celldef $instance]
    load $child
    select top cell
    set extent [box values]
    if {![file exists $out/$child.mag]} {save $child}
    load inamp
    set labels {}
    set fixed {}
    set file [open $out/$child.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend labels [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        } elseif {[lrange $line 0 1] eq "string FIXED_BBOX"} {
            foreach value [lrange $line 2 5] {lappend fixed [expr {$value * 0.005}]}
        }
    }
    close $file
    return [list $extent $fixed $labels]
}

# Place a generated cell with its outline's lower-left corner at (x, y); returns the shift of its origin.
proc put {instance x y} {
    select cell $instance
    move to [g $x] [g $y]
    set now [box values]
    select clear
    return $now
}

# ROWS AND CONNECTIONS
# Every terminal is brought up to M4 and listed in "drops" as {net x y}. Each drop runs up to
# its net's track in the channel above the row, and each track to its net's M4 spine between
# the two columns. Tracks are M3 in the left column and M5 in the right one, so that tracks of
# the two columns never meet.

set straps {}
set xmax 0
set spine_count 76  ;# room between the columns

proc row_begin {name x y layer} {
    global row
    set row [dict create name $name y $y x $x top $y drops {} layer $layer]
}

proc drop {net x y} {
    global row
    dict lappend row drops [list $net [g $x] [g $y]]
}

# Channel above the row: one track a net, reached by M4 drops; returns the next free y.
proc row_end {} {
    global row straps pitch xmax
    set layer [dict get $row layer]
    set nets {}
    foreach item [dict get $row drops] {
        set net [lindex $item 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set ytrack [expr {[dict get $row top] + 0.6}]
    foreach net $nets {
        set xs {}
        foreach item [dict get $row drops] {
            lassign $item name x y
            if {$name ne $net} continue
            vwire m4 $x $y $ytrack
            if {$layer == 3} {stack $x $ytrack 3 4} else {stack $x $ytrack 4 5}
            lappend xs $x
        }
        lappend straps [list $net [g $ytrack] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $layer]
        set ytrack [expr {$ytrack + $pitch}]
    }
    if {$layer == 3} {set xmax [expr {max($xmax, [dict get $row x])}]}
    return [expr {$ytrack + 2.0}]
}

proc grow_top {y} {
    global row
    if {$y > [dict get $row top]} {dict set row top $y}
}

# One MOS device in the current row, with a guard ring as its bulk tap. Gates are contacted at
# both ends and joined by an M3 strap below the device; drains leave to the left and sources to
# the right on M3 straps across the fingers.
# The kit's generator gives single-sided gates implant errors next to the guard ring, joined gates
# Metal2 spacing errors, and narrow devices a guard ring too close to their contacts, so gates are
# joined here and narrow devices get their ring moved out and their contacts padded.
# An isolated NMOS gets its own p-well in a deep n-well box 2.4 um clear of its ring, tied to vdd.
proc mos {name model w l nf d gate s b {isolated 0}} {
    global row spacing pitch
    set margin [expr {$isolated ? 2.4 : 0.0}]
    set narrow [expr {$w < 0.7}]
    set extra [expr {$narrow ? {set_x_to_guard 1.2 set_y_to_guard 0.7 gate_to_polycont 0.32} : {}}]
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 0 doports 1 {*}$extra
    lassign [generated $name] extent fixed labels
    lassign $extent cx0 cy0 cx1 cy1
    lassign $fixed rx0 ry0 rx1 ry1
    set found [dict create {*}$labels]
    if {$nf > 1} {
        set first [dict get $found D0]
        set second [dict get $found S1]
        set gatelabel [dict get $found G0]
    } else {
        set first [dict get $found D]
        set second [dict get $found S]
        set gatelabel [dict get $found G]
    }
    set x [expr {[dict get $row x] + max(0.0, $cx0 - ($rx0 - 0.95)) + ($isolated ? $margin + 0.8 : 0.0)}]
    set y [expr {[dict get $row y] + ($isolated ? $margin + 0.8 : 0.0)}]
    put $name $x [expr {$y - $ry0 + $cy0}]
    set dx [expr {$x - $cx0}]
    set dy [expr {$y - $ry0}]
    set stride [expr {[lindex $second 0] - [lindex $first 0]}]
    set x0 [expr {[lindex $first 0] + $dx}]
    set ystripe [expr {[lindex $first 1] + $dy}]
    set left [expr {$rx0 + $dx}]
    set right [expr {$rx1 + $dx}]
    set bottom [expr {$ry0 + $dy}]
    set top [expr {$ry1 + $dy}]
    set ycentre [expr {($bottom + $top) / 2.0}]
    set ygtop [expr {[lindex $gatelabel 1] + $dy}]
    if {$ygtop < $ycentre} {set ygtop [expr {2 * $ycentre - $ygtop}]}
    set ygbottom [expr {2 * $ycentre - $ygtop}]

    # drain and source straps
    # On a short stripe the straps close in, so that each Via2 keeps its Metal2 end cap.
    if {$nf > 1} {
        set offset [expr {min(0.4, $w / 2.0 - 0.175)}]
        set ydrain [expr {$ystripe - $offset}]
        set ysource [expr {$ystripe + $offset}]
    } else {
        set ydrain $ystripe
        set ysource $ystripe
    }
    # A narrow device's contacts are too small for Metal1 and Metal2 area, and too close to the
    # gate contacts to grow along the finger, so they are padded outwards, away from the gate.
    set reach [expr {$narrow ? 0.55 : 0.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k * $stride}]
        set outward [expr {$k == 0 ? -1 : 1}]
        set xv [expr {$xs + $outward * $reach}]
        if {$narrow} {
            rect m1 [expr {$xs - $outward * 0.15}] [expr {$ystripe - 0.105}] [expr {$xs + $outward * 0.45}] [expr {$ystripe + 0.105}]
            rect m2 $xs [expr {$ystripe - 0.1}] $xv [expr {$ystripe + 0.1}]
            rect m2 [expr {$xv - 0.1}] [expr {$ystripe - 0.4}] [expr {$xv + 0.1}] [expr {$ystripe + 0.4}]
        }
        square via2 $xv [expr {$k % 2 ? $ysource : $ydrain}] 0.2
    }
    set xdrain [expr {$left - $pitch}]
    hwire m3 $ydrain $xdrain [expr {$x0 + ($nf - $nf % 2) * $stride - $reach}]
    hwire m3 $ysource [expr {$x0 + $stride + $reach}] $right
    stack $xdrain $ydrain 3 4
    stack $right $ysource 3 4
    drop $d $xdrain $ydrain
    drop $s $right $ysource

    # gates, and the bulk landing on the ring corner
    set ylanding [expr {$bottom - 0.6}]
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x0 + ($k + 0.5) * $stride}]
        rect m2 [expr {$xf - 0.1}] $ygtop [expr {$xf + 0.1}] [expr {$ygtop + 0.8}]
        rect m2 [expr {$xf - 0.1}] [expr {$ylanding - 0.15}] [expr {$xf + 0.1}] $ygbottom
        square via2 $xf $ylanding 0.2
    }
    set xgate [expr {$x0 + 0.5 * $stride}]
    hwire m3 $ylanding $xgate [expr {$x0 + ($nf - 0.5) * $stride}]
    stack $xgate $ylanding 3 4
    drop $gate $xgate $ylanding
    stack $left $bottom 1 4
    drop $b $left $bottom

    if {$isolated} {
        isolate [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]
        stack [expr {$left - $margin}] [expr {$bottom - $margin}] 1 4
        drop vdd [expr {$left - $margin}] [expr {$bottom - $margin}]
    }
    set edge [expr {$isolated ? $margin + 0.8 : 0.0}]
    grow_top [expr {max($cy1 + $dy, $ygtop + 0.8, $top + $edge) + 0.5}]
    dict set row x [expr {max($cx1 + $dx, $right + 0.2, $right + $edge) + $spacing}]
}

# A MIM capacitor in the current row: the bottom plate is reached through Via4 in its margin,
# the top plate through a TopMetal1 tab, TopVia1 and an M5 island above the plate. Via4 and
# TopVia1 sit apart on the island, since Magic does not stack them.
proc mim {name w l top bottom} {
    global row spacing
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 1
    lassign [generated $name] extent fixed labels
    lassign $extent cx0 cy0 cx1 cy1
    set x [dict get $row x]
    set y [dict get $row y]
    put $name $x $y
    set dx [expr {$x - $cx0}]
    set dy [expr {$y - $cy0}]
    set px0 [expr {$cx0 + $dx}]
    set py1 [expr {$cy1 + $dy}]

    stack [expr {$px0 + 0.3}] [expr {$py1 - 0.3}] 4 5
    drop $bottom [expr {$px0 + 0.3}] [expr {$py1 - 0.3}]

    set yisland [expr {$py1 + 2.0}]
    rect m5 [expr {$dx - 0.5}] [expr {$yisland - 1.0}] [expr {$dx + 0.5}] [expr {$yisland + 1.0}]
    rect m6 [expr {$dx - 0.82}] $dy [expr {$dx + 0.82}] [expr {$yisland + 1.3}]
    square via5 $dx [expr {$yisland + 0.5}] 0.62
    stack $dx [expr {$yisland - 0.5}] 4 5
    drop $top $dx [expr {$yisland - 0.5}]

    grow_top [expr {$yisland + 1.5}]
    dict set row x [expr {$cx1 + $dx + $spacing}]
}

# Deep n-well box with an NWell ring and n-taps over its edge, as the isolated NMOS needs.
proc isolate {x0 y0 x1 y1} {
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
    # The ring reaches 0.65 um into the box: two neighbouring rings then stay under the 3 um of
    # NWell for which the deck generates nBuLay of its own, 0.25 um from the boxes.
    box values [g [expr {$x0 + 0.65}]] [g [expr {$y0 + 0.65}]] [g [expr {$x1 - 0.65}]] [g [expr {$y1 - 0.65}]]
    erase nwell
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect nsd [expr {$a - 0.155}] [expr {$b - 0.155}] [expr {$c + 0.155}] [expr {$d + 0.155}]
        rect m1 [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        # contacts stop short of the corners, where Metal1 would give them no end cap
        if {$a == $c} {
            rect nsc [expr {$a - 0.08}] [expr {$b + 0.3}] [expr {$c + 0.08}] [expr {$d - 0.3}]
        } else {
            rect nsc [expr {$a + 0.3}] [expr {$b - 0.08}] [expr {$c - 0.3}] [expr {$d + 0.08}]
        }
    }
}

# INPUT PAIRS
# Each well holds half of two devices, A and B, as 10 fingers: dummy, A A B B B B A A, dummy.
# A gates are joined over the top contacts and B gates over the bottom ones; the dummies' gates
# go to the outer source stripes. Two rows of two wells, with each path's wells on a diagonal,
# give both paths and both sides of each path one centroid.
set finger_width 12.5
set stripe_nets {s s a s b s b s a s s}
set gate_nets {d a a b b b b a a d}

proc well {name model x y nets} {
    global finger_width stripe_nets gate_nets
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $finger_width l 1 nf 10 guard 1 topc 1 botc 1 conn_gates 0 doports 1
    lassign [generated $name] extent fixed labels
    lassign $extent cx0 cy0 cx1 cy1
    lassign $fixed rx0 ry0 rx1 ry1
    put $name [expr {$x + $cx0 - $rx0}] [expr {$y + $cy0 - $ry0}]
    set dx [expr {$x - $rx0}]
    set dy [expr {$y - $ry0}]
    set found [dict create {*}$labels]
    set x0 [expr {[lindex [dict get $found D0] 0] + $dx}]
    set stride [expr {[lindex [dict get $found S1] 0] + $dx - $x0}]
    set ycentre [expr {[lindex [dict get $found D0] 1] + $dy}]
    set ytop [expr {[lindex [dict get $found G0] 1] + $dy}]
    set ybottom [expr {2 * $ycentre - $ytop}]
    return [dict create name $name x0 $x0 stride $stride ycentre $ycentre ytop $ytop ybottom $ybottom \
        left [expr {$rx0 + $dx}] right [expr {$rx1 + $dx}] bottom [expr {$ry0 + $dy}] top [expr {$ry1 + $dy}] \
        outline [list [expr {$cx0 + $dx}] [expr {$cy0 + $dy}] [expr {$cx1 + $dx}] [expr {$cy1 + $dy}]] nets $nets]
}

# Straps of one well: "tracks" gives the y of its source, A drain and B drain straps.
proc well_straps {cell tracks} {
    global straps stripe_nets gate_nets finger_width
    set nets [dict get $cell nets]
    set x0 [dict get $cell x0]
    set stride [dict get $cell stride]
    set ys [dict create s [lindex $tracks 0] a [lindex $tracks 1] b [lindex $tracks 2]]
    set names [dict create s [dict get $nets s] a [dict get $nets a] b [dict get $nets b]]
    set start [expr {[dict get $cell left] - 0.5}]
    foreach key {s a b} {
        lappend straps [list [dict get $names $key] [dict get $ys $key] $start $start 3]
    }
    for {set k 0} {$k <= 10} {incr k} {
        set key [lindex $stripe_nets $k]
        square via2 [expr {$x0 + $k * $stride}] [dict get $ys $key] 0.2
    }
    # taps sit just outside the ring's centre line, clear of the outer source stripes
    stack [expr {[dict get $cell left] - 0.1}] [dict get $ys s] 1 3
    stack [expr {[dict get $cell right] + 0.1}] [dict get $ys s] 1 3
    for {set k 0} {$k < 10} {incr k} {
        set xfinger [expr {$x0 + ($k + 0.5) * $stride}]
        switch [lindex $gate_nets $k] {
            a {square via2 $xfinger [dict get $cell ytop] 0.2}
            b {square via2 $xfinger [dict get $cell ybottom] 0.2}
            d {
                set xouter [expr {$k == 0 ? $x0 : $x0 + 10 * $stride}]
                set yend [expr {[dict get $cell ycentre] + $finger_width / 2.0}]
                rect m1 [expr {$xouter - 0.15 * ($k == 0 ? 1 : -1)}] [expr {$yend - 0.3}] $xfinger [expr {$yend + 0.22}]
            }
        }
    }
}

# Two rows of two wells. "pairs" lists {left right} nets of the lower row and then the upper row.
proc well_array {model x y pairs isolated} {
    global straps finger_width xmax
    set margin [expr {$isolated ? 2.4 : 0.0}]
    set gap [expr {$isolated ? 1.6 : 3.0}]
    set cells {}
    set row 0
    set ybase $y
    foreach pair $pairs {
        set xbase $x
        set column 0
        foreach nets $pair {
            set cell [well ${model}_w${row}${column} $model [expr {$xbase + $margin}] [expr {$ybase + $margin}] $nets]
            lappend cells $cell
            lassign [dict get $cell outline] ox0 oy0 ox1 oy1
            set width [expr {[dict get $cell right] - [dict get $cell left]}]
            set height [expr {[dict get $cell top] - [dict get $cell bottom]}]
            if {$isolated} {
                isolate $xbase $ybase [expr {$xbase + 2 * $margin + $width}] [expr {$ybase + 2 * $margin + $height}]
                set xbase [expr {$xbase + 2 * $margin + $width + $gap}]
            } else {
                set xbase [expr {$ox1 + $gap + ([dict get $cell left] - $ox0)}]
            }
            incr column
        }
        set centre [dict get [lindex $cells end] ycentre]
        set tracks [list [expr {$centre - 5}] [expr {$centre - 3}] [expr {$centre - 1}] [expr {$centre + 1}] [expr {$centre + 3}] [expr {$centre + 5}]]
        well_straps [lindex $cells end-1] [lrange $tracks 0 2]
        well_straps [lindex $cells end] [lrange $tracks 3 5]
        set first [lindex $cells end-1]
        set start [expr {[dict get $first left] - 0.5}]
        lappend straps [list [dict get [dict get $first nets] gtop] [dict get $first ytop] $start $start 3]
        lappend straps [list [dict get [dict get $first nets] gbottom] [dict get $first ybottom] $start $start 3]
        if {$isolated} {
            set yring $ybase
            lappend straps [list vdd $yring [expr {$x - 0.5}] [expr {$x - 0.5}] 3]
            foreach xring [list $x [expr {$xbase - $gap}]] {
                stack $xring $yring 1 3
            }
            set ybase [expr {$ybase + 2 * $margin + $height + $gap}]
        } else {
            set ybase [expr {[lindex [dict get [lindex $cells end] outline] 3] + $gap + ([dict get $first bottom] - $oy0)}]
        }
        set xmax [expr {max($xmax, $xbase)}]
        incr row
    }
    return $ybase
}

# MAIN STAGE

row_begin tails 0 0 3
mos xtail_n sg13_lv_nmos 4 2 6 tn vcmfb vss vss
mos xcn_n sg13_lv_nmos 5 0.5 2 outn vbcn kn_n vss
mos xcn_p sg13_lv_nmos 5 0.5 2 outp vbcn kn_p vss
set y [row_end]

row_begin nmos_switches 0 $y 3
foreach path {l r} {
    mos xss_n_$path sg13_lv_nmos 2 0.13 1 sn_$path gate_$path tn vss
    mos xsd_n_${path}_p sg13_lv_nmos 2 0.13 1 dn_${path}_p drain_$path kn_n vss
    mos xsd_n_${path}_n sg13_lv_nmos 2 0.13 1 dn_${path}_n drain_$path kn_p vss
    mos xpk_n_${path}_s sg13_lv_pmos 1 0.13 1 sn_$path park_${path}_b vdd vdd
    mos xpk_n_${path}_p sg13_lv_pmos 1 0.13 1 dn_${path}_p park_${path}_b vdd vdd
    mos xpk_n_${path}_n sg13_lv_pmos 1 0.13 1 dn_${path}_n park_${path}_b vdd vdd
}
set y [row_end]

foreach path {l r} {
    set nmos_$path [dict create s sn_$path a dn_${path}_p b dn_${path}_n gtop gnp gbottom gnn]
    set pmos_$path [dict create s sp_$path a dp_${path}_p b dp_${path}_n gtop gpp gbottom gpn]
}
set y [well_array sg13_hv_nmos 0 $y [list [list $nmos_l $nmos_r] [list $nmos_r $nmos_l]] 1]

# The replicas run at the input devices' current density, so they sit between the two arrays.
row_begin replicas 0 [expr {$y + 1.0}] 3
mos xrn_tail sg13_lv_nmos 4 2 1 rep_tn vbn vss vss
mos xrn_in sg13_hv_nmos 10 1 3 vdd rep_bn rep_tn rep_tn 1
mos xrp_in sg13_hv_pmos 10 1 3 vss rep_bp rep_tp rep_tp
mos xrp_tail sg13_lv_pmos 8 2 1 rep_tp ibias vdd vdd
set y [row_end]

set y [well_array sg13_hv_pmos 0 [expr {$y + 1.0}] [list [list $pmos_l $pmos_r] [list $pmos_r $pmos_l]] 0]

row_begin pmos_switches 0 [expr {$y + 2.0}] 3
foreach path {l r} {
    mos xss_p_$path sg13_lv_pmos 4 0.13 1 sp_$path gate_${path}_b tp vdd
    mos xsd_p_${path}_p sg13_lv_pmos 4 0.13 1 dp_${path}_p drain_${path}_b kp_n vdd
    mos xsd_p_${path}_n sg13_lv_pmos 4 0.13 1 dp_${path}_n drain_${path}_b kp_p vdd
    mos xpk_p_${path}_s sg13_lv_nmos 1 0.13 1 sp_$path park_$path vss vss
    mos xpk_p_${path}_p sg13_lv_nmos 1 0.13 1 dp_${path}_p park_$path vss vss
    mos xpk_p_${path}_n sg13_lv_nmos 1 0.13 1 dp_${path}_n park_$path vss vss
}
set y [row_end]

row_begin pmos_tails 0 $y 3
mos xtail_p sg13_lv_pmos 8 2 6 tp ibias vdd vdd
mos xcp_n sg13_lv_pmos 5 0.5 4 outn vbcp kp_n vdd
mos xcp_p sg13_lv_pmos 5 0.5 4 outp vbcp kp_p vdd
set y [row_end]

# BIAS CHAIN AND LEVEL SHIFTERS
# Kept apart from the stage, in a column of its own to the right of the spines, so that it can
# be redrawn on its own.

set xright [expr {$xmax + 4.0 + $spine_count * $pitch}]
set y 0

row_begin bias $xright $y 5
mos xbias sg13_lv_pmos 8 2 1 ibias ibias vdd vdd
mos xbn_src sg13_lv_pmos 8 2 1 vbn ibias vdd vdd
mos xbn sg13_lv_nmos 4 2 1 vbn vbn vss vss
mos xbc_src sg13_lv_pmos 8 20 1 vbn_cmfb ibias vdd vdd
mos xbc sg13_lv_nmos 1 8 2 vbn_cmfb vbn_cmfb vss vss
mos xsmall_src sg13_lv_pmos 8 20 1 small ibias vdd vdd
mos xsmall sg13_lv_nmos 1 16 2 small small vss vss
mos xfcn_src sg13_lv_pmos 0.8 2 1 vbcn ibias vdd vdd
mos xfcn sg13_lv_pmos 1 4 1 vss tn vbcn vbcn
mos xfcp sg13_lv_nmos 0.15 26 1 vdd tp vbcp vss
mos xfcp_snk sg13_lv_nmos 1 16 2 vbcp small vss vss
mos xbm_snk sg13_lv_nmos 1 16 2 bm_x small vss vss
mos xbm_cas sg13_hv_nmos 1 1 1 vbm vdd bm_x vss
mos xbm sg13_hv_pmos 4 8 1 vbm vbm vmic vmic
set y [row_end]

row_begin shifters_and_targets $xright $y 5
mos xs1_src_p sg13_hv_pmos 2 8 1 ap vbm vmic vmic
mos xs1_p sg13_hv_pmos 8 4 1 vss inp ap ap
mos xs1_src_n sg13_hv_pmos 2 8 1 an vbm vmic vmic
mos xs1_n sg13_hv_pmos 8 4 1 vss inn an an
mos xtn_src sg13_lv_pmos 8 8 1 tn_ref ibias vdd vdd
mos xtn_diode sg13_lv_nmos 3 0.2 1 tn_ref tn_ref vss vss
mos xtn_follow sg13_lv_nmos 5 1 6 vdd tn_ref target_n vss
mos xtn_snk sg13_lv_nmos 1 16 1 target_n small vss vss
mos xtp_snk sg13_lv_nmos 1 16 7 tp_ref small vss vss
mos xtp_diode sg13_lv_pmos 0.6 1 1 tp_ref tp_ref vdd vdd
mos xtp_follow sg13_lv_pmos 5 2 16 vss tp_ref target_p vdd
set y [row_end]

row_begin servos $xright $y 5
mos xsn_sense sg13_lv_pmos 4 4 1 servo_n_mirror rep_tn servo_n_tail vdd
mos xsn_ref sg13_lv_pmos 4 4 1 servo_n_out target_n servo_n_tail vdd
mos xsn_diode sg13_lv_nmos 1 32 1 servo_n_mirror servo_n_mirror vss vss
mos xsn_mirror sg13_lv_nmos 1 32 1 servo_n_out servo_n_mirror vss vss
mos xsp_ref sg13_lv_pmos 2 16 1 servo_p_mirror target_p servo_p_tail servo_p_tail
mos xsp_sense sg13_lv_pmos 2 16 1 servo_p_out rep_tp servo_p_tail servo_p_tail
mos xsp_diode_cas sg13_lv_nmos 1 32 1 servo_p_mirror servo_p_mirror servo_p_low vss
mos xsp_mirror_cas sg13_lv_nmos 1 32 1 servo_p_out servo_p_mirror servo_p_out_low vss
mos xsp_diode sg13_lv_nmos 1 32 1 servo_p_low servo_p_low vss vss
mos xsp_mirror sg13_lv_nmos 1 32 1 servo_p_out_low servo_p_low vss vss
set y [row_end]

# The PMOS-gate followers sit on their own sources, each in an isolated p-well. Each row also
# holds one group of sinks with the diode or servo line that they copy.
row_begin follower_pp $xright $y 5
mos xs2_p_p sg13_lv_nmos 0.5 160 1 vdd ap bpp bpp 1
mos xs2_n_p_snk sg13_lv_nmos 1 20 1 bnp servo_n_in vss vss
mos xrn_snk sg13_lv_nmos 1 20 2 rep_bn servo_n_in vss vss
mos xs2_n_n_snk sg13_lv_nmos 1 20 1 bnn servo_n_in vss vss
set y [row_end]

row_begin follower_pn $xright $y 5
mos xs2_p_n sg13_lv_nmos 0.5 160 1 vdd an bpn bpn 1
mos xs2_p_p_snk sg13_lv_nmos 8 16 1 bpp level_p vss vss
mos xlp_diode sg13_lv_nmos 8 16 4 level_p level_p vss vss
mos xrp_snk sg13_lv_nmos 8 16 2 rep_bp level_p vss vss
mos xs2_p_n_snk sg13_lv_nmos 8 16 1 bpn level_p vss vss
set y [row_end]

row_begin replica_followers_p $xright $y 5
mos xrp_p sg13_lv_nmos 0.5 160 1 vdd ap rep_bp rep_bp 1
mos xrn_p sg13_lv_nmos 0.5 55 1 vdd ap rep_bn vss
mos xs2_n_p sg13_lv_nmos 0.5 55 1 vdd ap bnp vss
set y [row_end]

row_begin replica_followers_n $xright $y 5
mos xrp_n sg13_lv_nmos 0.5 160 1 vdd an rep_bp rep_bp 1
mos xrn_n sg13_lv_nmos 0.5 55 1 vdd an rep_bn vss
mos xs2_n_n sg13_lv_nmos 0.5 55 1 vdd an bnn vss
set y [row_end]

# The kit's generator stops at 30 um a side, so each square over 30 um is drawn as four equal
# capacitors in parallel.
row_begin capacitors $xright $y 5
for {set k 0} {$k < 4} {incr k} {mim xdec_p_$k 18.25 18.25 vdd ibias}
for {set k 0} {$k < 4} {incr k} {mim xdec_n_$k 18.25 18.25 vbn vss}
for {set k 0} {$k < 4} {incr k} {mim xsn_comp_$k 18.25 18.25 servo_n_out vss}
mim xdec_cp 18.3 18.3 vdd vbcp
set y [row_end]

row_begin capacitors_and_sources $xright $y 5
mim xdec_cn 18.3 18.3 vbcn vss
for {set k 0} {$k < 8} {incr k} {mim xsp_comp_$k 22.34 22.34 servo_p_out vss}
mos xtp_src sg13_lv_pmos 8 40 1 target_p ibias vdd vdd
mos xlp_src sg13_lv_pmos 4 32 3 level_p servo_p_in vdd vdd
mos xsn_tail sg13_lv_pmos 2 20 1 servo_n_tail ibias vdd vdd
mos xsp_tail sg13_hv_pmos 4 16 1 servo_p_tail vbm vmic vmic
set y [row_end]

# SPINES

set xspine [expr {$xmax + 2.0}]
set spines [dict create]
foreach item $straps {
    lassign $item net ytrack xlow xhigh layer
    if {![dict exists $spines $net]} {
        dict set spines $net [list $xspine $ytrack $ytrack]
        set xspine [expr {$xspine + $pitch}]
    }
    lassign [dict get $spines $net] x low high
    dict set spines $net [list $x [expr {min($low, $ytrack)}] [expr {max($high, $ytrack)}]]
    hwire m$layer $ytrack [expr {min($xlow, $x)}] [expr {max($xhigh, $x)}]
    if {$layer == 3} {stack $x $ytrack 3 4} else {stack $x $ytrack 4 5}
}
if {$xspine > $xright - 1.0} {error "[dict size $spines] spines do not fit between the columns"}
dict for {net spine} $spines {
    lassign $spine x low high
    vwire m4 $x $low [expr {$high + 1.0}]
}

# PORT LABELS

foreach port {vdd vss vmic ibias vbn_cmfb inp inn gnp gnn gpp gpn bnp bnn bpp bpn outp outn vcmfb
              servo_n_out servo_n_in servo_p_out servo_p_in
              park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b
              sn_l sn_r sp_l sp_r rep_bp rep_tn} {
    lassign [dict get $spines $port] x low high
    square m4 $x [expr {$high + 0.8}] 0.3
    label $port c metal4
}

select top cell
puts "EXTENT [box values]"
gds write inamp.gds
quit -noprompt
