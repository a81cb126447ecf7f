# aac_detect layout

# Sizes
set follower_w 5.0
set follower_l 1.0
set res_w 1.41
set res_l 6.9
set source_w 10.0
set source_l 3.0
set source_fingers 3
set sink_w 10.0
set sink_l 4.0
set sink_fingers 4
set header_w 8.0
set header_l 0.18
set filter_w 0.69
set filter_l 40.0
set filter_cap 12.0

# Floorplan
set follower_pitch [expr {$follower_l + 1.1}]
set follower_shared [expr {$follower_l + 0.29}]
set source_pitch [expr {$source_l + 1.2}]
set sink_pitch [expr {$sink_l + 1.1}]
set res_pitch [expr {$res_w + 0.48}]
set device_top -14.0
set track_pitch 0.8

load aac_detect
units microns
snap internal
drc off

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Vias
# The kit's sky130::via2_draw and via3_draw read the box in internal units and paint nothing
# under units microns, so the vias are painted here.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Stack metal1 to metal4, with enough metal3 for its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Draw a tap strip from diffusion up to metal1
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect $contact $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    if {$metal} {
        rect mcon $x1 $y1 $x2 $y2
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
}

proc port_label {name layer x1 y1 x2 y2 {index 0}} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Place one kit device with its origin at x y
set device_cells [dict create]
proc place {device name x y orient args} {
    global device_cells
    set key [list $device {*}$args]
    if {![dict exists $device_cells $key]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name {*}$args
        dict set device_cells $key [instance list celldef $name]
        select cell $name
        delete
    }
    select clear
    getcell [dict get $device_cells $key] $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Channel offsets of the generated devices when the gate contact is at the bottom
set shift(n) 0.155
set shift(p) 0.18
set gate_gap(n) 0.275
set gate_gap(p) 0.32

# Place a single-finger MOSFET with its channel between bottom and top
proc mos {name kind model x top w l} {
    global shift
    set y [expr {$top - $w / 2.0 - $shift($kind)}]
    place $model $name $x $y 0 w $w l $l nf 1 guard 0 topc 0 botc 1
}

proc source_x {x l} { return [expr {$x - $l / 2.0 - 0.145}] }
proc drain_x {x l} { return [expr {$x + $l / 2.0 + 0.145}] }
proc gate_y {kind top w} {
    global gate_gap
    return [expr {$top - $w - $gate_gap($kind)}]
}

# Short a dummy finger and its gate together
proc dummy_strap {kind x top w l} {
    set bottom [expr {[gate_y $kind $top $w] - 0.115}]
    set half [expr {$l / 2.0 + 0.26}]
    rect m1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Tracks between the resistor array and the devices
set y_track(a_bottom) -6.3
set y_track(b_bottom) -7.1
set y_track(a_cross) -7.9
set y_track(b_cross) -8.7
set y_track(vss) -9.5
set y_track(vstring) -10.3
set y_track(drepl) -11.1
set y_track(drect) -11.9
set y_track(reps) -12.7
set y_track(rect) [expr {$device_top - 1.0}]
set y_track(a_top) 6.3
set y_track(b_top) 7.1

# Resistor array
# Slots 1 to 12 and 23 to 34 alternate the rectifier load (A) and the replica load (B), mirrored
# about the centre, the string takes slots 13 to 22 and slots 0 and 35 are dummies.
set res_slots 36
set res_center [expr {($res_slots - 1) / 2.0}]
proc res_x {slot} {
    global res_pitch res_center
    return [expr {($slot - $res_center) * $res_pitch}]
}
set contact_top 4.55
set contact_bottom -4.55
place sky130_fd_pr__res_high_po_1p41 XRA 0 0 0 w $res_w l $res_l nx $res_slots guard 0

# Chain each load through its slots, changing ends at every unit
set a_chain {11 9 7 5 3 1 34 32 30 28 26 24}
set b_chain {12 10 8 6 4 2 33 31 29 27 25 23}
set s_chain {22 21 20 19 18 17 16 15 14 13}

proc chain_straps {chain load} {
    global y_track contact_top contact_bottom
    set side bottom
    set previous ""
    foreach slot $chain {
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
        if {$previous ne ""} {
            set prior_side [expr {$side eq "bottom" ? "top" : "bottom"}]
            set joint [expr {$prior_side eq "top" ? $contact_top : $contact_bottom}]
            set x1 [res_x $previous]
            set x2 [res_x $slot]
            if {$load eq "s"} {
                hwire m1 $joint $x1 $x2 1.2
            } else {
                if {abs($previous - $slot) > 2} {
                    set y $y_track(${load}_cross)
                } else {
                    set y $y_track(${load}_$prior_side)
                }
                vwire m1 $x1 $joint $y
                vwire m1 $x2 $joint $y
                via1 $x1 $y
                via1 $x2 $y
                hwire m2 $y $x1 $x2
            }
        }
        set previous $slot
    }
}
chain_straps $a_chain a
chain_straps $b_chain b
chain_straps $s_chain s

# Join the string's low end to the replica load
hwire m1 $contact_bottom [res_x 13] [res_x 12] 1.2

# Tie the dummy units and the two load ends to VSS
foreach slot {0 35} {
    set x [res_x $slot]
    rect m1 [expr {$x - 0.655}] -5.6 [expr {$x + 0.655}] 5.6
    vwire m1 $x -5.6 $y_track(vss)
    via1 $x $y_track(vss)
}
hwire m1 $contact_bottom [res_x 23] [res_x 24] 1.2
vwire m1 [res_x 23] $contact_bottom $y_track(vss)
via1 [res_x 23] $y_track(vss)

# Bring the string top down on metal1, REPS on metal3 to its track above the follower row
# and RECT on metal4 to its track over the row.
vwire m1 [res_x 22] $contact_bottom $y_track(vstring)
via1 [res_x 22] $y_track(vstring)
set x [res_x 12]
via1 $x $contact_bottom
via2 $x $contact_bottom
vwire m3 $x $contact_bottom $y_track(reps)
via2 $x $y_track(reps)
set x [res_x 11]
stack $x $contact_bottom
vwire m4 $x $contact_bottom $y_track(rect)

# Follower row
# A is the rectifier (F1, F2) and B the replica (F3, F4). Pairs of fingers on a shared source run
# ABBA BAAB, each pair holds one finger of each follower of its side, and the left finger of every
# pair is turned, so that every follower has its source on the left in two fingers of four.
set row {XF2 XF1 XF4 XF3 XF3 XF4 XF1 XF2 XF3 XF4 XF1 XF2 XF2 XF1 XF4 XF3}
set row [list DUMMY {*}$row DUMMY]
array set side {DUMMY none XF1 a XF2 a XF3 b XF4 b}

# Share the diffusion between neighbours of one side that face with the same terminal
set row_x {}
set row_turned {}
set x 0.0
set previous ""
foreach device $row {
    set turned [expr {$side($device) ne "none" && [llength $row_turned] % 2 == 1}]
    if {$previous ne ""} {
        set right [expr {[lindex $row_turned end] ? "source" : "drain"}]
        set left [expr {$turned ? "drain" : "source"}]
        if {$side($device) ne "none" && $side($device) eq $side($previous) && $left eq $right} {
            set x [expr {$x + $follower_shared}]
        } else {
            set x [expr {$x + $follower_pitch}]
        }
    }
    lappend row_x $x
    lappend row_turned $turned
    set previous $device
}
set row_half [expr {$x / 2.0}]
set row_count [llength $row]

set y_track(t1) [expr {[gate_y n $device_top $follower_w] - 0.825}]
set y_track(t2) [expr {$y_track(t1) - $track_pitch}]
set y_track(ct) [expr {$y_track(t2) - $track_pitch}]

array set gate_net {XF1 t1 XF2 t2 XF3 ct XF4 ct}
array set source_net {XF1 rect XF2 rect XF3 reps XF4 reps}
array set drain_net {XF1 drect XF2 drect XF3 drepl XF4 drepl}
array set finger_count {}
set rect_sources {}

for {set index 0} {$index < $row_count} {incr index} {
    set device [lindex $row $index]
    set x [expr {[lindex $row_x $index] - $row_half}]
    if {$device eq "DUMMY"} {
        set name "XFD_$index"
    } else {
        set name "${device}_[incr finger_count($device)]"
    }
    mos $name n sky130_fd_pr__nfet_01v8_lvt $x $device_top $follower_w $follower_l
    if {$device eq "DUMMY"} {
        dummy_strap n $x $device_top $follower_w $follower_l
        set outward [expr {$x < 0 ? -1 : 1}]
        rect m1 [expr {min($x, $x + $outward * ($follower_pitch - 0.2))}] -17.0 \
            [expr {max($x, $x + $outward * ($follower_pitch - 0.2))}] -16.0
        continue
    }
    if {[lindex $row_turned $index]} {
        set xs [drain_x $x $follower_l]
        set xd [source_x $x $follower_l]
    } else {
        set xs [source_x $x $follower_l]
        set xd [drain_x $x $follower_l]
    }

    # Take RECT straight up to metal4, other sources and drains up to their tracks
    if {$source_net($device) eq "rect"} {
        stack $xs $y_track(rect)
        lappend rect_sources $xs
    } else {
        vwire m1 $xs $device_top $y_track($source_net($device)) 0.23
        via1 $xs $y_track($source_net($device))
    }
    vwire m1 $xd $device_top $y_track($drain_net($device)) 0.23
    via1 $xd $y_track($drain_net($device))
    set yg [gate_y n $device_top $follower_w]
    vwire m1 $x $yg $y_track($gate_net($device))
    via1 $x $y_track($gate_net($device))
}
set rect_sources [lsort -real $rect_sources]

# Follower body ties, joined to VSS above
set row_tap [expr {$row_half + $follower_pitch - 0.2}]
set row_strap [expr {[gate_y n $device_top $follower_w] - 3.3}]
foreach x [list [expr {-$row_tap}] $row_tap] {
    tap p [expr {$x - 0.17}] [expr {$row_strap - 0.17}] [expr {$x + 0.17}] $device_top
    vwire m1 $x $device_top $y_track(vss)
    via1 $x $y_track(vss)
}
tap p [expr {-$row_tap}] [expr {$row_strap - 0.17}] $row_tap [expr {$row_strap + 0.17}] 0

# Follower tracks
set row_left [expr {-$row_half - 0.8}]
set row_right [expr {$row_half + 0.8}]
hwire m4 $y_track(rect) [expr {min([lindex $rect_sources 0], [res_x 11]) - 0.17}] [expr {max([lindex $rect_sources end], [res_x 11]) + 0.17}]
hwire m2 $y_track(t1) $row_left $row_right
hwire m2 $y_track(t2) $row_left $row_right
hwire m2 $y_track(ct) $row_left $row_right

# Sink copy, left of the followers
set sink_count [expr {$sink_fingers + 2}]
set sink_first [expr {-$row_tap - 1.2 - ($sink_l / 2.0 + 0.29)}]
set sink_bottom [expr {$device_top - $sink_w}]
set y_sink_vss [expr {$device_top - 2.0}]
set y_track(isnk) [expr {[gate_y n $device_top $sink_w] - 0.8}]
set sink_gates {}
for {set index 0} {$index < $sink_count} {incr index} {
    set x [expr {$sink_first - $index * $sink_pitch}]
    set dummy [expr {$index == 0 || $index == $sink_count - 1}]
    set name [expr {$dummy ? "XMSNKD_$index" : "XMSNK_$index"}]
    mos $name n sky130_fd_pr__nfet_01v8 $x $device_top $sink_w $sink_l
    if {$dummy} {
        dummy_strap n $x $device_top $sink_w $sink_l
        via1 $x $y_sink_vss
        continue
    }
    via1 [source_x $x $sink_l] $y_sink_vss
    set xd [drain_x $x $sink_l]
    vwire m1 $xd $device_top $y_track(reps) 0.23
    via1 $xd $y_track(reps)
    vwire m1 $x [gate_y n $device_top $sink_w] $y_track(isnk)
    via1 $x $y_track(isnk)
    lappend sink_gates $x
}
set sink_left [expr {$sink_first - ($sink_count - 1) * $sink_pitch}]
set sink_strap [expr {$device_top + 0.8}]
tap p [expr {$sink_left - $sink_l / 2.0 - 2.5}] [expr {$sink_strap - 0.17}] [expr {-$row_tap}] [expr {$sink_strap + 0.17}] 0
hwire m2 $y_track(isnk) [expr {[lindex $sink_gates end] - 0.3}] [expr {[lindex $sink_gates 0] + 0.3}]
hwire m2 $y_track(reps) [expr {[drain_x $sink_left $sink_l] - 0.3}] $row_right

# Headers and source copy, right of the followers, in one well
set well_left [expr {$row_tap + 1.5}]
set header_first [expr {$well_left + 1.8}]
set y_vdd [expr {$device_top - 0.6}]
set header_bottom [expr {$device_top - $header_w}]
set y_track(pd) [expr {[gate_y p $device_top $header_w] - 0.8}]
set x_xhr $header_first
set x_xhp [expr {$header_first + 2.0}]
mos XHR p sky130_fd_pr__pfet_01v8 $x_xhr $device_top $header_w $header_l
mos XHP p sky130_fd_pr__pfet_01v8 $x_xhp $device_top $header_w $header_l
foreach {x net} [list $x_xhr drect $x_xhp drepl] {
    via1 [source_x $x $header_l] $y_vdd
    set xd [drain_x $x $header_l]
    vwire m1 $xd $device_top $y_track($net) 0.23
    via1 $xd $y_track($net)
    vwire m1 $x [gate_y p $device_top $header_w] $y_track(pd) 0.26
    via1 $x $y_track(pd)
}
hwire m2 $y_track(pd) [expr {$x_xhr - 0.3}] [expr {$x_xhp + 0.3}]
hwire m2 $y_track(drect) $row_left [expr {[drain_x $x_xhr $header_l] + 0.3}]
hwire m2 $y_track(drepl) $row_left [expr {[drain_x $x_xhp $header_l] + 0.3}]

set source_count [expr {$source_fingers + 2}]
set source_first [expr {$x_xhp + 1.5 + ($source_l / 2.0 + 0.29)}]
set y_track(isrc) [expr {[gate_y p $device_top $source_w] - 0.8}]
set source_gates {}
set source_drains {}
for {set index 0} {$index < $source_count} {incr index} {
    set x [expr {$source_first + $index * $source_pitch}]
    set dummy [expr {$index == 0 || $index == $source_count - 1}]
    set name [expr {$dummy ? "XMSRCD_$index" : "XMSRC_$index"}]
    mos $name p sky130_fd_pr__pfet_01v8 $x $device_top $source_w $source_l
    if {$dummy} {
        dummy_strap p $x $device_top $source_w $source_l
        via1 $x $y_vdd
        continue
    }
    via1 [source_x $x $source_l] $y_vdd
    set xd [drain_x $x $source_l]
    vwire m1 $xd $device_top $y_track(vstring) 0.23
    via1 $xd $y_track(vstring)
    vwire m1 $x [gate_y p $device_top $source_w] $y_track(isrc)
    via1 $x $y_track(isrc)
    lappend source_gates $x
    lappend source_drains $xd
}
set source_right [expr {$source_first + ($source_count - 1) * $source_pitch}]
hwire m2 $y_track(isrc) [expr {[lindex $source_gates 0] - 0.3}] [expr {[lindex $source_gates end] + 0.3}]
hwire m2 $y_track(vstring) [expr {[res_x 22] - 0.3}] [expr {[lindex $source_drains end] + 0.3}]

# Well, its ties and VDD
set well_right [expr {$source_right + $source_l / 2.0 + 0.29 + 1.6}]
set source_bottom [expr {$device_top - $source_w}]
set well_bottom [expr {[gate_y p $device_top $source_w] - 0.6}]
rect nwell $well_left $well_bottom $well_right [expr {$device_top + 0.7}]
foreach x [list [expr {$well_left + 0.7}] [expr {$well_right - 0.7}]] {
    tap n [expr {$x - 0.17}] $source_bottom [expr {$x + 0.17}] $device_top
    via1 $x $y_vdd
}
hwire m2 $y_vdd [expr {$well_left + 0.4}] [expr {$well_right - 0.4}]

# Reference filters
# The resistors lie end to end above the array, XRFT (VTAP to V90) on the left and XRFR
# (VSTRING to VREF) on the right, and each capacitor sits below the outer end of its resistor.
set filter_y 8.6
set filter_head [expr {$filter_l / 2.0 + 1.0}]
set filter_center [expr {$filter_head + 1.7}]
place sky130_fd_pr__res_high_po_0p69 XRFT [expr {-$filter_center}] $filter_y 90 w $filter_w l $filter_l nx 1 guard 0
place sky130_fd_pr__res_high_po_0p69 XRFR $filter_center $filter_y 90 w $filter_w l $filter_l nx 1 guard 0
set filter_inner [expr {$filter_center - $filter_head}]
set filter_outer [expr {$filter_center + $filter_head}]

set plate_half [expr {$filter_cap / 2.0 + 0.93}]
set cap_x [expr {[res_x [expr {$res_slots - 1}]] + $res_w / 2.0 + 2.0 + $plate_half}]
set cap_y 0.5
place sky130_fd_pr__cap_mim_m3_1 XCFR $cap_x $cap_y 0 w $filter_cap l $filter_cap
place sky130_fd_pr__cap_mim_m3_1 XCFT [expr {-$cap_x}] $cap_y h w $filter_cap l $filter_cap

# Take VSTRING up over the array on metal3
set x [res_x 22]
via1 $x $contact_bottom
via2 $x $contact_bottom
vwire m3 $x $contact_bottom [expr {$filter_y + 0.15}]
hwire m3 $filter_y $filter_inner [expr {$x + 0.15}]
via2 $filter_inner $filter_y
via1 $filter_inner $filter_y

# Take VTAP across the string top on metal2
set x [res_x 21]
via1 $x $contact_top
hwire m2 $contact_top [expr {-$filter_inner - 0.15}] $x
vwire m2 [expr {-$filter_inner}] $contact_top $filter_y
via1 [expr {-$filter_inner}] $filter_y

# Drop VREF and V90 onto the top plates on metal4
set riser_bottom [expr {$cap_y + $filter_cap / 2.0 - 0.8}]
foreach x [list [expr {-$filter_outer}] $filter_outer] {
    stack $x $filter_y
    vwire m4 $x $filter_y $riser_bottom 1.0
}

# Guard ring and VSS
set ring_left [expr {min($sink_left - $sink_l / 2.0 - 0.29 - 2.2, -$cap_x - $plate_half - 1.0)}]
set ring_right [expr {max($well_right + 2.2, $cap_x + $plate_half + 1.0)}]
set ring_top [expr {$filter_y + 1.6}]
set ring_bottom -27.0
tap p [expr {$ring_left - 0.17}] $ring_bottom [expr {$ring_left + 0.17}] $ring_top
tap p [expr {$ring_right - 0.17}] $ring_bottom [expr {$ring_right + 0.17}] $ring_top
tap p $ring_left [expr {$ring_bottom - 0.17}] $ring_right [expr {$ring_bottom + 0.17}]
tap p $ring_left [expr {$ring_top - 0.17}] $ring_right [expr {$ring_top + 0.17}]

hwire m2 $y_track(vss) $ring_left $ring_right
via1 $ring_left $y_track(vss)
via1 $ring_right $y_track(vss)
hwire m2 $y_sink_vss $ring_left [expr {-$row_tap}]
via1 $ring_left $y_sink_vss
via1 [expr {-$row_tap}] $y_sink_vss

# Tie the lower plates down to the VSS track
foreach x [list [expr {-$cap_x}] $cap_x] {
    vwire m3 $x [expr {$cap_y - $filter_cap / 2.0}] $y_track(vss) 0.6
    via2 $x $y_track(vss)
}

# Ports
port_label T1 metal2 $row_left [expr {$y_track(t1) - 0.15}] [expr {$row_left + 0.3}] [expr {$y_track(t1) + 0.15}] 1
port_label T2 metal2 $row_left [expr {$y_track(t2) - 0.15}] [expr {$row_left + 0.3}] [expr {$y_track(t2) + 0.15}] 2
port_label CT metal2 $row_left [expr {$y_track(ct) - 0.15}] [expr {$row_left + 0.3}] [expr {$y_track(ct) + 0.15}] 3
set isrc_x [lindex $source_gates 0]
port_label ISRC metal2 $isrc_x [expr {$y_track(isrc) - 0.15}] [expr {$isrc_x + 0.3}] [expr {$y_track(isrc) + 0.15}] 4
set isnk_x [lindex $sink_gates end]
port_label ISNK metal2 $isnk_x [expr {$y_track(isnk) - 0.15}] [expr {$isnk_x + 0.3}] [expr {$y_track(isnk) + 0.15}] 5
set rect_x [expr {([lindex $rect_sources 0] + [lindex $rect_sources end]) / 2.0}]
port_label RECT metal4 [expr {$rect_x - 0.15}] [expr {$y_track(rect) - 0.15}] [expr {$rect_x + 0.15}] [expr {$y_track(rect) + 0.15}] 6
set riser_y [expr {($filter_y + $riser_bottom) / 2.0}]
port_label VREF metal4 [expr {$filter_outer - 0.15}] [expr {$riser_y - 0.15}] [expr {$filter_outer + 0.15}] [expr {$riser_y + 0.15}] 7
port_label V90 metal4 [expr {-$filter_outer - 0.15}] [expr {$riser_y - 0.15}] [expr {-$filter_outer + 0.15}] [expr {$riser_y + 0.15}] 8
port_label PD metal2 $x_xhr [expr {$y_track(pd) - 0.15}] [expr {$x_xhr + 0.3}] [expr {$y_track(pd) + 0.15}] 9
port_label VDD metal2 [expr {$well_right - 1.0}] [expr {$y_vdd - 0.15}] [expr {$well_right - 0.7}] [expr {$y_vdd + 0.15}] 10
port_label VSS metal1 [expr {$ring_left - 0.15}] [expr {$ring_bottom + 2.0}] [expr {$ring_left + 0.15}] [expr {$ring_bottom + 2.3}] 11
set reps_x [expr {-$row_half}]
port_label REPS metal2 $reps_x [expr {$y_track(reps) - 0.15}] [expr {$reps_x + 0.3}] [expr {$y_track(reps) + 0.15}]

# Check and write
select top cell
drc on
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
writeall force
gds write aac_detect.gds
puts "layout written: aac_detect.mag, aac_detect.gds"
quit -noprompt
