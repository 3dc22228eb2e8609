drc off
load comparator -silent

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc draw {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# TRANSISTORS
# name type w l drain gate source. Each device is one finger of its schematic width, so that
# the models see the same device. Only the 16 um devices of the preamplifier are split, into
# halves named _1 and _2, which LVS merges again.
set transistors {
    bias_dummy_1   nfet 4 2    vss      vss   vss
    tail21         nfet 4 2    tail2    ib    vss
    tails1         nfet 4 2    tails    ib    vss
    tailt1         nfet 4 2    tailt    ib    vss
    bias           nfet 4 2    ib       ib    vss
    pref           nfet 4 2    pgate    ib    vss
    tailt2         nfet 4 2    tailt    ib    vss
    tails2         nfet 4 2    tails    ib    vss
    tail22         nfet 4 2    tail2    ib    vss
    bias_dummy_2   nfet 4 2    vss      vss   vss

    pair_dummy_1   nfet 8 1    vss      vss   vss
    pair_dummy_2   nfet 8 1    vss      vss   vss
    pair_dummy_3   nfet 8 1    vss      vss   vss
    pair_dummy_4   nfet 8 1    vss      vss   vss
    sp_1           nfet 8 1    dp       inp   tails
    sp_2           nfet 8 1    dp       inp   tails
    sn_1           nfet 8 1    dn       inn   tails
    sn_2           nfet 8 1    dn       inn   tails
    tn1a_1         nfet 8 1    dp       thn   thn1
    tn1a_2         nfet 8 1    dp       thn   thn1
    tn1b_1         nfet 8 1    thn1     thn   tailt
    tn1b_2         nfet 8 1    thn1     thn   tailt
    tn2_1          nfet 8 2    dp       thn   tailt
    tn2_2          nfet 8 2    dp       thn   tailt
    tp1a_1         nfet 8 1    dn       thp   thp1
    tp1a_2         nfet 8 1    dn       thp   thp1
    tp1b_1         nfet 8 1    thp1     thp   tailt
    tp1b_2         nfet 8 1    thp1     thp   tailt
    tp2_1          nfet 8 2    dn       thp   tailt
    tp2_2          nfet 8 2    dn       thp   tailt

    second_dummy_1 nfet 2 0.5  vss      vss   vss
    ap             nfet 2 0.5  left     pos   tail2
    an             nfet 2 0.5  sense    neg   tail2
    second_dummy_2 nfet 2 0.5  vss      vss   vss

    source_dummy_1 pfet 4 1    vdd      vdd   vdd
    sl             pfet 4 1    left     pgate vdd
    pdio           pfet 4 1    pgate    pgate vdd
    sr             pfet 4 1    sense    pgate vdd
    source_dummy_2 pfet 4 1    vdd      vdd   vdd
    cp             nfet 4 0.15 pos      top   dp
    cn             nfet 4 0.15 neg      top   dn
    t              nfet 1 0.3  rise     sense vss
    c              nfet 1 0.3  fall     rise  vss
    on             nfet 1 0.15 out      fall  vss
    op             pfet 2 0.15 out      fall  vdd
    td             nfet 1 0.6  riseleft left  vss
}

# RESISTOR BANKS
# name, kit device, w, l and segments of one gencell of equal segments
set banks {
    loads   sky130_fd_pr__res_high_po_0p35 0.35 30    3
    signal  sky130_fd_pr__res_high_po_0p35 0.35 31.02 12
    replica sky130_fd_pr__res_high_po_0p35 0.35 31.02 18
    divider sky130_fd_pr__res_high_po_0p69 0.69 31    1
}

# Each chain is a run of segments in one bank, joined end to end. The first net sits on the top
# of the first segment, and the chain ends at the top after an even count, at the bottom after
# an odd one. The middle load segment is a dummy that keeps pos and neg apart.
set chains {
    loads   0  1  pos      top
    loads   1  1  vss      vss
    loads   2  1  neg      top
    signal  0  6  sense    rise
    signal  6  3  rise     vdd
    signal  9  3  fall     vdd
    replica 0  12 left     riseleft
    replica 12 6  riseleft vdd
    divider 0  1  vdd      top
}

# FLOORPLAN
# Channels and rows from the bottom up. Each row sends its source and drain strips to one
# neighbouring channel and its gates to the other. The banks stand beside the pair rows, between
# K1 and K4.
set stack {K0 bias K1 upper K2 lower K3 cascodes K4 stages K5 sources K6}
array set strips_to {bias K0 upper K1 lower K3 cascodes K4 stages K4 sources K5}
foreach item $stack {
    set level($item) [lsearch -exact $stack $item]
}

# Devices from left to right. A number moves the next device that much further right.
set rows(bias)   {bias_dummy_1 tail21 tails1 tailt1 bias pref tailt2 tails2 tail22 bias_dummy_2}
set rows(upper)  {pair_dummy_1 tn2_1 tn1a_1 tn1b_1 sp_1 sn_1 tp1b_1 tp1a_1 tp2_1 pair_dummy_2}
set rows(lower)  {pair_dummy_3 tp2_2 tp1a_2 tp1b_2 sn_2 sp_2 tn1b_2 tn1a_2 tn2_2 pair_dummy_4}
set rows(cascodes) {cp cn}
set rows(stages)  {second_dummy_1 ap an second_dummy_2 t c on op td}
set rows(sources) {source_dummy_1 sl pdio sr source_dummy_2}

# The lower pair row is the upper one mirrored, so every device of the array has its two halves
# about one centre. It is shifted by one micron so that no gate of one row meets a gate of the
# other in the channel between them.
set shift_lower 1.0
set gap 0.7

# The cascodes end at the right edge of the pair rows. The stages stand over the banks, the
# second-stage pair over the loads, and the PMOS sources over the second-stage pair.
set stages_start 37.65

# These devices are turned over against their row, with their gates to the row's strip channel,
# so that pos, neg and rise stay in the channel under the stages and need no riser.
set turned {ap an c}

set pitch 0.6
set pin_clearance 0.4
set riser_pitch 0.8

# The supply rises at the far end of the banks, away from the gain stages. dn rises well clear of
# dp, because the two swing in opposite directions and side by side they coupled 4 fF. left rises
# past the end of the fall track for the same reason.
array set riser_hint {vdd 74 dn 21.6 left 59.6}

# GEOMETRY
# Offsets of the kit's generator for one finger, guard 1 and the gate contact on one side: strip
# pitch, half width and height to the outside of the ring, diffusion centre and gate pad beyond it.
proc mos_geometry {type w l} {
    set finger [expr {$l + 0.29}]
    set half_x [expr {$finger / 2.0 + 0.655}]
    if {$type eq "nfet"} {
        return [list $finger $half_x [expr {$w / 2.0 + 0.715}] -0.155 0.275]
    }
    return [list $finger $half_x [expr {$w / 2.0 + 0.74}] -0.18 0.32]
}

# A resistor gencell's ring runs 0.565 um outside the outer segments and 2.645 um beyond the
# body, and each end head carries metal1 from 0.595 to 2.7 um inside the ring.
proc bank_geometry {w l segments} {
    set width [expr {1.13 + $segments * $w + ($segments - 1) * 0.48}]
    return [list [expr {$width + 0.17}] [expr {$l + 5.29 + 0.17}]]
}

foreach {name type w l drain gate source} $transistors {
    set device($name) [list $type $w $l $drain $gate $source]
    lassign [mos_geometry $type $w $l] finger half_x($name) half_y($name)
}

# COLUMNS
proc place_row {row start} {
    global rows half_x center gap
    set x $start
    foreach item $rows($row) {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        set center($item) [expr {$x + $half_x($item)}]
        set x [expr {$center($item) + $half_x($item) + $gap}]
    }
    return [expr {$x - $gap}]
}

# The bias row sets the left edge, and the pair rows stand on its centre.
set bias_right [place_row bias 0.5]
set pair_width [place_row upper 0]
set pair_left [expr {(0.5 + $bias_right - $pair_width) / 2.0}]
place_row upper $pair_left
set pair_right [place_row lower [expr {$pair_left + $shift_lower}]]
set cascodes_width [place_row cascodes 0]
place_row cascodes [expr {$pair_right - $cascodes_width}]
place_row stages $stages_start
place_row sources 0
place_row sources [expr {$center(ap) - $center(sl)}]

set x [on_grid [expr {$pair_right + $gap}]]
foreach {bank kind w l segments} $banks {
    lassign [bank_geometry $w $l $segments] width height
    set bank_left($bank) $x
    set bank_size($bank) [list $width $height]
    for {set i 0} {$i < $segments} {incr i} {
        set segment($bank,$i) [expr {$x + 0.085 + 0.565 + $w / 2.0 + $i * ($w + 0.48)}]
    }
    set x [on_grid [expr {$x + $width + $gap}]]
}
set bank_height [tcl::mathfunc::max {*}[lmap {bank kind w l segments} $banks {lindex $bank_size($bank) 1}]]

# PINS
# net, channel, x, the side from which the stub reaches the channel, and the device and feature
# that it leaves from
proc from_side {row channel} {
    global level
    return [expr {$level($row) < $level($channel) ? "below" : "above"}]
}

set pins {}
foreach row [array names rows] {
    set row_up [expr {$level($strips_to($row)) < $level($row)}]
    foreach name $rows($row) {
        if {[string is double $name]} {
            continue
        }
        set gates_up($name) [expr {$row_up != ([lsearch -exact $turned $name] >= 0)}]
        set gate_channel [lindex $stack [expr {$level($row) + ($gates_up($name) ? 1 : -1)}]]
        set strip_channel [lindex $stack [expr {$level($row) + ($gates_up($name) ? -1 : 1)}]]
        lassign $device($name) type w l drain gate source
        lassign [mos_geometry $type $w $l] finger
        foreach net [list $source $drain] side {-1 1} {
            set x [expr {$center($name) + $side * $finger / 2.0}]
            lappend pins [list $net $strip_channel $x [from_side $row $strip_channel] $name strip]
        }
        lappend pins [list $gate $gate_channel $center($name) [from_side $row $gate_channel] $name gate]
        set body [expr {$type eq "nfet" ? "vss" : "vdd"}]
        lappend pins [list $body $strip_channel [expr {$center($name) - $half_x($name) + 0.085}] \
            [from_side $row $strip_channel] $name ring]
    }
}

foreach {bank first count start_net end_net} $chains {
    lappend pins [list $start_net K4 $segment($bank,$first) below $bank top]
    set last [expr {$first + $count - 1}]
    if {$count % 2} {
        lappend pins [list $end_net K1 $segment($bank,$last) above $bank bottom]
    } else {
        lappend pins [list $end_net K4 $segment($bank,$last) below $bank top]
    }
}
foreach {bank kind w l segments} $banks {
    lappend pins [list vss K1 [expr {$bank_left($bank) + 0.085}] above $bank ring]
}

foreach pin $pins {
    lassign $pin net channel x side
    if {![info exists channels($net)] || [lsearch -exact $channels($net) $channel] < 0} {
        lappend channels($net) $channel
    }
    lappend reach($channel,$net) $x
}

# RISERS
# A net that uses several channels rises in metal3 where its tracks together are shortest, or
# at the nearest place clear of other risers and of its own vias. Longer risers are placed first.
proc span_of {net} {
    global channels level
    set levels [lmap channel $channels($net) {set level($channel)}]
    return [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
}

proc track_length {net x} {
    global channels reach
    set length 0
    foreach channel $channels($net) {
        set xs [concat $reach($channel,$net) $x]
        set length [expr {$length + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $length
}

set risers {}
foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] > 1} {
        lassign [span_of $net] low high
        lappend risers [list $net [expr {$high - $low}]]
    }
}
set risers [lmap item [lsort -integer -decreasing -index 1 $risers] {lindex $item 0}]

foreach net $risers {
    lassign [span_of $net] low high
    set own {}
    foreach channel $channels($net) {
        set own [concat $own $reach($channel,$net)]
    }
    set best {}
    foreach x [lsort -real $own] {
        set length [track_length $net $x]
        if {$best eq {} || $length < [lindex $best 1] - 0.01} {
            set best [list $x $length]
        }
    }
    set preferred [lindex $best 0]
    if {[info exists riser_hint($net)]} {
        set preferred $riser_hint($net)
    }
    for {set step 0} {$step < 2000} {incr step} {
        set x [on_grid [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]]
        set free 1
        foreach pin_x $own {
            if {abs($x - $pin_x) < 0.45} {
                set free 0
            }
        }
        foreach other [array names riser] {
            lassign [span_of $other] other_low other_high
            if {$low <= $other_high && $other_low <= $high && abs($x - $riser($other)) < $riser_pitch} {
                set free 0
            }
        }
        if {$free} {
            break
        }
    }
    if {!$free} {
        error "no room for the riser of $net"
    }
    set riser($net) $x
    foreach channel $channels($net) {
        lappend reach($channel,$net) $x
    }
}

foreach key [array names reach] {
    set from($key) [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set to($key) [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
}

# LANES
# Lane 0 lies next to the row below. Where a stub from below passes one from above, the net from
# below must take the lower lane. Nets are laid into lanes from the left, each as low as these
# pairs and the tracks already laid allow. The nets named here go first: pos keeps dn and dp a
# lane apart on their way to the cascodes, and fall and sense lie next to the gain stages with
# vss between them and left.
array set lane_first {K4 {dn pos dp} K5 {fall sense vss}}
foreach channel [lsearch -all -inline -glob $stack K*] {
    set nets [lsort [lmap key [array names reach $channel,*] {lindex [split $key ,] 1}]]
    set leading [expr {[info exists lane_first($channel)] ? $lane_first($channel) : {}}]
    foreach net $nets {
        set under($net) {}
    }
    foreach first $pins {
        lassign $first net first_channel x side
        if {$first_channel ne $channel || $side ne "below"} {
            continue
        }
        foreach second $pins {
            lassign $second other other_channel other_x other_side
            if {$other_channel eq $channel && $other_side eq "above" && $other ne $net
                    && abs($x - $other_x) < $pin_clearance} {
                lappend under($other) $net
            }
        }
    }

    set laid {}
    set lanes($channel) {}
    while {[llength $laid] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[lsearch -exact $laid $net] >= 0} {
                continue
            }
            set floor 0
            foreach below_net $under($net) {
                if {[lsearch -exact $laid $below_net] < 0} {
                    set floor -1
                    break
                }
                set floor [expr {max($floor, $lane_of($channel,$below_net) + 1)}]
            }
            if {$floor >= 0} {
                set rank [lsearch -exact $leading $net]
                lappend ready [list $net [expr {$rank < 0 ? $from($channel,$net) : $rank - 1000}] $floor]
            }
        }
        if {![llength $ready]} {
            error "the lanes of $channel cannot be ordered"
        }
        lassign [lindex [lsort -real -index 1 $ready] 0] net begin floor
        for {set lane $floor} {1} {incr lane} {
            if {$lane == [llength $lanes($channel)]} {
                lappend lanes($channel) {}
            }
            set clear 1
            foreach other [lindex $lanes($channel) $lane] {
                if {$from($channel,$net) < $to($channel,$other) + 0.5 && $from($channel,$other) < $to($channel,$net) + 0.5} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
        }
        lset lanes($channel) $lane [concat [lindex $lanes($channel) $lane] $net]
        set lane_of($channel,$net) $lane
        lappend laid $net
    }
    array unset under
}

# BANDS
set y 0
foreach item $stack {
    if {[string match K* $item]} {
        if {$item eq "K4"} {
            set y [expr {max($y, $top(K1) + 0.4 + $bank_height)}]
        }
        set base($item) $y
        set y [expr {$y + ([llength $lanes($item)] + 1) * $pitch}]
        set top($item) $y
    } else {
        set edge($item) [expr {$y + 0.2}]
        set tallest 0
        foreach name $rows($item) {
            if {![string is double $name]} {
                set tallest [expr {max($tallest, 2 * $half_y($name))}]
            }
        }
        set y [expr {$edge($item) + $tallest + 0.2}]
    }
}

proc track_y {channel net} {
    global base lane_of pitch
    return [expr {$base($channel) + ($lane_of($channel,$net) + 1) * $pitch}]
}

# TRANSISTOR PLACEMENT
foreach row [array names rows] {
    foreach name $rows($row) {
        if {[string is double $name]} {
            continue
        }
        set sign [expr {$gates_up($name) ? 1 : -1}]
        set contacts [expr {$gates_up($name) ? {topc 1 botc 0} : {topc 0 botc 1}}]
        lassign $device($name) type w l
        lassign [mos_geometry $type $w $l] finger width_half height_half diff_center gate_offset
        set center_y [expr {$edge($row) + $height_half}]
        set extent($name) [list [expr {$center($name) - $width_half}] $edge($row) \
            [expr {$center($name) + $width_half}] [expr {$edge($row) + 2 * $height_half}]]

        # The generator puts the middle of the guard ring's lower left corner on the box.
        set corner_x [on_grid [expr {$center($name) - $width_half + 0.085}]]
        set corner_y [on_grid [expr {$edge($row) + 0.085}]]
        box ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 guard 1 {*}$contacts

        set start($name,strip) [expr {$center_y + $sign * $diff_center}]
        set start($name,gate) [expr {$center_y + $sign * ($diff_center + $w / 2.0 + $gate_offset)}]

        # Body contact on the ring corner towards the strip channel
        set ring_x [expr {$center($name) - $width_half + 0.085}]
        set ring_y [expr {$center_y - $sign * ($height_half - 0.085)}]
        draw mcon [expr {$ring_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$ring_y + 0.085}]
        draw metal1 [expr {$ring_x - 0.115}] [expr {$ring_y - 0.145}] [expr {$ring_x + 0.115}] [expr {$ring_y + 0.145}]
        set start($name,ring) $ring_y
    }
}

# RESISTOR PLACEMENT
# Banks hang from the channel above them, so the signal ends of the chains are the short ones.
foreach {bank kind w l segments} $banks {
    lassign $bank_size($bank) width height
    set corner_x [expr {$bank_left($bank) + 0.085}]
    set corner_y [on_grid [expr {$base(K4) - 0.2 - $height + 0.085}]]
    box ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    magic::gencell sky130::$kind $bank w $w l $l nx $segments m 1 guard 1
    set head_top($bank) [expr {$corner_y + $l + 5.29}]
    set head_bottom($bank) $corner_y
    set head_half($bank) [expr {$w / 2.0 - 0.05}]

    draw mcon [expr {$corner_x - 0.085}] [expr {$corner_y - 0.085}] [expr {$corner_x + 0.085}] [expr {$corner_y + 0.085}]
    draw metal1 [expr {$corner_x - 0.115}] [expr {$corner_y - 0.145}] [expr {$corner_x + 0.115}] [expr {$corner_y + 0.145}]
    set start($bank,ring) $corner_y
    set start($bank,top) [expr {$head_top($bank) - 1.65}]
    set start($bank,bottom) [expr {$head_bottom($bank) + 1.65}]
}

# Joints alternate between the bottom and the top heads, starting at the bottom.
foreach {bank first count start_net end_net} $chains {
    for {set i $first} {$i < $first + $count - 1} {incr i} {
        set x1 [expr {$segment($bank,$i) - $head_half($bank)}]
        set x2 [expr {$segment($bank,[expr {$i + 1}]) + $head_half($bank)}]
        if {($i - $first) % 2 == 0} {
            draw metal1 $x1 [expr {$head_bottom($bank) + 0.595}] $x2 [expr {$head_bottom($bank) + 0.905}]
        } else {
            draw metal1 $x1 [expr {$head_top($bank) - 0.905}] $x2 [expr {$head_top($bank) - 0.595}]
        }
    }
}

# WELLS
# One well over each run of PMOS devices in a row, so the generators' own wells merge.
proc draw_well {run} {
    global extent
    set boxes [lmap name $run {set extent($name)}]
    set x1 [tcl::mathfunc::min {*}[lmap item $boxes {lindex $item 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap item $boxes {lindex $item 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 3}]]
    draw nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

foreach row [array names rows] {
    set run {}
    foreach name $rows($row) {
        if {![string is double $name] && [lindex $device($name) 0] eq "pfet"} {
            lappend run $name
        } elseif {[llength $run]} {
            draw_well $run
            set run {}
        }
    }
    if {[llength $run]} {
        draw_well $run
    }
}

# STUBS
# Each pin runs in metal1 from its device to its net's track. Landings of one net closer than
# the metal1 spacing are joined and share one via.
foreach pin $pins {
    lassign $pin net channel x side owner feature
    set y $start($owner,$feature)
    set target [track_y $channel $net]
    draw metal1 [expr {$x - 0.115}] [expr {min($y, $target - 0.16)}] [expr {$x + 0.115}] [expr {max($y, $target + 0.16)}]
    lappend landings($channel,$net) $x
}
foreach key [array names landings] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set previous {}
    foreach x [lsort -real $landings($key)] {
        draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        if {$previous ne {} && $x - $previous < $pin_clearance} {
            draw metal1 $previous [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        } else {
            draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        set previous $x
    }
}

# TRACKS AND RISERS
foreach key [array names from] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    draw metal2 $from($key) [expr {$y - 0.15}] $to($key) [expr {$y + 0.15}]
}
foreach net [array names riser] {
    set x $riser($net)
    set heights [lmap channel $channels($net) {track_y $channel $net}]
    foreach y $heights {
        draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    draw metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$heights] - 0.25}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$heights] + 0.25}]
}

# PORTS
set index 0
foreach net {vdd vss inp inn thp thn ib out} {
    foreach channel [lsearch -all -inline -glob $stack K*] {
        if {[info exists from($channel,$net)]} {
            break
        }
    }
    set x $from($channel,$net)
    set y [track_y $channel $net]
    box [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.3}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c metal2
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
