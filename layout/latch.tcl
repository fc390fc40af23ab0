# comparator latch, mirrored about x = 0 (OP side left, ON side right)
source layout/common.tcl

# geometry
set sd 0.36
set rail 0.48
set quad_bottom 1.2
set quad_gap 1.325
set quad_top [expr {$quad_bottom + 8.0 + $quad_gap}]
set tail1_y [expr {$quad_top + 0.65}]
set channel [expr {$quad_top + 1.2}]
set n_level [expr {$channel - 2.0}]
set local_rail [expr {$n_level - 0.9}]
set pitch 0.5

set terminals {}
set dry 0

# Placement runs twice, first without painting to collect the terminals that
# size the routing channel.
proc r {args} {
    global dry
    if {!$dry} {
        rect {*}$args
    }
}

proc via1_at {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a narrow second-metal line, with the pad that the enclosure rules ask for
proc via1_pad {x y} {
    via1_at $x $y
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc m1_column {x y0 y1} {
    r m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc m3_column {x y0 y1} {
    r m3 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}]
}

proc m2_track {x0 x1 y {half 0.17}} {
    r m2 [expr {min($x0, $x1) - 0.2}] [expr {$y - $half}] [expr {max($x0, $x1) + 0.2}] [expr {$y + $half}]
}

proc terminal {net x y side} {
    global terminals
    lappend terminals [list $net $x $y $side]
}

# contacted source or drain strip between y0 and y1
proc strip {type cx y0 y1} {
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    r $contact [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
    r li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
    r mcon [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
    r m1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
}

# poly contact with li, mcon and a first-metal pad
proc gate_contact {x y} {
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc fet_length {nf l} {
    global sd
    return [expr {$nf * $l + ($nf + 1) * $sd}]
}

# One transistor of nf fingers. Its diffusion starts at x0 and rests on base
# (NMOS bottom, PMOS top). The gate bar sits on the channel side and is
# contacted in a column just outside the diffusion on the side named, or on
# both. The strips list gives the net of each source or drain, left to right.
proc fet {type x0 base w l strips gate side} {
    global sd
    set nf [expr {[llength $strips] - 1}]
    set x1 [expr {$x0 + [fet_length $nf $l]}]
    if {$type eq "n"} {
        set y0 $base
        set y1 [expr {$y0 + $w}]
        set bar0 [expr {$y1 + 0.2}]
        set bar1 [expr {$y1 + 0.47}]
        set gate_y [expr {$y1 + 0.335}]
        r ndiff $x0 $y0 $x1 $y1
    } else {
        set y1 $base
        set y0 [expr {$y1 - $w}]
        set bar0 [expr {$y0 - 0.47}]
        set bar1 [expr {$y0 - 0.2}]
        set gate_y [expr {$y0 - 0.335}]
        r pdiff $x0 $y0 $x1 $y1
    }

    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$x0 + $sd + $i * ($l + $sd)}]
        if {$type eq "n"} {
            r poly $g0 [expr {$y0 - 0.13}] [expr {$g0 + $l}] $bar1
        } else {
            r poly $g0 $bar0 [expr {$g0 + $l}] [expr {$y1 + 0.13}]
        }
    }
    set bar_left [expr {$x0 + $sd}]
    set bar_right [expr {$x1 - $sd}]
    set columns {}
    if {$side in {left both}} {
        set bar_left [expr {$x0 - 0.485}]
        lappend columns [expr {$x0 - 0.32}]
    }
    if {$side in {right both}} {
        set bar_right [expr {$x1 + 0.485}]
        lappend columns [expr {$x1 + 0.32}]
    }
    r poly $bar_left $bar0 $bar_right $bar1
    foreach x $columns {
        gate_contact $x $gate_y
        terminal $gate $x $gate_y $type
    }

    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $sd / 2.0 + $i * ($l + $sd)}]
        strip $type $cx $y0 $y1
        set net [lindex $strips $i]
        if {$type eq "n"} {
            terminal $net $cx [expr {$net eq "VSS" ? $y0 : $y1}] n
        } else {
            terminal $net $cx [expr {$net in {VDD TAIL2} ? $y1 : $y0}] p
        }
    }
}

# The OP-side device ends at distance inner from the axis, and its ON-side copy
# is mirrored with the strips reversed. Returns the distance of the outer end.
proc fet_pair {type inner base w l strips gate_left gate_right} {
    set nf [expr {[llength $strips] - 1}]
    set length [fet_length $nf $l]
    fet $type [expr {-$inner - $length}] $base $w $l $strips $gate_left left
    set mirrored [lreverse $strips]
    foreach pair {{OP ON} {DIP DIN} {OPB ONB} {OUT ONBB}} {
        lassign $pair a b
        set mirrored [lmap net $mirrored {expr {$net eq $a ? $b : $net}}]
    }
    fet $type $inner $base $w $l $mirrored $gate_right right
    return [expr {$inner + $length}]
}

# Input quad, cross-coupled 2 x 2 with fingers of 4 um. The lower row reads
# DIP A TAIL1 B DIN and the upper row DIN B TAIL1 A DIP, so the quad is its own
# mirror image with OP and ON sides exchanged. A dummy gate closes each row end.
proc input_quad {} {
    global quad_bottom quad_gap sd tail1_y rail
    set l 0.5
    set low0 $quad_bottom
    set low1 [expr {$low0 + 4.0}]
    set high0 [expr {$low1 + $quad_gap}]
    set high1 [expr {$high0 + 4.0}]

    foreach y0 [list $low0 $high0] {
        set y1 [expr {$y0 + 4.0}]
        r ndiff -1.04 $y0 1.04 $y1
        foreach cx {-0.86 0 0.86} {
            strip n $cx $y0 $y1
        }
    }

    # gates, lower row contacted below and upper row in the gap
    set low_y [expr {$low0 - 0.335}]
    set high_y [expr {$high0 - 0.335}]
    foreach x {-0.43 0.43} {
        r poly [expr {$x - 0.25}] [expr {$low0 - 0.47}] [expr {$x + 0.25}] [expr {$low1 + 0.13}]
        gate_contact $x $low_y
        r poly [expr {$x - 0.25}] [expr {$high0 - 0.47}] [expr {$x + 0.25}] [expr {$high1 + 0.13}]
        gate_contact $x $high_y
    }

    # lvt channels: the preamp holds its outputs near 0.62 V at ss_cold, where
    # regular devices took 13.7 ns to decide 1 mV
    foreach x {-0.43 0.43} {
        r nfetlvt [expr {$x - 0.25}] $low0 [expr {$x + 0.25}] $low1
        r nfetlvt [expr {$x - 0.25}] $high0 [expr {$x + 0.25}] $high1
    }

    # Each input climbs over the outer half of its own lower finger on second
    # metal and crosses to its upper gate in the gap. INN crosses under INP and
    # the tail strap on local interconnect, so the inputs overlap only where
    # they cross.
    set col 0.62
    set inn_y [expr {$high_y - 0.5}]
    set inp_y [expr {$high_y - 0.12}]
    r m2 [expr {-$col - 0.07}] 0 [expr {-$col + 0.07}] [expr {$inp_y + 0.07}]
    r m2 [expr {-$col - 0.07}] [expr {$inp_y - 0.07}] 0.5 [expr {$inp_y + 0.07}]
    r m2 0.36 [expr {$inp_y - 0.07}] 0.5 [expr {$high_y + 0.16}]
    via1_pad -$col $low_y
    r m1 [expr {-$col - 0.13}] [expr {$low_y - 0.16}] -0.43 [expr {$low_y + 0.16}]
    via1_pad 0.43 $high_y
    r m2 [expr {$col - 0.07}] 0 [expr {$col + 0.07}] $inn_y
    via1_pad $col $low_y
    r m1 0.43 [expr {$low_y - 0.16}] [expr {$col + 0.13}] [expr {$low_y + 0.16}]
    via1_pad $col $inn_y
    r m1 [expr {$col - 0.16}] [expr {$inn_y - 0.16}] [expr {$col + 0.16}] [expr {$inn_y + 0.16}]
    r mcon [expr {$col - 0.085}] [expr {$inn_y - 0.085}] [expr {$col + 0.085}] [expr {$inn_y + 0.085}]
    r li -0.515 [expr {$inn_y - 0.085}] [expr {$col + 0.17}] [expr {$inn_y + 0.085}]
    r li -0.515 [expr {$inn_y - 0.085}] -0.345 $high_y
    if {!$::dry} {
        pin INP m2 [expr {-$col - 0.07}] 0 [expr {-$col + 0.07}] 0.4
        pin INN m2 [expr {$col - 0.07}] 0 [expr {$col + 0.07}] 0.4
    }

    # tail strap through both rows to the tail track above the quad
    m1_column 0 $low0 [expr {$tail1_y + 0.17}]
    via1_at 0 $tail1_y
    terminal TAIL1 0 $tail1_y q

    # Tap strips between the rows, tied to the dummy columns. They stop short
    # of the input crossing, which shares their height.
    set tap_y $inn_y
    foreach side {-1 1} {
        set x0 [expr {$side * 1.15}]
        set x1 [expr {$side * 2.71}]
        r psd [expr {min($x0, $x1)}] [expr {$tap_y - 0.19}] [expr {max($x0, $x1)}] [expr {$tap_y + 0.19}]
        r psc [expr {min($x0, $x1) + 0.2}] [expr {$tap_y - 0.085}] [expr {max($x0, $x1) - 0.2}] [expr {$tap_y + 0.085}]
        r li [expr {min($x0, $x1)}] [expr {$tap_y - 0.17}] [expr {max($x0, $x1)}] [expr {$tap_y + 0.17}]
    }
    foreach x {-2.53 -1.67 1.67 2.53} {
        r mcon [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
    }

    # Each lower drain steps out of the quad on first metal and rises on third
    # metal, on its own side, straight to the channel. The upper drains leave
    # from their top ends.
    foreach side {-1 1} net {DIP DIN} {
        set near [expr {$side * 0.86}]
        set x [expr {$side * 1.19}]
        set y [expr {$low1 - 0.3}]
        r m1 [expr {min($near, $x) - 0.13}] [expr {$y - 0.16}] [expr {max($near, $x) + 0.13}] [expr {$y + 0.16}]
        via1_at $x $y
        via2_at $x $y
        terminal $net $x $y r
    }
    terminal DIP 0.86 $high1 n
    terminal DIN -0.86 $high1 n
    if {!$::dry} {
        set label_y [expr {$high1 - 0.5}]
        netlabel DIP m1 0.73 $label_y 0.99 [expr {$label_y + 0.3}]
        netlabel DIN m1 -0.99 $label_y -0.73 [expr {$label_y + 0.3}]
    }

    # dummies, gate, source and drain on VSS
    foreach side {-1 1} {
        set d0 [expr {$side < 0 ? -2.71 : 1.49}]
        set d1 [expr {$d0 + 1.22}]
        set gx [expr {$d0 + $sd + $l / 2.0}]
        set strips [list [expr {$d0 + 0.18}] [expr {$d1 - 0.18}]]
        foreach y0 [list $low0 $high0] py [list $low_y [expr {$high1 + 0.335}]] {
            set y1 [expr {$y0 + 4.0}]
            r ndiff $d0 $y0 $d1 $y1
            r poly [expr {$gx - 0.25}] [expr {min($py - 0.135, $y0 - 0.13)}] [expr {$gx + 0.25}] [expr {max($py + 0.135, $y1 + 0.13)}]
            r pc [expr {$gx - 0.085}] [expr {$py - 0.085}] [expr {$gx + 0.085}] [expr {$py + 0.085}]
            r li [expr {$d0 + 0.095}] [expr {$py - 0.085}] [expr {$d1 - 0.095}] [expr {$py + 0.085}]
            foreach cx $strips {
                strip n $cx $y0 $y1
                r li [expr {$cx - 0.085}] [expr {min($py - 0.085, $y1)}] [expr {$cx + 0.085}] [expr {max($py + 0.085, $y0)}]
            }
        }
        foreach cx $strips {
            m1_column $cx [expr {$rail / 2}] $high1
        }
    }
}

proc place_devices {} {
    global quad_bottom n_level p_top clock_shields
    set gap 0.75
    set clock_shields {}

    # The clock buffers stand further off, and face the output buffers with a
    # supply strip on both sides, to keep clock coupling on OPB and ONB alike.
    set clock_gap 1.5

    # NMOS: quad, then the tail and the rest above the local rails
    input_quad
    fet_pair n 3.6 $n_level 0.5 0.15 {VSS TAIL1} CLK CLK
    set edge [fet_pair n 5.85 $n_level 1.0 0.3 {VSS OP VSS} DIP DIN]
    set edge [fet_pair n [expr {$edge + $gap}] $n_level 1.0 0.3 {VSS OP} ON OP]
    set edge [fet_pair n [expr {$edge + $gap}] $n_level 0.42 0.15 {VSS OPB} OP ON]
    set edge [fet_pair n [expr {$edge + $gap}] $n_level 0.84 0.15 {VSS OUT} OPB ONB]
    set x [expr {-$edge - $clock_gap - [fet_length 2 0.15]}]
    fet n $x $n_level 0.84 0.15 {VSS CLK VSS} CLK_B left
    set x [expr {$x - $gap - [fet_length 1 0.15]}]
    fet n $x $n_level 0.84 0.15 {VSS CLK_B} COMPCLK left
    fet n [expr {$edge + $clock_gap}] $n_level 0.84 0.15 {VSS CLKB} CLK right
    set reach [expr {$edge + $clock_gap + 0.18}]
    lappend clock_shields [list n [expr {-$reach}]] [list n $reach]

    # PMOS
    fet p -1.2 $p_top 1.0 0.15 {VDD TAIL2 VDD TAIL2 VDD} CLKB both
    set edge [fet_pair p 1.95 $p_top 1.0 0.3 {TAIL2 OP TAIL2} ON OP]
    set edge [fet_pair p [expr {$edge + $gap}] $p_top 0.84 0.15 {VDD DIP} CLK CLK]
    set edge [fet_pair p [expr {$edge + $gap}] $p_top 0.84 0.15 {VDD OPB} OP ON]
    set edge [fet_pair p [expr {$edge + $gap}] $p_top 0.84 0.15 {VDD OUT VDD} OPB ONB]
    set x [expr {-$edge - $clock_gap - [fet_length 4 0.15]}]
    fet p $x $p_top 0.84 0.15 {VDD CLK VDD CLK VDD} CLK_B left
    set x [expr {$x - $gap - [fet_length 2 0.15]}]
    fet p $x $p_top 0.84 0.15 {VDD CLK_B VDD} COMPCLK left
    fet p [expr {$edge + $clock_gap}] $p_top 0.84 0.15 {VDD CLKB VDD} CLK right
    set reach [expr {$edge + $clock_gap + 0.18}]
    lappend clock_shields [list p [expr {-$reach}]] [list p $reach]
}

proc hull {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc overlaps {a b} {
    lassign $a a0 a1
    lassign $b b0 b1
    return [expr {$a0 < $b1 + 0.8 && $b0 < $a1 + 0.8}]
}

# Each group of nets takes tracks of its own, in order from the bottom. Nets of a
# group share a track where their spans leave room, unless the group is marked apart.
proc assign_tracks {groups spans first} {
    set tracks {}
    set next $first
    foreach group $groups {
        set used {}
        set apart [expr {[lindex $group 0] eq "apart"}]
        if {$apart} {
            set group [lrange $group 1 end]
        }
        foreach net $group {
            if {$apart} {
                dict set tracks $net [expr {$next + [llength $used]}]
                lappend used [list [dict get $spans $net]]
                continue
            }
            set span [dict get $spans $net]
            set index 0
            while {$index < [llength $used]} {
                set clear 1
                foreach other [lindex $used $index] {
                    if {[overlaps $span $other]} { set clear 0 }
                }
                if {$clear} break
                incr index
            }
            if {$index == [llength $used]} {
                lappend used [list $span]
            } else {
                lset used $index [concat [lindex $used $index] [list $span]]
            }
            dict set tracks $net [expr {$next + $index}]
        }
        incr next [llength $used]
    }
    return [list $tracks $next]
}

set pairs {{OP ON} {DIP DIN} {OPB ONB} {OUT ONBB}}
# OP and ON take tracks of their own between shields. On neighbouring tracks
# they coupled about 3.5 fF across the regenerative pair, which counts twice.
set n_groups {VSS {DIP DIN} VSS OP VSS ON VSS {OPB ONB} {OUT ONBB} CLK CLKB {CLK_B COMPCLK}}
# DIP and DIN take two tracks on the PMOS side as well, so that their jumpers
# come out equally long.
set p_groups {{CLK_B COMPCLK} CLKB CLK {OUT ONBB} {OPB ONB} VDD {apart DIP DIN} VDD OP VDD ON VDD}

draw_block latch {
    # first pass: terminals only
    set dry 1
    set p_top 30.0
    place_devices
    set xs [lmap t $terminals {lindex $t 1}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]

    # channel terminals of each side
    set n_xs {}
    set p_xs {}
    foreach t $terminals {
        lassign $t net x y side
        if {$net in {VSS VDD TAIL1 TAIL2}} continue
        dict lappend [expr {$side in {n r} ? "n_xs" : "p_xs"}] $net $x
    }
    dict lappend n_xs COMPCLK [expr {$left + 0.2}]

    # Third-metal columns: the OUT riser, a copy of it on ONBB, the quad's drain
    # risers, and one jumper per net between its two tracks (mirrored for the
    # pairs, and doubled about the axis for CLK and CLKB).
    set out_x [tcl::mathfunc::min {*}[dict get $p_xs OUT]]
    set risers [list [list $out_x OUT] [list [expr {-$out_x}] ONBB] {-1.19 DIP} {1.19 DIN}]
    set jumpers {}
    set mates {}
    foreach pair $pairs {
        lassign $pair a b
        dict set mates $a $b
        dict set mates $b $a
    }
    foreach net {OP DIP OPB OUT CLK CLKB CLK_B COMPCLK} {
        set mirror [expr {[dict exists $mates $net] ? [dict get $mates $net] : ""}]
        set both [expr {$mirror ne "" || $net in {CLK CLKB}}]
        set p_mean [expr {[tcl::mathop::+ {*}[dict get $p_xs $net]] / [llength [dict get $p_xs $net]]}]
        set candidates [lsort -real -command [list apply {{m a b} {expr {abs($a - $m) < abs($b - $m) ? -1 : 1}}} $p_mean] \
            [concat [dict get $p_xs $net] [dict get $n_xs $net]]]
        set chosen {}
        foreach x $candidates {
            set clear 1
            set places [list [list $x $net]]
            if {$both} {
                lappend places [list [expr {-$x}] [expr {$mirror ne "" ? $mirror : $net}]]
                if {abs($x) < 0.5} { set clear 0 }
            }
            foreach place_owner $places {
                lassign $place_owner place owner
                foreach riser $risers {
                    lassign $riser other other_net
                    if {abs($place - $other) < 0.9 && $other_net ne $owner} { set clear 0 }
                }
            }
            if {$clear} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            error "no jumper column for $net"
        }
        if {$mirror ne ""} {
            set jumper_list [list [list $net $chosen] [list $mirror [expr {-$chosen}]]]
        } elseif {$both} {
            set jumper_list [list [list $net $chosen] [list $net [expr {-$chosen}]]]
        } else {
            set jumper_list [list [list $net $chosen]]
        }
        foreach jumper $jumper_list {
            lassign $jumper owner x
            lappend risers [list $x $owner]
            lappend jumpers $jumper
            dict lappend n_xs $owner $x
            dict lappend p_xs $owner $x
        }
    }

    # spans, mirrored for the pairs and symmetric for CLK and CLKB
    set full [list $left $right]
    set n_spans [dict create VSS $full]
    set p_spans [dict create VDD $full]
    foreach side {n p} {
        set table [set ${side}_xs]
        dict for {net xs} $table {
            set span [hull $xs]
            if {[dict exists $mates $net]} {
                set mirrored [lmap x [dict get $table [dict get $mates $net]] {expr {-$x}}]
                set span [hull [concat $xs $mirrored]]
            } elseif {$net in {CLK CLKB}} {
                set span [hull [concat $xs [lmap x $xs {expr {-$x}}]]]
            }
            dict set ${side}_spans $net $span
        }
    }
    lassign [assign_tracks $n_groups $n_spans 0] n_track n_count
    lassign [assign_tracks $p_groups $p_spans $n_count] p_track count
    set top_track [expr {$channel + ($count - 1) * $pitch}]
    set p_top [expr {$top_track + 1.8}]

    # second pass: devices
    set dry 0
    set terminals {}
    place_devices

    # channel
    set shields {}
    foreach side {n p} shield {VSS VDD} {
        set index [expr {$side eq "n" ? 0 : $n_count}]
        foreach group [set ${side}_groups] {
            if {$group eq $shield} {
                lappend shields [list $shield [expr {$channel + $index * $pitch}]]
                incr index
            } else {
                set tracks [lmap net [lsearch -all -inline -not $group apart] {dict get [set ${side}_track] $net}]
                set index [expr {[tcl::mathfunc::max {*}$tracks] + 1}]
            }
        }
    }
    proc track_y {side net} {
        upvar #0 channel channel pitch pitch
        upvar n_track n_track p_track p_track
        return [expr {$channel + [dict get [set ${side}_track] $net] * $pitch}]
    }
    foreach side {n p} {
        dict for {net span} [set ${side}_spans] {
            if {$net in {VSS VDD}} continue
            m2_track {*}$span [track_y $side $net] 0.07
        }
    }
    # A pair's two jumpers both span from the lower of its first tracks to the
    # higher of its last, so that each passes the same neighbours.
    foreach jumper $jumpers {
        lassign $jumper net x
        set y0 [track_y n $net]
        set y1 [track_y p $net]
        via2_at $x $y0
        via2_at $x $y1
        if {[dict exists $mates $net]} {
            set mate [dict get $mates $net]
            set y0 [expr {min($y0, [track_y n $mate])}]
            set y1 [expr {max($y1, [track_y p $mate])}]
        }
        m3_column $x $y0 $y1
    }

    # rails, local rails and tail tracks
    set vdd_y [expr {$p_top + 1.0}]
    set tail2_y [expr {$p_top + 0.5}]
    rect m1 $left 0 $right $rail
    rect m1 $left $vdd_y $right [expr {$vdd_y + $rail}]
    set local_mid [expr {$local_rail + $rail / 2}]
    foreach side {-1 1} {
        set inner [expr {$side * 4.1}]
        set outer [expr {$side < 0 ? $left : $right}]
        rect m1 [expr {min($inner, $outer)}] $local_rail [expr {max($inner, $outer)}] [expr {$local_rail + $rail}]
        rect m1 [expr {min($inner, $inner + $side * 0.3)}] [expr {$rail / 2}] [expr {max($inner, $inner + $side * 0.3)}] $local_mid
        rect m1 [expr {min($outer, $outer - $side * 0.6)}] [expr {$rail / 2}] [expr {max($outer, $outer - $side * 0.6)}] $local_mid
        rect psd [expr {min($inner, $outer)}] [expr {$local_rail + 0.05}] [expr {max($inner, $outer)}] [expr {$local_rail + 0.43}]
        rect psc [expr {min($inner, $outer) + 0.2}] [expr {$local_mid - 0.085}] [expr {max($inner, $outer) - 0.2}] [expr {$local_mid + 0.085}]
        rect li [expr {min($inner, $outer)}] [expr {$local_rail + 0.07}] [expr {max($inner, $outer)}] [expr {$local_rail + 0.41}]
        rect mcon [expr {min($inner, $outer) + 0.2}] [expr {$local_mid - 0.085}] [expr {max($inner, $outer) - 0.2}] [expr {$local_mid + 0.085}]
    }
    set tail1_xs {}
    set tail2_xs {}
    foreach t $terminals {
        lassign $t net x y side
        if {$net eq "TAIL1"} { lappend tail1_xs $x }
        if {$net eq "TAIL2"} { lappend tail2_xs $x }
    }
    m2_track {*}[hull $tail1_xs] $tail1_y
    m2_track {*}[hull $tail2_xs] $tail2_y

    # shields, tied at both cell edges
    foreach shield $shields {
        lassign $shield net y
        m2_track [expr {$left + 0.3}] [expr {$right - 0.3}] $y 0.07
        foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
            via1_pad $x $y
            if {$net eq "VSS"} {
                m1_column $x $local_mid [expr {$y + 0.17}]
            } else {
                m1_column $x [expr {$vdd_y + $rail / 2}] [expr {$y - 0.17}]
            }
        }
    }

    # The supply strips that face the output buffers rise to the shield beside
    # OPB and ONB. Without them the OPB gate column ran next to CLK, the ONB one
    # next to CLKB, and the two took opposite kicks at the strobe.
    foreach shield $clock_shields {
        lassign $shield side x
        if {$side eq "n"} {
            set y [expr {[track_y n OPB] - $pitch}]
            m1_column $x [expr {$n_level + 0.84}] [expr {$y + 0.17}]
        } else {
            set y [expr {[track_y p OPB] + $pitch}]
            m1_column $x [expr {$p_top - 0.84}] [expr {$y - 0.17}]
        }
        via1_pad $x $y
    }

    # Verticals from each terminal. Those of a pair all run to the farther of
    # the pair's two tracks, so that both nets carry the same first metal.
    foreach t $terminals {
        lassign $t net x y side
        switch $net {
            VSS {
                m1_column $x [expr {$y > $local_rail ? $local_mid : $rail / 2}] $y
            }
            VDD {
                m1_column $x $y [expr {$vdd_y + $rail / 2}]
            }
            TAIL1 {
                if {$side ne "q"} {
                    m1_column $x $y [expr {$tail1_y + 0.17}]
                    via1_at $x $tail1_y
                }
            }
            TAIL2 {
                m1_column $x $y [expr {$tail2_y + 0.17}]
                via1_at $x $tail2_y
            }
            default {
                set channel_side [expr {$side eq "p" ? "p" : "n"}]
                set ty [track_y $channel_side $net]
                set end $ty
                if {[dict exists $mates $net]} {
                    set other [track_y $channel_side [dict get $mates $net]]
                    set end [expr {$side eq "p" ? min($ty, $other) : max($ty, $other)}]
                }
                if {$side eq "r"} {
                    # drain riser from the quad
                    rect m3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$end + 0.2}]
                    via2_at $x $ty
                    continue
                }
                m1_column $x $y [expr {$side eq "n" ? $end + 0.17 : $end - 0.17}]
                via1_pad $x $ty
            }
        }
    }

    # probed inner nets
    set labelled {}
    foreach t $terminals {
        lassign $t net x y side
        if {$net in {OP ON ONBB} && $side eq "n" && $net ni $labelled} {
            netlabel $net m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.2}]
            lappend labelled $net
        }
    }

    # taps under the main rails
    rect psd $left 0.05 $right 0.43
    rect psc [expr {$left + 0.2}] 0.155 [expr {$right - 0.2}] 0.325
    rect li $left 0.07 $right 0.41
    rect mcon [expr {$left + 0.2}] 0.155 [expr {$right - 0.2}] 0.325
    set tap_y [expr {$vdd_y + $rail / 2}]
    rect nsd $left [expr {$tap_y - 0.19}] $right [expr {$tap_y + 0.19}]
    rect nsc [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    rect li $left [expr {$tap_y - 0.17}] $right [expr {$tap_y + 0.17}]
    rect mcon [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    rect nwell [expr {$left - 0.2}] [expr {$p_top - 1.7}] [expr {$right + 0.2}] [expr {$vdd_y + $rail + 0.2}]

    # ports, and a copy of the OUT riser on ONBB
    pin VSS m1 $left 0 [expr {$left + 0.5}] $rail
    pin VDD m1 $left $vdd_y [expr {$left + 0.5}] [expr {$vdd_y + $rail}]
    set y [track_y n COMPCLK]
    pin COMPCLK m2 [expr {$left + 0.0}] [expr {$y - 0.17}] [expr {$left + 0.4}] [expr {$y + 0.17}]
    set top [expr {$vdd_y + $rail + 0.2}]
    foreach net {OUT ONBB} x [list $out_x [expr {-$out_x}]] {
        set y [track_y p $net]
        via2_at $x $y
        m3_column $x $y $top
    }
    pin OUT m3 [expr {$out_x - 0.2}] [expr {$top - 0.4}] [expr {$out_x + 0.2}] $top
}
