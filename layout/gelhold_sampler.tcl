# BOOTSWITCH DEVICE SIZES
# total width (um), length (um) and finger count of every device of gelhold_bootswitch
set size(XMS)    {20  0.13 2}
set size(XMWON)  {2   0.13 1}
set size(XMWOFF) {1   0.13 1}
set size(XCB)    {41  41}
set size(XMBIN)  {4   0.13 1}
set size(XMBST)  {2   0.13 1}
set size(XMBOFF) {2   0.13 1}
set size(XMCHG)  {1   0.45 1}
set size(XMTG)   {14  0.45 2}
set size(XMOFFC) {6   0.45 1}
set size(XMOFF)  {6   0.13 1}

# BOOTSWITCH DEVICE TYPES
set kind(XMOFFC) sg13_hv_nmos

# SAMPLER DEVICE SIZES
set unit_cap 20.36
set hold_cap 31.6
set size(XMRP) {4 0.13 1}
set size(XMEN) {4 1 1}
set size(XMEP) {8 1 1}

set out_dir build/layout

# GEOMETRY HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# square via stack between two metal levels (1 is Metal1, 6 TopMetal1, 7 TopMetal2)
proc stack {x y from to {half 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        set h $half
        if {$level == 5} {set h [expr {max($half, 0.45)}]}
        if {$level == 6} {set h [expr {max($half, 1.0)}]}
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc metal_name {level} {
    return [lindex {none m1 m2 m3 m4 m5 m6 m7} $level]
}

# horizontal and vertical wires on a metal level, given the centre line and the width
proc hwire {level x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect [metal_name $level] $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {level x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect [metal_name $level] [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc pin {name level x0 y0 x1 y1} {
    rect [metal_name $level] $x0 $y0 $x1 $y1
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    label $name c [metal_name $level]
    port make
}

# DEVICE GENERATOR CELLS
# The kit's generator centres each device on its origin, with the diffusion 0.095 um below
# centre when only the top gate contact is drawn; rows align the diffusion bottoms at y = 0.
proc device_cell {type wf l nf} {
    global device_cells
    set key "$type $wf $l $nf"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sg13g2::$type w $wf l $l nf $nf \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}]]
    }
    return $device_cells($key)
}

proc is_hv {type} {return [string match *_hv_* $type]}

# ROW BUILDER
# A row places MOS devices side by side with their diffusion bottoms at y = 0, in groups that
# share a bulk. Drains are strapped on Metal2, sources on Metal1 below the gates, and every
# terminal rises on Metal3 to a horizontal Metal2 track of its net above the row.
#   devices: {name type w l nf drain gate source group} ...
#   groups:  {name style bulk} ... with style sub, nwell or iso
proc build_row {cell devices groups x_start track_base track_pitch track_order {extra {}} {pad 0}} {
    global row_tracks row_box
    array unset risers
    set obstacles {}
    array set group_style {}
    foreach group $groups {
        lassign $group gname style
        set group_style($gname) $style
    }

    foreach dev $devices {
        lassign $dev name type wtot l nf
        set wf [expr {double($wtot) / $nf}]
        set cellname($name) [device_cell $type $wf $l $nf]
    }
    if {![cellname list exists $cell]} {cellname create $cell}
    load $cell

    set x $x_start
    set group_prev ""
    set riser_pitch 0.62
    foreach dev $devices {
        lassign $dev name type wtot l nf drain gate source gname
        set wf [expr {double($wtot) / $nf}]
        set pitch [expr {$l + 0.38}]
        set col_half [expr {[is_hv $type] ? 0.15 : 0.13}]

        # group margins
        if {$gname ne $group_prev} {
            if {$group_prev ne ""} {
                set x [expr {$x + [group_margin $group_style($group_prev)]}]
                set group_x1($group_prev) $x_last
            }
            set x [expr {$x + [group_margin $group_style($gname)]}]
            set group_x0($gname) $x
            set x [expr {$x + 0.36}]
            set group_prev $gname
        }

        # gate riser at the left, source riser at the right
        set x_gate [expr {$x + 0.62}]
        set x0 [expr {$x_gate + $riser_pitch + $col_half}]
        set xn [expr {$x0 + $nf * $pitch}]
        set x_source [expr {$xn + $col_half + $riser_pitch}]
        set x_last [expr {$x_source + 0.18}]

        set xc [expr {($x0 + $xn) / 2.0}]
        set yc [expr {$wf / 2.0 + 0.095}]
        box values [snap $xc] [snap $yc] [snap $xc] [snap $yc]
        getcell $cellname($name) child 0 0 parent [snap $xc] [snap $yc]

        lappend group_devices($gname) [list $x0 $xn $wf $type]
        lappend obstacles [list [expr {$x_gate - 0.3}] [expr {$x_gate + 0.3}] $wf $gate]
        lappend obstacles [list [expr {$x0 - 0.5}] [expr {$x_source + 0.3}] $wf {}]

        # gate
        set y_gate [expr {$wf + 0.22}]
        hwire 1 [expr {$x_gate - 0.18}] $xc $y_gate 0.16
        stack $x_gate $y_gate 1 3
        lappend risers($gate) [list $x_gate $y_gate]

        # drains
        set y_drain [expr {$wf / 2.0}]
        set drain_h [expr {min(0.2, $wf / 2.0 - 0.1)}]
        set strap_half [expr {max($col_half, 0.2)}]
        hwire 2 [expr {$x0 - $strap_half}] [expr {$x0 + ($nf - $nf % 2) * $pitch + $strap_half}] $y_drain 0.4
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xk [expr {$x0 + $k * $pitch}]
            rect via1 [expr {$xk - $col_half}] [expr {$y_drain - $drain_h}] [expr {$xk + $col_half}] [expr {$y_drain + $drain_h}]
        }
        rect via2 [expr {$x0 - 0.18}] [expr {$y_drain - 0.18}] [expr {$x0 + 0.18}] [expr {$y_drain + 0.18}]
        lappend risers($drain) [list $x0 $y_drain]

        # sources
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xk [expr {$x0 + $k * $pitch}]
            rect m1 [expr {$xk - $col_half}] -0.45 [expr {$xk + $col_half}] 0.2
        }
        hwire 1 [expr {$x0 + $pitch - $col_half}] $x_source -0.3 0.3
        stack $x_source -0.3 1 3
        lappend risers($source) [list $x_source -0.3]

        set x $x_last
    }
    set x [expr {$x + [group_margin $group_style($group_prev)]}]
    set group_x1($group_prev) $x_last
    set x_end [expr {$x + $pad}]

    # bulk ties and wells
    foreach group $groups {
        lassign $group gname style bulk
        set gx0 $group_x0($gname)
        set gx1 $group_x1($gname)
        set top 0
        set hv 0
        foreach d $group_devices($gname) {
            lassign $d x0 xn wf type
            set top [expr {max($top, $wf)}]
            if {[is_hv $type]} {set hv 1}
        }
        if {$style eq "nwell"} {
            set tap [expr {$hv ? "hvnsd" : "nsd"}]
            set tapc [expr {$hv ? "hvnsc" : "nsc"}]
        } else {
            set tap [expr {$hv ? "hvpsd" : "psd"}]
            set tapc [expr {$hv ? "hvpsc" : "psc"}]
        }
        foreach d $group_devices($gname) {
            lassign $d x0 xn wf type
            rect $tap [expr {$x0 - 0.15}] -1.15 [expr {$xn + 0.15}] -0.65
            rect $tapc [expr {$x0 - 0.08}] -1.08 [expr {$xn + 0.08}] -0.72
        }
        set x_tie [expr {$gx0 + 0.18}]
        hwire 1 [expr {$x_tie - 0.2}] [expr {$gx1 - 0.62}] -0.9 0.36
        stack $x_tie -0.9 1 3
        lappend risers($bulk) [list $x_tie -0.9]

        set well_x0 [expr {$gx0 + 0.62}]
        set well_x1 [expr {$gx1 - 0.62}]
        if {$style eq "nwell"} {
            set margin [expr {$hv ? 0.7 : 0.4}]
            rect nwell [expr {$well_x0 - $margin}] [expr {-1.15 - $margin}] [expr {$well_x1 + $margin}] [expr {$top + 0.5}]
        } elseif {$style eq "iso"} {
            # isolated p-well: nBuLay 1.6 um around the diffusions, n-well ring at VDD over its edge
            set dn_x0 [expr {$well_x0 - 1.6}]
            set dn_x1 [expr {$well_x1 + 1.6}]
            set dn_y0 [expr {-1.15 - 1.6}]
            set dn_y1 [expr {$top + 1.6}]
            rect dnwell $dn_x0 $dn_y0 $dn_x1 $dn_y1
            draw_ring $dn_x0 $dn_y0 $dn_x1 $dn_y1
            set tap_y [expr {$dn_y1 - 0.3}]
            rect nsd [expr {$dn_x0 + 0.5}] [expr {$tap_y - 0.25}] [expr {$dn_x1 + 0.2}] [expr {$tap_y + 0.25}]
            rect nsc [expr {$dn_x0 + 0.57}] [expr {$tap_y - 0.18}] [expr {$dn_x1 + 0.13}] [expr {$tap_y + 0.18}]
            set x_ring [expr {$dn_x1 - 0.05}]
            stack $x_ring $tap_y 1 3
            lappend obstacles [list [expr {$x_ring - 0.3}] [expr {$x_ring + 0.3}] [expr {$tap_y - 0.22}] VDD]
            lappend risers(VDD) [list $x_ring $tap_y]
        }
    }

    # Metal4 drops: each moves to the nearest x that is clear of every riser
    set taken {}
    foreach net [array names risers] {
        foreach point $risers($net) {lappend taken [lindex $point 0]}
    }
    global row_drop_x
    array unset row_drop_x
    set resolved {}
    foreach point $extra {
        lassign $point extra_net px
        set step 0
        while {1} {
            set candidate [expr {$px + (($step % 2) ? 1 : -1) * ($step / 2) * 0.1}]
            set clear 1
            foreach t [concat $taken [array get row_drop_x]] {
                if {[string is double -strict $t] && abs($t - $candidate) < 0.8} {set clear 0; break}
            }
            if {$clear} break
            incr step
        }
        set row_drop_x($extra_net) [snap $candidate]
        lappend resolved [list $extra_net [snap $candidate]]
    }
    set extra $resolved

    # tracks
    # A local track sits 1 um above the tallest device under its own span, so the short devices
    # beside the 10 um switch fingers keep short risers. It may pass below a gate contact of its
    # own net. A global track clears every device and every local track.
    set tallest 0
    foreach dev $devices {
        lassign $dev name type wtot l nf
        set tallest [expr {max($tallest, double($wtot) / $nf)}]
    }
    set placed {}
    array unset row_tracks
    foreach entry $track_order {
        lassign $entry net width
        if {$width eq ""} {set width 0.36}
        if {![info exists risers($net)]} {
            error "row $cell: net $net has no terminal"
        }
        set xs {}
        foreach point $risers($net) {lappend xs [lindex $point 0]}
        foreach point $extra {
            lassign $point extra_net px
            if {$extra_net eq $net} {lappend xs $px}
        }
        set local [expr {[lsearch -exact [lindex $entry 2] local] >= 0}]
        if {$local} {
            set tx0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
            set tx1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        } else {
            set tx0 [expr {min([tcl::mathfunc::min {*}$xs] - 0.18, $x_start)}]
            set tx1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.18, $x_end)}]
        }

        set bottom [expr {max($track_base, $tallest + 1.0)}]
        if {$local} {
            set bottom $track_base
            foreach obstacle $obstacles {
                lassign $obstacle ox0 ox1 height owner
                if {$owner ne $net && $ox1 > $tx0 && $ox0 < $tx1} {
                    set bottom [expr {max($bottom, $height + 1.0)}]
                }
            }
        }
        foreach track $placed {
            lassign $track px0 px1 top
            if {$px1 > $tx0 - 0.5 && $px0 < $tx1 + 0.5} {
                set bottom [expr {max($bottom, $top + $track_pitch)}]
            }
        }
        set y [expr {$bottom + $width / 2.0}]

        foreach point $risers($net) {
            lassign $point px py
            vwire 3 $px [expr {$py - 0.18}] [expr {$y + 0.18}] 0.3
            stack $px $y 2 3
        }
        foreach point $extra {
            lassign $point extra_net px
            if {$extra_net eq $net} {stack $px $y 2 4}
        }
        hwire 2 $tx0 $tx1 $y $width
        set row_tracks($net) [list $y $width $tx0 $tx1]
        lappend placed [list $tx0 $tx1 [expr {$y + $width / 2.0}]]
    }
    set y [expr {max($track_base, $tallest + 1.0)}]
    foreach track $placed {set y [expr {max($y, [lindex $track 2] + $track_pitch)}]}
    set row_box($cell) [list $x_start $y $x_end]
    return $y
}

proc group_margin {style} {
    switch $style {
        iso {return 4.2}
        nwell {return 1.6}
        default {return 0.8}
    }
}

# n-well ring over the nBuLay edge, 0.9 um inside and 0.5 um outside
proc draw_ring {x0 y0 x1 y1} {
    set inside 0.9
    set outside 0.5
    rect nwell [expr {$x0 - $outside}] [expr {$y0 - $outside}] [expr {$x1 + $outside}] [expr {$y0 + $inside}]
    rect nwell [expr {$x0 - $outside}] [expr {$y1 - $inside}] [expr {$x1 + $outside}] [expr {$y1 + $outside}]
    rect nwell [expr {$x0 - $outside}] [expr {$y0 - $outside}] [expr {$x0 + $inside}] [expr {$y1 + $outside}]
    rect nwell [expr {$x1 - $inside}] [expr {$y0 - $outside}] [expr {$x1 + $outside}] [expr {$y1 + $outside}]
}

# BOOTSWITCH

proc dev {name type drain gate source group} {
    global size
    lassign $size($name) w l nf
    return [list $name $type $w $l $nf $drain $gate $source $group]
}

# the devices on GATE stand together, so the boosted nets stay short
set boot_devices [list \
    [dev XMOFF  sg13_lv_nmos MIDDLE CKB VSS sub] \
    [dev XMOFFC $kind(XMOFFC) GATE VDD MIDDLE subhv] \
    [dev XMTG   sg13_hv_pmos GATE CKB TOP top] \
    [dev XMCHG  sg13_hv_pmos VDD GATE TOP top] \
    [dev XMBIN  sg13_lv_nmos BOTTOM GATE IN iso] \
    [dev XMWON  sg13_lv_nmos WELL GATE IN iso] \
    [dev XMS    sg13_lv_nmos OUT GATE IN iso] \
    [dev XMWOFF sg13_lv_nmos WELL CKB VSS sub2] \
    [dev XMBST  sg13_lv_nmos BOTTOM CK IN sub2] \
    [dev XMBOFF sg13_lv_nmos BOTTOM CKB VSS sub2]]
set boot_groups {
    {sub sub VSS} {subhv sub VSS} {top nwell TOP} {iso iso WELL} {sub2 sub VSS}
}

# boost capacitor below the row, with its plates brought up on Metal4
lassign $size(XCB) cb_w cb_l
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cb_w l $cb_l]
set cb_half [expr {$cb_w / 2.0 + 0.6}]
set cb_x [expr {$cb_half + 1.0}]
set cb_y [expr {-4.5 - $cb_half}]
set x_top_plate [expr {$cb_x - 2.0}] ;# next to the pass PMOS, so TOP stays short
set x_bottom_plate [expr {$cb_x + 16.0}]

set boot_tracks {
    {GATE 0.36 local} {TOP 0.36 local} {MIDDLE 0.36 local}
    {BOTTOM 0.36 local} {WELL 0.36 local} {CK} {VDD 0.6} {CKB} {VSS 0.6} {IN 1.0} {OUT 1.0}
}
build_row gelhold_bootswitch $boot_devices $boot_groups 0 5.0 0.4 $boot_tracks \
    [list [list TOP $x_top_plate] [list BOTTOM $x_bottom_plate]]
load gelhold_bootswitch
set x_top_plate $row_drop_x(TOP)
set x_bottom_plate $row_drop_x(BOTTOM)
box values [snap $cb_x] [snap $cb_y] [snap $cb_x] [snap $cb_y]
getcell $cap_cell child 0 0 parent [snap $cb_x] [snap $cb_y]

# top plate: TopMetal1 tab to a Metal5 island above the bottom plate
set cb_top [expr {$cb_y + $cb_half}]
rect m6 [expr {$x_top_plate - 1.0}] [expr {$cb_top - 3.0}] [expr {$x_top_plate + 1.0}] [expr {$cb_top + 2.6}]
rect m5 [expr {$x_top_plate - 0.8}] [expr {$cb_top + 1.0}] [expr {$x_top_plate + 0.8}] [expr {$cb_top + 2.6}]
stack $x_top_plate [expr {$cb_top + 1.8}] 5 6
stack $x_top_plate [expr {$cb_top + 1.8}] 4 5
vwire 4 $x_top_plate [expr {$cb_top + 1.6}] [lindex $row_tracks(TOP) 0] 0.5
# bottom plate
stack $x_bottom_plate [expr {$cb_top - 1.0}] 4 5
vwire 4 $x_bottom_plate [expr {$cb_top - 1.2}] [lindex $row_tracks(BOTTOM) 0] 0.5

# ports at the outer end of their tracks, OUT at the inner end
foreach net {IN CK CKB VDD VSS OUT} {
    lassign $row_tracks($net) y width tx0 tx1
    set h [expr {$width / 2.0}]
    if {$net eq "OUT"} {
        pin $net 2 [expr {$tx1 - 1.0}] [expr {$y - $h}] $tx1 [expr {$y + $h}]
    } else {
        pin $net 2 $tx0 [expr {$y - $h}] [expr {$tx0 + 1.0}] [expr {$y + $h}]
    }
}

array set boot_tracks_at [array get row_tracks]
set boot_box $row_box(gelhold_bootswitch)
set boot_bottom [expr {$cb_y - $cb_half}]

# X RESET SWITCH
# One reset switch drawn as its own row and placed twice, mirrored about the axis, so that
# both X nodes see the same wires. Its X track ends in a via stack up to the X strap.
set strap_x 2.0
set reset_devices [list [list XMRP sg13_lv_nmos {*}$size(XMRP) X PH1E VX sub]]
set reset_pad 4.0
build_row gelhold_reset $reset_devices {{sub sub VSS}} 0 3.0 0.4 \
    {{X 0.36 local} {PH1E} {VX} {VSS 0.6}} {} $reset_pad
set reset_width [lindex $row_box(gelhold_reset) 2]
array set reset_tracks [array get row_tracks]
lassign $reset_tracks(X) reset_x_y
load gelhold_reset
set x_drop [expr {$reset_width - $strap_x}]
hwire 2 [lindex $reset_tracks(X) 3] $x_drop $reset_x_y 0.36
stack $x_drop $reset_x_y 2 7

# OUTPUT EQUALISER
set equaliser_devices [list \
    [list XMEN sg13_lv_nmos {*}$size(XMEN) OUTP PH1 OUTN sub] \
    [list XMEP sg13_lv_pmos {*}$size(XMEP) OUTP PH1B OUTN well]]
build_row gelhold_equaliser $equaliser_devices {{sub sub VSS} {well nwell VDD}} 0 3.0 1.2 \
    {{OUTP 0.6} {OUTN 0.6} {VSS 0.6} {PH1} {VDD 0.6} {PH1B}}
set equaliser_width [lindex $row_box(gelhold_equaliser) 2]
array set equaliser_tracks [array get row_tracks]

# CAPACITOR ARRAY
# 6 x 4 grid on a 26 um by 30 um pitch: a 2 x 4 core (P N N P over N P P N) in a ring of dummies.
# Top plates (TopMetal1) of the outer units join on buses above and below the core, the inner
# pairs join across the axis, and a TopMetal2 strap on each side of the axis ties the two.
# Bottom plates (Metal5) join on two tracks in the middle channel, crossing under on Metal4.
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_cap l $unit_cap]
cellname create gelhold_caparray
load gelhold_caparray
set pitch 26.0
set pitch_y 30.0
set plate_m5 [expr {$unit_cap / 2.0 + 0.6}]
set plate_tm1 [expr {$unit_cap / 2.0 - 0.2}]
proc unit_x {c} {global pitch; return [expr {($c - 2.5) * $pitch}]}
proc unit_y {r} {global pitch_y; return [expr {($r - 1.5) * $pitch_y}]}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [unit_x $c]
        set y [unit_y $r]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        getcell $unit_cell child 0 0 parent [snap $x] [snap $y]
    }
}

# dummies: plates shorted through a tab on the outer side, joined around the ring
set ring {}
for {set c 0} {$c < 6} {incr c} {lappend ring [list $c 0]}
for {set r 1} {$r < 4} {incr r} {lappend ring [list 5 $r]}
for {set c 4} {$c >= 0} {incr c -1} {lappend ring [list $c 3]}
for {set r 2} {$r >= 1} {incr r -1} {lappend ring [list 0 $r]}
foreach unit $ring {
    lassign $unit c r
    set x [unit_x $c]
    set y [unit_y $r]
    if {$r == 0} {set dir {0 -1}} elseif {$r == 3} {set dir {0 1}} elseif {$c == 0} {set dir {-1 0}} else {set dir {1 0}}
    lassign $dir dx dy
    set tab_end [expr {$plate_m5 + 3.0}]
    set tx [expr {$x + $dx * ($tab_end - 1.0)}]
    set ty [expr {$y + $dy * ($tab_end - 1.0)}]
    if {$dx == 0} {
        rect m5 [expr {$x - 1.5}] $y [expr {$x + 1.5}] [expr {$y + $dy * $tab_end}]
        rect m6 [expr {$x - 1.0}] [expr {$y + $dy * ($plate_tm1 - 1.0)}] [expr {$x + 1.0}] [expr {$y + $dy * $tab_end}]
    } else {
        rect m5 $x [expr {$y - 1.5}] [expr {$x + $dx * $tab_end}] [expr {$y + 1.5}]
        rect m6 [expr {$x + $dx * ($plate_tm1 - 1.0)}] [expr {$y - 1.0}] [expr {$x + $dx * $tab_end}] [expr {$y + 1.0}]
    }
    stack $tx $ty 5 6
}
set count [llength $ring]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $ring $i] c0 r0
    lassign [lindex $ring [expr {($i + 1) % $count}]] c1 r1
    set x0 [unit_x $c0]; set y0 [unit_y $r0]
    set x1 [unit_x $c1]; set y1 [unit_y $r1]
    if {$y0 == $y1} {
        rect m6 $x0 [expr {$y0 - 1.0}] $x1 [expr {$y0 + 1.0}]
    } else {
        rect m6 [expr {$x0 - 1.0}] $y0 [expr {$x0 + 1.0}] $y1
    }
    # the Metal5 ring stays open where the bottom-plate tracks leave the array
    if {$c0 == $c1 && min($r0, $r1) == 1} continue
    if {$y0 == $y1} {
        rect m5 $x0 [expr {$y0 - 1.5}] $x1 [expr {$y0 + 1.5}]
    } else {
        rect m5 [expr {$x0 - 1.5}] $y0 [expr {$x0 + 1.5}] $y1
    }
}

# top plates
set bus_y [expr {$pitch_y}]
set inner [expr {$pitch / 2.0 - $plate_tm1 + 0.1}]
hwire 6 [expr {[unit_x 1] - 1.0}] [expr {[unit_x 4] + 1.0}] $bus_y 2.0
hwire 6 [expr {[unit_x 1] - 1.0}] [expr {[unit_x 4] + 1.0}] [expr {-$bus_y}] 2.0
foreach c {1 4} {
    vwire 6 [unit_x $c] [expr {[unit_y 2] + $plate_tm1 - 0.1}] $bus_y 2.0
    vwire 6 [unit_x $c] [expr {[unit_y 1] - $plate_tm1 + 0.1}] [expr {-$bus_y}] 2.0
}
rect m6 [expr {-$inner}] [expr {[unit_y 1] - 10.0}] $inner [expr {[unit_y 1] + 10.0}]
rect m6 [expr {-$inner}] [expr {[unit_y 2] - 10.0}] $inner [expr {[unit_y 2] + 10.0}]
set strap_top [expr {[unit_y 3] + $plate_m5 + 4.0}]
vwire 7 [expr {-$strap_x}] [expr {-$bus_y - 1.0}] $strap_top 2.0
vwire 7 $strap_x [expr {-$bus_y - 1.0}] $strap_top 2.0
stack [expr {-$strap_x}] [unit_y 1] 6 7
stack [expr {-$strap_x}] $bus_y 6 7
stack $strap_x [unit_y 2] 6 7
stack $strap_x [expr {-$bus_y}] 6 7

# bottom plates
set gap_m5 [expr {$pitch_y / 2.0 - $plate_m5}]
set array_edge [expr {[unit_x 5] + $plate_m5}]
rect m5 [expr {-$gap_m5 - 0.1}] [expr {[unit_y 1] - $plate_m5}] [expr {$gap_m5 + 0.1}] [expr {[unit_y 1] + $plate_m5}]
rect m5 [expr {-$gap_m5 - 0.1}] [expr {[unit_y 2] - $plate_m5}] [expr {$gap_m5 + 0.1}] [expr {[unit_y 2] + $plate_m5}]
hwire 5 [expr {-$array_edge - 6.0}] [expr {[unit_x 4] + 1.0}] 1.0 1.0
hwire 5 [expr {[unit_x 1] - 1.0}] [expr {$array_edge + 6.0}] -1.0 1.0
foreach c {1 4} {
    vwire 5 [unit_x $c] 0.5 [expr {$gap_m5 + 0.1}] 2.0
    vwire 5 [unit_x $c] [expr {-$gap_m5 - 0.1}] -0.5 2.0
}
vwire 4 -1.0 [expr {-$gap_m5 - 1.2}] 1.2 0.6
stack -1.0 [expr {-$gap_m5 - 1.0}] 4 5
stack -1.0 1.0 4 5
vwire 4 1.0 -1.2 [expr {$gap_m5 + 1.2}] 0.6
stack 1.0 -1.0 4 5
stack 1.0 [expr {$gap_m5 + 1.0}] 4 5

# ring to VSS below the array
set ring_tie_y [unit_y 0]
set array_bottom [expr {[unit_y 0] - $plate_m5 - 3.0}]
set array_top [expr {[unit_y 3] + $plate_m5 + 3.0}]

# SAMPLER
cellname create gelhold_sampler
load gelhold_sampler
box values 0 0 0 0
getcell gelhold_caparray child 0 0 parent 0 0

# switch columns
lassign $boot_box boot_x0 boot_top boot_width
set boot_height [expr {$boot_top - $boot_bottom}]
set spine_x [expr {-$array_edge - 7.0}]
set column_x [expr {$spine_x - 1.0 - $boot_width}]
set input_y [expr {$array_top - $boot_top}]
set flip_y [expr {$input_y - $boot_height - 3.0}]
foreach {name side y} [list XBIP -1 $input_y XBFP -1 $flip_y XBIN 1 $input_y XBFN 1 $flip_y] {
    set x [expr {$side * -$column_x}]
    set orient [expr {$side < 0 ? "0" : "h"}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell gelhold_bootswitch $orient child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# outer buses on Metal4, one set on each side
# Complementary clocks never run side by side: each kicks the other through the coupling
# while its own driver is still off, which overstressed the switches' pass-gate devices.
set bus_names {PH1 VDD PH1B PH2 VSS PH2B}
set bus_pitch 3.0
set pin_x [expr {$column_x - 1.5 - [llength $bus_names] * $bus_pitch - 2.0}]
proc bus_x {net side} {
    global bus_names bus_pitch column_x
    set i [lsearch $bus_names $net]
    return [expr {$side * -($column_x - 1.5 - $i * $bus_pitch)}]
}

proc bus_tap {net side y} {
    global bus_ends
    set bx [bus_x $net $side]
    stack $bx $y 2 4
    lappend bus_ends($net,$side) $y
}

# switch tracks: clock and supply to the buses, OUT to the spine, IN to its pin
foreach {side y clock clockb input} [list -1 $input_y PH1 PH1B INP -1 $flip_y PH2 PH2B OUTP \
        1 $input_y PH1 PH1B INN 1 $flip_y PH2 PH2B OUTN] {
    foreach {track net} [list CK $clock CKB $clockb VDD VDD VSS VSS] {
        lassign $boot_tracks_at($track) ty width
        set bx [bus_x $net $side]
        hwire 2 [expr {$side * -$column_x}] [expr {$bx + $side * 0.3}] [expr {$y + $ty}] $width
        bus_tap $net $side [expr {$y + $ty}]
    }
    lassign $boot_tracks_at(IN) ty width
    hwire 2 [expr {$side * -$column_x}] [expr {$side * -$pin_x}] [expr {$y + $ty}] $width
    lassign $boot_tracks_at(OUT) ty width
    hwire 2 [expr {$side * -($column_x + $boot_width)}] [expr {$side * -$spine_x - $side * 0.3}] [expr {$y + $ty}] $width
    stack [expr {$side * -$spine_x}] [expr {$y + $ty}] 2 4
}
lassign $boot_tracks_at(OUT) out_y
foreach side {-1 1} a_y {1.0 -1.0} {
    vwire 4 [expr {$side * -$spine_x}] [expr {$flip_y + $out_y - 0.5}] [expr {$input_y + $out_y + 0.5}] 1.0
    hwire 5 [expr {$side * ($array_edge + 5.0)}] [expr {$side * -($spine_x - 0.5)}] $a_y 1.0
    stack [expr {$side * -$spine_x}] $a_y 4 5
}

# reset switches above the array, X straps up to their tracks
set reset_y [expr {$array_top + 4.0}]
box values [snap -$reset_width] [snap $reset_y] [snap -$reset_width] [snap $reset_y]
getcell gelhold_reset child 0 0 parent [snap -$reset_width] [snap $reset_y]
identify XRESETP
box values [snap $reset_width] [snap $reset_y] [snap $reset_width] [snap $reset_y]
getcell gelhold_reset h child 0 0 parent [snap $reset_width] [snap $reset_y]
identify XRESETN
set x_track_y [expr {$reset_y + $reset_x_y}]
foreach side {-1 1} {
    vwire 7 [expr {$side * $strap_x}] [expr {$strap_top - 1.0}] [expr {$x_track_y + 1.0}] 2.0
    lassign $reset_tracks(VSS) ty width
    hwire 2 [expr {$side * $reset_width}] [expr {[bus_x VSS $side] + $side * 0.3}] [expr {$reset_y + $ty}] $width
    bus_tap VSS $side [expr {$reset_y + $ty}]
}

# equaliser, hold loads and the bottom lines
# The equaliser's tracks and the bottom lines run just below the array, under the flip
# switches' boost capacitors. They stay out from under the array, where they would couple
# to the A plates.
set equaliser_y [expr {$array_bottom - 3.0 - [lindex $equaliser_tracks(PH1B) 0] - 4.0}]
box values [snap [expr {-$equaliser_width / 2.0}]] [snap $equaliser_y] [snap [expr {-$equaliser_width / 2.0}]] [snap $equaliser_y]
getcell gelhold_equaliser child 0 0 parent [snap [expr {-$equaliser_width / 2.0}]] [snap $equaliser_y]
identify XEQ
set left [expr {-$equaliser_width / 2.0}]
set right [expr {$equaliser_width / 2.0}]
foreach net {PH1 PH1B VDD VSS} {
    lassign $equaliser_tracks($net) ty width
    foreach side {-1 1} {
        set bx [bus_x $net $side]
        hwire 2 [expr {$side < 0 ? $left : $right}] [expr {$bx + $side * 0.3}] [expr {$equaliser_y + $ty}] $width
        bus_tap $net $side [expr {$equaliser_y + $ty}]
    }
}
lassign $equaliser_tracks(VSS) vss_y
set vss_y [expr {$equaliser_y + $vss_y}]
set line_y [expr {$equaliser_y + [lindex $equaliser_tracks(PH1B) 0] + 2.0}]
foreach net {PH2 PH2B} {
    hwire 2 [expr {[bus_x $net -1] - 0.3}] [expr {[bus_x $net 1] + 0.3}] $line_y 0.36
    foreach side {-1 1} {bus_tap $net $side $line_y}
    set phase_y($net) $line_y
    set line_y [expr {$line_y + 2.0}]
}
foreach name [array names bus_ends] {
    lassign [split $name ,] net side
    set ys $bus_ends($name)
    vwire 4 [bus_x $net $side] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}] 0.6
}

# ring to VSS, beside the equaliser so that its risers stay clear
set ring_tie_x [expr {$right + 2.0}]
vwire 4 $ring_tie_x [expr {$ring_tie_y + 0.2}] [expr {$vss_y - 0.2}] 0.6
stack $ring_tie_x $vss_y 2 4
stack $ring_tie_x $ring_tie_y 4 5

set hold_cell [magic::gencell_makecell sg13g2::cap_cmim w $hold_cap l $hold_cap]
load gelhold_sampler
set hold_half [expr {$hold_cap / 2.0 + 0.6}]
# hold loads beside the equaliser, their tops just below the OUTP track
set hold_y [expr {$equaliser_y + [lindex $equaliser_tracks(OUTP) 0] - 2.0 - $hold_half}]
foreach side {-1 1} net {OUTP OUTN} {
    set hx [expr {$side * ($right + 6.0 + $hold_half)}]
    box values [snap $hx] [snap $hold_y] [snap $hx] [snap $hold_y]
    getcell $hold_cell child 0 0 parent [snap $hx] [snap $hold_y]
    lassign $equaliser_tracks($net) ty width
    set out_line [expr {$equaliser_y + $ty}]
    hwire 2 [expr {$side < 0 ? $left : $right}] [expr {$side * -$pin_x}] $out_line $width
    rect m6 [expr {$hx - 1.0}] [expr {$hold_y + $hold_half - 3.0}] [expr {$hx + 1.0}] [expr {$out_line + 1.0}]
    stack $hx $out_line 2 6
    set tie_x [expr {$hx - $side * 8.0}]
    vwire 5 $tie_x [expr {$hold_y + $hold_half - 1.0}] [expr {$vss_y + 0.5}] 1.5
    stack $tie_x $vss_y 2 5
    # the output net runs up the outer edge to the flip switch input
    lassign $boot_tracks_at(IN) ty width
    vwire 3 [expr {$side * -$pin_x - $side * 0.5}] $out_line [expr {$flip_y + $ty}] 1.0
    stack [expr {$side * -$pin_x - $side * 0.5}] $out_line 2 3
    stack [expr {$side * -$pin_x - $side * 0.5}] [expr {$flip_y + $ty}] 2 3
}

# PORTS
proc port_at {name level x y {half 0.3}} {
    pin $name $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
lassign $boot_tracks_at(IN) in_y
port_at INP 2 [expr {$pin_x + 0.5}] [expr {$input_y + $in_y}]
port_at INN 2 [expr {-$pin_x - 0.5}] [expr {$input_y + $in_y}]
port_at OUTP 2 [expr {$pin_x + 0.5}] [expr {$flip_y + $in_y}]
port_at OUTN 2 [expr {-$pin_x - 0.5}] [expr {$flip_y + $in_y}]
port_at XP 7 [expr {-$strap_x}] [expr {$x_track_y}] 1.0
port_at XN 7 $strap_x [expr {$x_track_y}] 1.0
port_at PH1E 2 0 [expr {$reset_y + [lindex $reset_tracks(PH1E) 0]}] 0.18
port_at VX 2 0 [expr {$reset_y + [lindex $reset_tracks(VX) 0]}] 0.18
foreach net {PH1 PH1B} {
    port_at $net 2 0 [expr {$equaliser_y + [lindex $equaliser_tracks($net) 0]}] 0.18
}
foreach net {PH2 PH2B} {
    port_at $net 2 0 $phase_y($net) 0.18
}
port_at VDD 4 [bus_x VDD -1] [expr {$equaliser_y + [lindex $equaliser_tracks(VDD) 0]}] 0.3
port_at VSS 4 [bus_x VSS -1] [expr {$equaliser_y + [lindex $equaliser_tracks(VSS) 0]}] 0.3

# WRITE
file mkdir $out_dir
gds write $out_dir/gelhold_sampler.gds
quit -noprompt
