# comparator preamplifier
source layout/common.tcl

# Rows run from the array side (bottom) to the latch side (top), mirrored about
# x = 0. A row facing up has its gates on top. The first stage sits below its
# loads and the second stage above its own, so no output drain shares a channel
# with a first-stage drain. The outputs leave at the top, next to the latch.
#
# Each half of the first-stage quad is two 1.5 um fingers around one drain, and
# each half of the second-stage quad is a single 1 um finger. The Miller
# neutralization devices sit outside the second-stage quad, beside the ties.
#
# device: name model w l nf centre-x, the nets of its diffusions from the left,
# and its gate net. A gate of =L or =R is tied to that end's diffusion, and a
# diffusion of = to the gate, with no stub of its own.
set rows {
    {n up {
        {AZ1N  nfet_01v8     0.42 0.15 1 -16.045 {AZ_B VSS}         AZ}
        {AZ2N  nfet_01v8     0.42 0.15 1 -14.815 {AZ_BUF VSS}       AZ_B}
        {TL1   nfet_01v8     2    4    1 -4.0    {VSS TAIL1}        IBIAS}
        {TL2   nfet_01v8     3.2  4    1  4.0    {TAIL2 VSS}        IBIAS}
        {EQ2N  nfet_01v8     0.42 0.15 1  14.815 {VSS PEQ_BUF}      PEQ_B}
        {EQ1N  nfet_01v8     0.42 0.15 1  16.045 {VSS PEQ_B}        PEQ}
    }}
    {n down {
        {DUML  nfet_01v8_lvt 1.5  1.5  1 -10.645 {= =}              VSS}
        {INNA  nfet_01v8_lvt 1.5  1.5  2 -7.17   {TAIL1 MIDP TAIL1} INN}
        {INPA  nfet_01v8_lvt 1.5  1.5  2 -2.8    {TAIL1 MIDN TAIL1} INP}
        {EQN   nfet_01v8_lvt 0.42 0.15 1  0      {MIDP MIDN}        PEQ_BUF}
        {INPB  nfet_01v8_lvt 1.5  1.5  2  2.8    {TAIL1 MIDN TAIL1} INP}
        {INNB  nfet_01v8_lvt 1.5  1.5  2  7.17   {TAIL1 MIDP TAIL1} INN}
        {DUMR  nfet_01v8_lvt 1.5  1.5  1  10.645 {= =}              VSS}
    }}
    {p up {
        {AZ1P  pfet_01v8     0.84 0.15 1 -14.23  {AZ_B VDD}         AZ}
        {AZ2P  pfet_01v8     0.84 0.15 1 -13.0   {AZ_BUF VDD}       AZ_B}
        {SRCN  pfet_01v8_lvt 0.8  4    1 -6.3    {VDD MIDN}         VBP}
        {DION  pfet_01v8_lvt 0.84 1.0  1 -2.2    {VDD MIDN}         =R}
        {EQP   pfet_01v8_lvt 0.42 0.35 1  0      {MIDN MIDP}        PEQ_B}
        {DIOP  pfet_01v8_lvt 0.84 1.0  1  2.2    {MIDP VDD}         =L}
        {SRCP  pfet_01v8_lvt 0.8  4    1  6.3    {MIDP VDD}         VBP}
        {EQ2P  pfet_01v8     0.84 0.15 1  13.0   {VDD PEQ_BUF}      PEQ_B}
        {EQ1P  pfet_01v8     0.84 0.15 1  14.23  {VDD PEQ_B}        PEQ}
    }}
    {p up {
        {EOPL  pfet_01v8_lvt 0.42 0.35 1 -7.0    {OUTN OUTP}        PEQ_B}
        {AZPP  pfet_01v8     1    0.35 1 -5.2    {OUTN INP}         AZ_B}
        {LXN   pfet_01v8     2.2  0.5  1 -2.37   {VDD OUTN}         OUTP}
        {LDN   pfet_01v8     4    0.5  1 -0.79   {VDD OUTN}         =R}
        {LDP   pfet_01v8     4    0.5  1  0.79   {OUTP VDD}         =L}
        {LXP   pfet_01v8     2.2  0.5  1  2.37   {OUTP VDD}         OUTN}
        {AZNP  pfet_01v8     1    0.35 1  5.2    {INN OUTP}         AZ_B}
        {EOPR  pfet_01v8_lvt 0.42 0.35 1  7.0    {OUTP OUTN}        PEQ_B}
    }}
    {n down {
        {EONL  nfet_01v8_lvt 0.42 0.15 1 -7.6    {OUTN OUTP}        PEQ_BUF}
        {NEUN  nfet_01v8     2    0.15 1 -6.3    {OUTN OUTN}        MIDN}
        {AZPN  nfet_01v8_lvt 1    0.15 1 -5.2    {INP OUTN}         AZ_BUF}
        {DUM2L nfet_01v8_lvt 1    0.5  1 -3.95   {= =}              VSS}
        {N2A   nfet_01v8_lvt 1    0.5  1 -2.37   {OUTP TAIL2}       MIDN}
        {P2A   nfet_01v8_lvt 1    0.5  1 -0.79   {TAIL2 OUTN}       MIDP}
        {P2B   nfet_01v8_lvt 1    0.5  1  0.79   {OUTN TAIL2}       MIDP}
        {N2B   nfet_01v8_lvt 1    0.5  1  2.37   {TAIL2 OUTP}       MIDN}
        {DUM2R nfet_01v8_lvt 1    0.5  1  3.95   {= =}              VSS}
        {AZNN  nfet_01v8_lvt 1    0.15 1  5.2    {OUTP INN}         AZ_BUF}
        {NEUP  nfet_01v8     2    0.15 1  6.3    {OUTP OUTP}        MIDP}
        {EONR  nfet_01v8_lvt 0.42 0.15 1  7.6    {OUTP OUTN}        PEQ_BUF}
    }}
}

# metal3 trunks: net and x positions
set trunks {
    VSS     {-19.6 19.6}
    VDD     {-18.8 18.8}
    AZ_BUF  {-14.4}
    AZ_B    {-13.6}
    AZ      {-12.8}
    VBP     {-9.6 9.6}
    IBIAS   {-8.0}
    INP     {-7.2}
    MIDN    {-4.0}
    OUTN    {-1.6}
    TAIL1   {0}
    TAIL2   {-0.8 0.8}
    OUTP    {1.6}
    MIDP    {4.0}
    INN     {7.2}
    PEQ     {12.8}
    PEQ_B   {13.6}
    PEQ_BUF {14.4}
}

# ports at the edges: net, edge
set ports {
    VDD top OUTP top OUTN top
    VSS bottom INP bottom INN bottom AZ bottom PEQ bottom IBIAS bottom VBP bottom
}

# These nets keep metal1 only at the channel end of their diffusion strips,
# so the locali alone runs along the strip.
set short_nets {OUTP OUTN MIDP MIDN TAIL1 TAIL2}

set tap_half 17.6
set track_pitch 0.6
set track_half 0.14
set stub_half 0.07

# The outputs of both stages take the tracks next to the devices, and the
# inputs the ones after them. Where both nets of a pair need a track of their
# own, a quiet net runs between them, so that each sees the same neighbours.
# Between the two rows of the second stage the offset-tie gates also keep the
# output tracks away from the first-stage outputs.
set near_nets {{OUTN OUTP} {MIDN MIDP} {INP INN}}
set channel_order {
    2,lower {{MIDN} {TAIL1} {MIDP}}
    2,upper {{MIDN MIDP} {AZ_B} {AZ_BUF} {PEQ_B} {PEQ_BUF} {VDD}}
    4,lower {{OUTN} {AZ_B} {OUTP}}
    4,upper {{MIDP} {AZ_BUF} {MIDN} {PEQ_B}}
    5,lower {{OUTN} {TAIL2} {OUTP} {INP INN} {PEQ_BUF}}
}

# output tracks end at their via landings
set shared_nets {OUTN OUTP}

# Tracks of the inner net of a quad are drawn longer by these amounts, so that
# each pair of outputs carries the same wiring. The first layout left OUTP with
# 1.5 fF and MIDP with 1.0 fF more than their twins and gave -0.31 mV of
# nominal offset.
set track_trim {2,lower,MIDN 7.54 4,upper,MIDP 1.58 5,lower,OUTN 2.37}

# The first-stage loads take VDD from the channel above their row, which keeps
# the VDD track out of the channel that carries their drains.
set raised_sources {SRCN SRCP DION DIOP}

# Control tracks reach as far right as left. A track that crossed the INP
# trunk but not the INN one put 2 mV of offset into the comparator, from the
# edge of AZ_BUF at the end of cancellation.
set symmetric_nets {AZ AZ_B AZ_BUF PEQ PEQ_B PEQ_BUF}

# generator cell geometry, from the diffusion's lower left corner
proc finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc diffusion_width {l nf} {
    return [expr {$nf * [finger_pitch $l] + 0.29}]
}

proc strip_x {left l i} {
    return [expr {$left + 0.145 + $i * [finger_pitch $l]}]
}

proc gate_x {left l i} {
    return [expr {$left + 0.29 + $l / 2.0 + $i * [finger_pitch $l]}]
}

# gap between diffusion and gate pad
proc pad_gap {type} {
    return [expr {$type eq "n" ? 0.16 : 0.205}]
}

proc place_device {name model w l nf left base flip nets gate} {
    global short_nets raised_sources
    if {[string match nfet* $model]} {
        set ox 0.0
        set oy [expr {$flip eq "down" ? 0.44 : 0.13}]
    } else {
        set ox 0.18
        set oy 0.31
    }
    set topc [expr {$flip eq "up"}]
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc [expr {!$topc}]]]
    set anchor [expr {$flip eq "up" ? "+" : "-"}]
    foreach key {viadrn viasrc} first {0 1} {
        set short 1
        for {set i $first} {$i <= $nf} {incr i 2} {
            if {[lindex $nets $i] ni $short_nets} {set short 0}
        }
        if {$short} {dict set params $key ${anchor}1}
    }
    if {[string match =* $gate]} {dict set params viagate 0}

    # gate metal kept clear of the VDD stub that passes it
    if {$name in $raised_sources && ![string match =* $gate]} {
        dict set params viagate [expr {[lindex $nets 0] eq "VDD" ? "-60" : "+60"}]
    }
    box values [um [expr {$left - $ox}]] [um [expr {$base - $oy}]] \
        [um [expr {$left - $ox}]] [um [expr {$base - $oy}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
}

# tap strip of the well type below it, from x0 to x1 with its bottom at y0
proc tap_strip {type x0 x1 y0} {
    if {$type eq "n"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    set yc [expr {$y0 + 0.225}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + 0.45}]
    rect $contact [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
    rect locali [expr {$x0 + 0.1}] [expr {$yc - 0.165}] [expr {$x1 - 0.1}] [expr {$yc + 0.165}]
    return $yc
}

# Stubs are narrower than the via, so each via gets its own landing on both
# metals, long enough for the one-sided enclosure. Tracks are as wide as the
# landings to leave no notch between two vias on one track.
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc m1_stub {x ya yb} {
    global stub_half
    if {$ya > $yb} {lassign [list $ya $yb] yb ya}
    rect metal1 [expr {$x - $stub_half}] $ya [expr {$x + $stub_half}] $yb
}

# left-edge packing of net intervals onto tracks
proc pack_tracks {intervals key} {
    global near_nets channel_order shared_nets
    set order $near_nets
    if {[dict exists $channel_order $key]} {set order [dict get $channel_order $key]}
    set groups {}
    foreach nets $order {
        set group {}
        foreach item [lsort -real -index 1 $intervals] {
            if {[lindex $item 0] in $nets} {lappend group $item}
        }
        lappend groups $group
    }
    set rest {}
    foreach item [lsort -real -index 1 $intervals] {
        if {[lindex $item 0] ni [concat {*}$order]} {lappend rest $item}
    }
    lappend groups $rest

    # each group starts above the tracks of the groups before it
    set ends {}
    set last {}
    set result {}
    foreach group $groups {
        set floor [llength $ends]
        foreach item $group {
            lassign $item net lo hi
            set slot -1
            for {set i $floor} {$i < [llength $ends]} {incr i} {
                set margin 0.45
                if {$net in $shared_nets && [lindex $last $i] in $shared_nets} {set margin 0.2}
                if {[lindex $ends $i] + $margin <= $lo} {
                    set slot $i
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $hi
                lappend last $net
            } else {
                lset ends $slot $hi
                lset last $slot $net
            }
            lappend result [list $net $lo $hi $slot]
        }
    }
    return [list [llength $ends] $result]
}

draw_block preamp {
    set row_count [llength $rows]

    # A row whose diffusions face up has them level at the bottom, a row facing
    # down has them level at the top, so every stub to the channel is short.
    set row_w {}
    foreach row $rows {
        set max_w 0.0
        foreach device [lindex $row 2] {
            set max_w [expr {max($max_w, [lindex $device 2])}]
        }
        lappend row_w $max_w
    }

    # terminals: channel, side, net, x, kind, row, width
    # Channel k lies below row k. A stub from the row under a channel lands on
    # its lower tracks, one from the row over it on its upper tracks.
    set terminals {}
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $rows $r] type flip devices
        if {$flip eq "up"} {
            set gate_side [list [expr {$r + 1}] lower]
            set diff_side [list $r upper]
        } else {
            set gate_side [list $r upper]
            set diff_side [list [expr {$r + 1}] lower]
        }
        foreach device $devices {
            lassign $device name model w l nf cx nets gate
            set left [expr {$cx - [diffusion_width $l $nf] / 2.0}]
            for {set i 0} {$i <= $nf} {incr i} {
                if {[lindex $nets $i] eq "="} continue
                set side $diff_side
                if {$name in $raised_sources && [lindex $nets $i] eq "VDD"} {set side $gate_side}
                lappend terminals [list {*}$side [lindex $nets $i] [strip_x $left $l $i] sd $r $w]
            }
            if {![string match =* $gate]} {
                for {set i 0} {$i < $nf} {incr i} {
                    lappend terminals [list {*}$gate_side $gate [gate_x $left $l $i] gate $r $w]
                }
            }
        }
    }

    # tap strips in every channel between rows of one kind, and at both ends
    set channel_tap {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set below [lindex $rows [expr {max($c - 1, 0)}] 0]
        set above [lindex $rows [expr {min($c, $row_count - 1)}] 0]
        if {$below ne $above} {
            lappend channel_tap {}
            continue
        }
        lappend channel_tap $below
        set rail [expr {$below eq "n" ? "VSS" : "VDD"}]
        foreach x [list [expr {-$tap_half + 0.4}] [expr {$tap_half - 0.4}]] {
            lappend terminals [list $c lower $rail $x tap {} {}]
        }
    }

    # span of each net on each channel side, stretched to its trunks
    set spans [dict create]
    foreach term $terminals {
        lassign $term c side net x
        set key $c,$side,$net
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    set seen [dict create]
    foreach key [dict keys $spans] {
        dict lappend seen [lindex [split $key ,] 2] $key
    }
    foreach net [dict keys $seen] {
        if {![dict exists $trunks $net]} {
            if {[llength [dict get $seen $net]] > 1 || [dict exists $ports $net]} {
                error "net $net needs a trunk"
            }
            continue
        }
        foreach key [dict get $seen $net] {
            lassign [dict get $spans $key] lo hi
            foreach x [dict get $trunks $net] {
                set lo [expr {min($lo, $x)}]
                set hi [expr {max($hi, $x)}]
            }
            if {$net in $symmetric_nets} {
                set hi [expr {max(abs($lo), abs($hi))}]
                set lo [expr {-$hi}]
            }
            dict set spans $key [list $lo $hi]
        }
    }

    # channels and rows from the bottom up
    set track_y [dict create]
    set y 0.0
    set row_base {}
    set tap_y {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set tap [lindex $channel_tap $c]
        if {$tap ne ""} {
            lappend tap_y [tap_strip $tap -$tap_half $tap_half [expr {$y + 0.35}]]
            set y [expr {$y + 1.25}]
        } else {
            lappend tap_y {}
            set y [expr {$y + 0.35}]
        }
        foreach side {lower upper} {
            set intervals {}
            dict for {key span} $spans {
                lassign [split $key ,] kc kside net
                if {$kc == $c && $kside eq $side} {
                    set extension [expr {$net in $shared_nets ? 0.19 : 0.25}]
                    set trim 0.0
                    if {[dict exists $track_trim $key]} {set trim [dict get $track_trim $key]}
                    lappend intervals [list $net [expr {[lindex $span 0] - $extension - $trim}] [expr {[lindex $span 1] + $extension}]]
                }
            }
            lassign [pack_tracks $intervals $c,$side] count packed
            foreach item $packed {
                lassign $item net lo hi slot
                if {$side eq "upper"} {set slot [expr {$count - 1 - $slot}]}
                set ty [expr {$y + $track_half + $slot * $track_pitch}]
                dict set track_y $c,$side,$net $ty
                rect metal2 $lo [expr {$ty - $track_half}] $hi [expr {$ty + $track_half}]
                if {$net in {TAIL1 TAIL2 MIDP MIDN}} {
                    netlabel $net metal2 $lo [expr {$ty - $track_half}] $hi [expr {$ty + $track_half}]
                }
            }
            set y [expr {$y + $count * $track_pitch}]
        }
        if {$c == $row_count} {
            set y [expr {$y + 0.4}]
            break
        }
        set max_w [lindex $row_w $c]
        if {[lindex $rows $c 1] eq "up"} {
            set base [expr {$y + 0.45}]
            set y [expr {$base + $max_w + 0.45}]
        } else {
            set base [expr {$y + 0.9}]
            set y [expr {$base + $max_w + 0.15}]
        }
        lappend row_base $base
    }
    set top_edge $y

    # devices, and the ties between gate pad and diffusion
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $rows $r] type flip devices
        set max_w [lindex $row_w $r]
        foreach device $devices {
            lassign $device name model w l nf cx nets gate
            set width [diffusion_width $l $nf]
            set left [expr {$cx - $width / 2.0}]
            set base [lindex $row_base $r]
            if {$flip eq "down"} {set base [expr {$base + $max_w - $w}]}
            place_device $name $model $w $l $nf $left $base $flip $nets $gate
            set ties {}
            if {$gate eq "=L" || [lindex $nets 0] eq "="} {lappend ties [expr {$left + 0.03}]}
            if {$gate eq "=R" || [lindex $nets end] eq "="} {lappend ties [expr {$left + $width - 0.6}]}
            if {$flip eq "up"} {
                set y0 [expr {$base + $w - 0.2}]
                set y1 [expr {$base + $w + [pad_gap $type] + 0.23}]
            } else {
                set y0 [expr {$base - [pad_gap $type] - 0.23}]
                set y1 [expr {$base + 0.2}]
            }
            # a diode's gate has no metal1, so its tie is locali
            set layer [expr {[string match =* $gate] ? "locali" : "metal1"}]
            foreach x $ties {
                rect $layer $x $y0 [expr {$x + 0.57}] $y1
            }
        }
    }

    # stubs and vias
    set stubs {}
    foreach term $terminals {
        lassign $term c side net x kind r w
        set ty [dict get $track_y $c,$side,$net]
        if {$kind eq "tap"} {
            set yc [lindex $tap_y $c]
            rect metal1 [expr {$x - 0.115}] [expr {$yc - 0.145}] [expr {$x + 0.115}] [expr {$yc + 0.145}]
            rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
            m1_stub $x [expr {$yc - 0.2}] [expr {$ty + 0.18}]
            via1_at $x $ty
            lappend stubs [list $net $x [expr {$yc - 0.2}] [expr {$ty + 0.18}]]
            continue
        }
        lassign [lindex $rows $r] type flip
        set base [lindex $row_base $r]
        if {$flip eq "down"} {set base [expr {$base + [lindex $row_w $r] - $w}]}
        set end [expr {$side eq "lower" ? $ty + 0.18 : $ty - 0.18}]
        if {$kind eq "gate" && $flip eq "up"} {
            set start [expr {$base + $w + [pad_gap $type] + 0.05}]
        } elseif {$kind eq "gate"} {
            set start [expr {$base - [pad_gap $type] - 0.05}]
        } elseif {$flip eq "up"} {
            set start [expr {$base + 0.3}]
        } else {
            set start [expr {$base + $w - 0.3}]
        }
        m1_stub $x $start $end
        via1_at $x $ty
        lappend stubs [list $net $x [expr {min($start, $end)}] [expr {max($start, $end)}]]
    }

    # no two nets' stubs may come near each other
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net_a xa ya0 ya1
            lassign $b net_b xb yb0 yb1
            if {$net_a ne $net_b && abs($xa - $xb) < 0.42 && $ya0 < $yb1 + 0.14 && $yb0 < $ya1 + 0.14} {
                error "stubs of $net_a and $net_b clash at x = $xa"
            }
        }
    }

    # trunks, and the ports at their ends
    dict for {net xs} $trunks {
        set ys {}
        dict for {key ty} $track_y {
            if {[lindex [split $key ,] 2] eq $net} {lappend ys $ty}
        }
        if {$ys eq ""} {error "trunk $net has no tracks"}
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        set edge ""
        if {[dict exists $ports $net]} {set edge [dict get $ports $net]}
        if {$edge eq "top"} {set y1 $top_edge}
        if {$edge eq "bottom"} {set y0 0.0}
        foreach x $xs {
            rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
            foreach ty $ys {via2_at $x $ty}
        }
        set x [lindex $xs 0]
        if {$edge eq "top"} {
            pin $net metal3 [expr {$x - 0.2}] [expr {$top_edge - 0.4}] [expr {$x + 0.2}] $top_edge
        } elseif {$edge eq "bottom"} {
            pin $net metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
        }
    }

    # wells over each run of pfet rows, and over the tap strip past its end
    set well_x [expr {$tap_half + 0.4}]
    set r 0
    while {$r < $row_count} {
        if {[lindex $rows $r 0] ne "p"} {
            incr r
            continue
        }
        set first $r
        while {$r + 1 < $row_count && [lindex $rows [expr {$r + 1}] 0] eq "p"} {incr r}
        set y0 [expr {$first == 0 ? 0.0 : [lindex $row_base $first] - 0.5}]
        set y1 [expr {[lindex $row_base $r] + [lindex $row_w $r] + 0.5}]
        if {$r == $row_count - 1} {set y1 $top_edge}
        rect nwell -$well_x $y0 $well_x $y1
        incr r
    }
}
