drc off
load commutator -silent

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# DEVICES
# name type w l nf row drain gate source body. The nth device of row B stands in one column with
# the nth device of row A, so the two devices of each gate share one gate stub.
set devices {
    q_n          nfet 0.42 0.15 1 A q          state_buf  vss       vss
    gate_p_n     nfet 1.68 0.15 1 A gate_p     state_buf  vss       vss
    state_buf_n  nfet 1.68 0.15 1 A state_buf  state      vss       vss
    setb_n       nfet 1.68 0.15 1 A setb       set        vss       vss
    state_na     nfet 1.68 0.15 1 A state      setb       state_x   vss
    state_nb     nfet 1.68 0.15 1 A vss        stateb     state_x   vss
    stateb_nb    nfet 1.68 0.15 1 A stateb_x   state      vss       vss
    stateb_na    nfet 1.68 0.15 1 A stateb     rstb       stateb_x  vss
    rstb_n       nfet 1.68 0.15 1 A rstb       rst        vss       vss
    stateb_buf_n nfet 1.68 0.15 1 A stateb_buf stateb     vss       vss
    gate_n_n     nfet 1.68 0.15 1 A gate_n     stateb_buf vss       vss
    qb_n         nfet 0.42 0.15 1 A qb         stateb_buf vss       vss

    q_p          pfet 0.84 0.15 1 B q          state_buf  vdd       vdd
    gate_p_p     pfet 3.36 0.15 1 B gate_p     state_buf  vdd       vdd
    state_buf_p  pfet 2.52 0.15 1 B state_buf  state      vdd       vdd
    setb_p       pfet 1.68 0.15 1 B setb       set        vdd       vdd
    state_pa     pfet 3.36 0.15 1 B state      setb       vdd       vdd
    state_pb     pfet 0.84 0.15 1 B state      stateb     vdd       vdd
    stateb_pb    pfet 0.84 0.15 1 B stateb     state      vdd       vdd
    stateb_pa    pfet 3.36 0.15 1 B stateb     rstb       vdd       vdd
    rstb_p       pfet 1.68 0.15 1 B rstb       rst        vdd       vdd
    stateb_buf_p pfet 2.52 0.15 1 B stateb_buf stateb     vdd       vdd
    gate_n_p     pfet 3.36 0.15 1 B gate_n     stateb_buf vdd       vdd
    qb_p         pfet 0.84 0.15 1 B qb         stateb_buf vdd       vdd

    dum_p        nfet 0.42 0.15 1 C errp       gate_n     errp      vss
    dummy_sw_1   nfet 1.68 0.15 1 C vss        vss        vss       vss
    sw_p         nfet 1.68 0.15 1 C errp       gate_p     common    vss
    sw_n         nfet 1.68 0.15 1 C errn       gate_n     common    vss
    dummy_sw_2   nfet 1.68 0.15 1 C vss        vss        vss       vss
    dum_n        nfet 0.42 0.15 1 C errn       gate_p     errn      vss
    dummy_casc_1 nfet 2    1    2 C vss        vss        vss       vss
    ref_casc     nfet 2    1    2 C ib         ib         ref_mid   vss
    tail_casc    nfet 2    1    2 C common     ib         tail_mid  vss
    dummy_casc_2 nfet 2    1    2 C vss        vss        vss       vss
    dummy_tail_1 nfet 2    2    1 C vss        vss        vss       vss
    ref          nfet 2    2    1 C ref_mid    ib         vss       vss
    tail         nfet 2    2    1 C tail_mid   ib         vss       vss
    dummy_tail_2 nfet 2    2    1 C vss        vss        vss       vss

    dummy_casc_3 pfet 8    0.5  2 D vdd        vdd        vdd       vdd
    src_p_casc_1 pfet 8    0.5  2 D errp       pg         src_p_mid vdd
    src_n_casc_1 pfet 8    0.5  2 D errn       pg         src_n_mid vdd
    src_n_casc_2 pfet 8    0.5  2 D errn       pg         src_n_mid vdd
    src_p_casc_2 pfet 8    0.5  2 D errp       pg         src_p_mid vdd
    dummy_casc_4 pfet 8    0.5  2 D vdd        vdd        vdd       vdd
    dummy_src_1  pfet 8    2    1 D vdd        vdd        vdd       vdd
    src_p_1      pfet 8    2    1 D src_p_mid  pg         vdd       vdd
    src_n_1      pfet 8    2    1 D src_n_mid  pg         vdd       vdd
    src_n_2      pfet 8    2    1 D src_n_mid  pg         vdd       vdd
    src_p_2      pfet 8    2    1 D src_p_mid  pg         vdd       vdd
    dummy_src_2  pfet 8    2    1 D vdd        vdd        vdd       vdd
}

# ROWS AND CHANNELS
# Rows A and C share a band, row B sits above them and row D on top. Source and drain stubs
# leave a row towards its own channel, gate stubs towards the other one, and the logic outputs
# go by straps.
array set row_side    {A down B up C down D down}
array set row_channel {A A0 B B1 C A0 D B1}
array set row_gates   {A A1 B A1 C A1 D D1}
set pitch 0.5
set gap 0.7
set logic_gap 0.35

# Gate stubs reach A1 from both sides, so its lanes are fixed by hand: nets that share a lane
# never overlap, which is checked below.
set lanes(A1) {{q state rstb gate_n ib} {set rst stateb_buf gate_p} {state_buf setb stateb qb vss}}

# In B1 the stubs of row B rise to the lower lanes and those of row D drop to the upper ones,
# with vdd, the one net they share, between them.
set groups(A0) {{} {vss}}
set groups(B1) {{} {vdd} {src_p_mid src_n_mid errp errn}}
set groups(D1) {{}}

# The logic outputs leave their drains in metal3 straps that run straight to the channel named
# here, so the NMOS and PMOS drains of a column meet without a detour through A0. gate_p crosses
# the logic in B1, above the PMOS row, which keeps A1 to three lanes.
array set straps {
    setb A1  rstb A1  state A1  stateb A1  state_buf A1  stateb_buf A1
    gate_p B1  gate_n A1  q A1  qb A1
}

# Every net used in more than one channel rises in metal3 beside the device named here.
array set anchor {errp sw_p  errn sw_n  ib ref_casc  vss dummy_sw_1  vdd dummy_casc_3  gate_p dummy_sw_2}

# DEVICE GEOMETRY
# Offsets of the kit's generator for guard 1 with the gate contacts on one side only.
proc geometry {type w l nf} {
    set finger [expr {$l + 0.29}]
    set half_x [expr {$nf * $finger / 2.0 + 0.655}]
    if {$type eq "nfet"} {
        return [list $finger $half_x [expr {$w / 2.0 + 0.715}] -0.155 0.275]
    }
    return [list $finger $half_x [expr {$w / 2.0 + 0.74}] -0.18 0.32]
}

# COLUMNS
set logic {}
set analog(C) {}
set analog(D) {}
foreach {name type w l nf row drain gate source body} $devices {
    lassign [geometry $type $w $l $nf] finger half($name)
    if {$row eq "A"} {
        lappend logic $name
    } elseif {$row eq "B"} {
        lappend partner([lindex $logic [llength [array names partner]]]) $name
    } else {
        lappend analog($row) $name
    }
}

set x 0.5
foreach name $logic {
    set other [lindex $partner($name) 0]
    set width [expr {max($half($name), $half($other))}]
    set center($name) [expr {$x + $width}]
    set center($other) $center($name)
    set x [expr {$center($name) + $width + $logic_gap}]
}
set logic_right $x
foreach row {C D} {
    set x [expr {$logic_right + 1.0}]
    foreach name $analog($row) {
        set center($name) [expr {$x + $half($name)}]
        set x [expr {$center($name) + $half($name) + $gap}]
    }
}

# PINS
# Each pin is a net, its channel, its x and the feature it leaves from: a source or drain strip,
# the gate contacts or the guard ring.
set pins {}
foreach {name type w l nf row drain gate source body} $devices {
    lassign [geometry $type $w $l $nf] finger half_x
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set x [expr {$center($name) + ($k - $nf / 2.0) * $finger}]
        if {[info exists straps($net)]} {
            set strap_x [expr {$x + ($x > $center($name) ? 0.38 : -0.38)}]
            lappend pins [list $net $straps($net) $strap_x $name strap $x]
        } else {
            lappend pins [list $net $row_channel($row) $x $name strip]
        }
    }
    lappend pins [list $gate $row_gates($row) $center($name) $name gate]
    lappend pins [list $body $row_channel($row) [expr {$center($name) - $half_x + 0.085}] $name ring]
}

# RISERS
foreach pin $pins {
    lassign $pin net channel x
    if {![info exists channels($net)] || [lsearch -exact $channels($net) $channel] < 0} {
        lappend channels($net) $channel
    }
}
foreach net [array names channels] {
    if {[llength $channels($net)] > 1} {
        set riser($net) [expr {$center($anchor($net)) + 0.6}]
    }
}

# TRACK EXTENTS
foreach pin $pins {
    lassign $pin net channel x
    lappend reach($channel,$net) $x
}
foreach net [array names riser] {
    foreach channel $channels($net) {
        lappend reach($channel,$net) $riser($net)
    }
}
foreach key [array names reach] {
    set from($key) [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set to($key) [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
}

# LANES
# Nets of a group are packed left to right into as few lanes as possible, lane 0 next to the row.
proc pack {channel nets} {
    global from to
    set order [lsort -real -index 1 [lmap net $nets {list $net $from($channel,$net)}]]
    set packed {}
    set ends {}
    foreach item $order {
        set net [lindex $item 0]
        set placed 0
        for {set i 0} {$i < [llength $packed]} {incr i} {
            if {[lindex $ends $i] + 0.5 < $from($channel,$net)} {
                lset packed $i [concat [lindex $packed $i] $net]
                lset ends $i $to($channel,$net)
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend packed [list $net]
            lappend ends $to($channel,$net)
        }
    }
    return $packed
}

foreach channel {A0 B1 D1} {
    set named [concat {*}$groups($channel)]
    set rest {}
    foreach key [array names reach $channel,*] {
        set net [lindex [split $key ,] 1]
        if {[lsearch -exact $named $net] < 0} {
            lappend rest $net
        }
    }
    set lanes($channel) {}
    foreach group $groups($channel) {
        if {$group eq {}} {
            set group $rest
        }
        foreach lane [pack $channel $group] {
            lappend lanes($channel) $lane
        }
    }
}

foreach channel {A0 A1 B1 D1} {
    set index 0
    foreach lane $lanes($channel) {
        set sorted [lsort -real -index 1 [lmap net $lane {list $net $from($channel,$net)}]]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] left
            lassign [lindex $sorted $i] right
            if {$to($channel,$left) + 0.3 > $from($channel,$right)} {
                error "$left and $right overlap in channel $channel"
            }
        }
        foreach net $lane {
            set lane_of($channel,$net) $index
        }
        incr index
    }
    foreach key [array names reach $channel,*] {
        if {![info exists lane_of($key)]} {
            error "[lindex [split $key ,] 1] has no lane in channel $channel"
        }
    }
}

# BANDS
proc tallest {rows} {
    global devices
    set height 0
    foreach {name type w l nf row drain gate source body} $devices {
        if {[lsearch -exact $rows $row] >= 0} {
            lassign [geometry $type $w $l $nf] finger half_x half_y
            set height [expr {max($height, 2 * $half_y)}]
        }
    }
    return $height
}

proc lane_count {channel} {
    global lanes
    return [llength $lanes($channel)]
}

# A0 counts its lanes downwards from the rows above it, the others upwards.
set top(A0) [expr {([lane_count A0] + 1) * $pitch}]
set edge(A) [expr {$top(A0) + 0.2}]
set edge(C) $edge(A)
set base(A1) [expr {$edge(A) + [tallest {A C}] - 0.1}]
set edge(B) [expr {$base(A1) + ([lane_count A1] + 1) * $pitch - 0.1}]
set base(B1) [expr {$edge(B) + [tallest B] + 0.2}]
set edge(D) [expr {$base(B1) + ([lane_count B1] + 1) * $pitch + 0.2}]
set base(D1) [expr {$edge(D) + [tallest D] + 0.2}]

proc track_y {channel net} {
    global lane_of pitch top base
    if {$channel eq "A0"} {
        return [expr {$top(A0) - ($lane_of($channel,$net) + 1) * $pitch}]
    }
    return [expr {$base($channel) + ($lane_of($channel,$net) + 1) * $pitch}]
}

# PLACEMENT
foreach {name type w l nf row drain gate source body} $devices {
    lassign [geometry $type $w $l $nf] finger half_x half_y diff_center gate_offset

    # Row A hangs from the top of its band, so every gate pad of the logic sits at A1.
    if {$row eq "A"} {
        set center_y [expr {$edge(A) + [tallest {A C}] - $half_y}]
    } else {
        set center_y [expr {$edge($row) + $half_y}]
    }
    if {$row_side($row) eq "down"} {
        set sign 1
        set contacts {topc 1 botc 0}
    } else {
        set sign -1
        set contacts {topc 0 botc 1}
    }
    set extent($name) [list [expr {$center($name) - $half_x}] [expr {$center_y - $half_y}] \
        [expr {$center($name) + $half_x}] [expr {$center_y + $half_y}]]

    # The generator puts the middle of the guard ring's lower left corner on the box.
    set corner_x [grid [expr {$center($name) - $half_x + 0.085}]]
    set corner_y [grid [expr {$center_y - $half_y + 0.085}]]
    box ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 guard 1 {*}$contacts

    set start($name,strip) [expr {$center_y + $sign * $diff_center}]

    # Gate contacts, joined by a bar where there are several fingers
    set pad_y [expr {$center_y + $sign * ($diff_center + $w / 2.0 + $gate_offset)}]
    if {$nf > 1} {
        set reach_x [expr {($nf / 2.0 - 0.5) * $finger + $l / 2.0 - 0.02}]
        rect metal1 [expr {$center($name) - $reach_x}] [expr {$pad_y - 0.115}] \
            [expr {$center($name) + $reach_x}] [expr {$pad_y + 0.115}]
    }
    set start($name,gate) $pad_y

    # Body contact on the guard ring corner nearest the channel
    set ring_x [expr {$center($name) - $half_x + 0.085}]
    set ring_y [expr {$center_y - $sign * ($half_y - 0.085)}]
    rect mcon [expr {$ring_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$ring_x - 0.115}] [expr {$ring_y - 0.145}] [expr {$ring_x + 0.115}] [expr {$ring_y + 0.145}]
    set start($name,ring) $ring_y
}

# WELLS
# One well for each PMOS row, so the generators' own wells merge.
foreach row {B D} {
    set box_list {}
    foreach {name type w l nf device_row drain gate source body} $devices {
        if {$device_row eq $row} {
            lappend box_list $extent($name)
        }
    }
    set x1 [tcl::mathfunc::min {*}[lmap item $box_list {lindex $item 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap item $box_list {lindex $item 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap item $box_list {lindex $item 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap item $box_list {lindex $item 3}]]
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# STUBS
# Each pin runs in metal1 from its device to its net's track and drops a via there. A strap steps
# out over the guard ring in metal2 and crosses the tracks in metal3.
foreach pin $pins {
    lassign $pin net channel x name feature strip_x
    set target [track_y $channel $net]
    if {$feature eq "strap"} {
        set y $start($name,strip)
        rect metal1 [expr {$strip_x - 0.13}] [expr {$y - 0.16}] [expr {$strip_x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$strip_x - 0.13}] [expr {$y - 0.13}] [expr {$strip_x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {min($x, $strip_x) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $strip_x) + 0.2}] [expr {$y + 0.2}]
        foreach level [list $y $target] {
            rect via2 [expr {$x - 0.14}] [expr {$level - 0.14}] [expr {$x + 0.14}] [expr {$level + 0.14}]
        }
        rect metal3 [expr {$x - 0.2}] [expr {min($y, $target) - 0.25}] [expr {$x + 0.2}] [expr {max($y, $target) + 0.25}]
        continue
    }
    set y $start($name,$feature)
    if {$target > $y} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$target + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$target - 0.16}] [expr {$x + 0.115}] $y
    }
    rect metal1 [expr {$x - 0.13}] [expr {$target - 0.16}] [expr {$x + 0.13}] [expr {$target + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$target - 0.13}] [expr {$x + 0.13}] [expr {$target + 0.13}]
}

# TRACKS AND RISERS
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    rect metal2 $from($key) [expr {$y - 0.15}] $to($key) [expr {$y + 0.15}]
}
set risers [lsort [array names riser]]
foreach net $risers {
    set heights [lmap channel $channels($net) {track_y $channel $net}]
    set span($net) [list [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
}
foreach first $risers {
    foreach second $risers {
        if {$first ne $second && abs($riser($first) - $riser($second)) < 1.0
                && [lindex $span($first) 0] < [lindex $span($second) 1] + 0.6
                && [lindex $span($second) 0] < [lindex $span($first) 1] + 0.6} {
            error "risers of $first and $second are too close"
        }
    }
}
foreach net $risers {
    set heights [lmap channel $channels($net) {track_y $channel $net}]
    set x $riser($net)
    foreach y $heights {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$heights] - 0.25}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$heights] + 0.25}]
}

# LABELS
# Ports in the schematic's order, then the inner nets that the closed-loop benches set or probe.
set index 0
foreach net {vdd vss set rst errp errn pg ib q qb state stateb gate_p gate_n} {
    set channel [lindex $channels($net) 0]
    set x $from($channel,$net)
    set y [track_y $channel $net]
    box [grid [expr {$x + 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal2
    if {$index < 10} {
        port make [incr index]
    }
}

select top cell
file mkdir build/layout
gds write build/layout/commutator.gds
quit -noprompt
