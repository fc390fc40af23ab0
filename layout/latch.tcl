# comparator latch, mirrored about x = 0 (OP side left, ON side right)
source layout/common.tcl

# geometry
set sd 0.36
set rail 0.48
set tail1_y 0.97
set n_bottom 2.1
set track_pitch 0.6
set track_width 0.34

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

proc via2_at {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc terminal {net x y dir} {
    global terminals
    lappend terminals [list $net $x $y $dir]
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

# One transistor of nf fingers. Its diffusion starts at x0, the gate bar sits on
# the channel side and is contacted in a column just outside the diffusion on
# the side named. The strips list gives the net of each source or drain, left to right.
proc fet {type x0 w l strips gate side} {
    global sd n_bottom p_top
    set nf [expr {[llength $strips] - 1}]
    set length [expr {$nf * $l + ($nf + 1) * $sd}]
    set x1 [expr {$x0 + $length}]
    if {$type eq "n"} {
        set y0 $n_bottom
        set y1 [expr {$y0 + $w}]
        set bar0 [expr {$y1 + 0.2}]
        set bar1 [expr {$y1 + 0.47}]
        set gate_y [expr {$y1 + 0.335}]
        r ndiff $x0 $y0 $x1 $y1
    } else {
        set y1 $p_top
        set y0 [expr {$y1 - $w}]
        set bar0 [expr {$y0 - 0.47}]
        set bar1 [expr {$y0 - 0.2}]
        set gate_y [expr {$y0 - 0.335}]
        r pdiff $x0 $y0 $x1 $y1
    }
    set gate_x [expr {$side eq "left" ? $x0 - 0.32 : $x1 + 0.32}]

    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$x0 + $sd + $i * ($l + $sd)}]
        if {$type eq "n"} {
            r poly $g0 [expr {$y0 - 0.13}] [expr {$g0 + $l}] $bar1
        } else {
            r poly $g0 $bar0 [expr {$g0 + $l}] [expr {$y1 + 0.13}]
        }
    }
    set first [expr {$x0 + $sd}]
    set last [expr {$x1 - $sd}]
    if {$side eq "left"} {
        r poly [expr {$gate_x - 0.165}] $bar0 $last $bar1
    } else {
        r poly $first $bar0 [expr {$gate_x + 0.165}] $bar1
    }
    gate_contact $gate_x $gate_y
    terminal $gate $gate_x $gate_y [expr {$type eq "n" ? "up" : "down"}]

    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $sd / 2.0 + $i * ($l + $sd)}]
        strip $type $cx $y0 $y1
        set net [lindex $strips $i]
        if {$type eq "n"} {
            if {$net in {VSS TAIL1}} {
                terminal $net $cx $y0 down
            } else {
                terminal $net $cx $y1 up
            }
        } else {
            if {$net in {VDD TAIL2}} {
                terminal $net $cx $y1 up
            } else {
                terminal $net $cx $y0 down
            }
        }
    }
    return $length
}


proc fet_length {nf l} {
    global sd
    return [expr {$nf * $l + ($nf + 1) * $sd}]
}

# The OP-side device ends at distance inner from the axis, and its ON-side copy
# is mirrored with the strips reversed. Returns the distance of the outer end.
proc fet_pair {type inner w l strips gate_left gate_right} {
    set nf [expr {[llength $strips] - 1}]
    set length [fet_length $nf $l]
    fet $type [expr {-$inner - $length}] $w $l $strips $gate_left left
    set mirrored [lreverse $strips]
    foreach pair {{OP ON} {DIP DIN} {OPB ONB} {OUT ONBB}} {
        lassign $pair a b
        set mirrored [lmap net $mirrored {expr {$net eq $a ? $b : $net}}]
    }
    fet $type $inner $w $l $mirrored $gate_right right
    return [expr {$inner + $length}]
}

# Input quad A B B A with a dummy gate at each end. The middle DIN region is
# twice as wide as the end DIP regions so that both nodes carry the same
# junction area.
proc input_quad {} {
    global n_bottom sd
    set y0 $n_bottom
    set y1 [expr {$y0 + 4.0}]
    set l 0.5
    set x0 -2.08
    r ndiff $x0 $y0 [expr {-$x0}] $y1
    set regions {{-1.9 DIP} {-1.04 TAIL1} {0 DIN} {1.04 TAIL1} {1.9 DIP}}
    foreach region $regions {
        lassign $region cx net
        strip n $cx $y0 $y1
        if {$net eq "TAIL1"} {
            terminal $net $cx $y0 down
        } else {
            terminal $net $cx $y1 up
        }
    }
    if {!$::dry} {
        netlabel DIP m1 -2.03 4.0 -1.77 4.2
        netlabel DIN m1 -0.13 4.0 0.13 4.2
    }

    # A fingers to the INP bar above, B fingers to the INN bar below
    set column 4.05
    foreach g0 {-1.72 1.22} {
        r poly $g0 [expr {$y0 - 0.13}] [expr {$g0 + $l}] [expr {$y1 + 0.97}]
    }
    foreach g0 {-0.86 0.36} {
        r poly $g0 [expr {$y0 - 0.65}] [expr {$g0 + $l}] [expr {$y1 + 0.13}]
    }
    r poly [expr {-$column - 0.165}] [expr {$y1 + 0.7}] 1.72 [expr {$y1 + 0.97}]
    r poly -0.86 [expr {$y0 - 0.65}] [expr {$column + 0.165}] [expr {$y0 - 0.38}]
    set inp_y [expr {$y1 + 0.835}]
    set inn_y [expr {$y0 - 0.515}]
    gate_contact [expr {-$column}] $inp_y
    gate_contact $column $inn_y

    # input columns from the lower edge, drawn alike
    set top [expr {$inp_y + 0.2}]
    foreach x [list [expr {-$column}] $column] y [list $inp_y $inn_y] net {INP INN} {
        if {!$::dry} {
            via1_at $x $y
            via2_at $x $y
            rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $top
            pin $net m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.34
        }
    }

    # dummies, gate, source and drain on VSS
    foreach side {-1 1} {
        set d0 [expr {$side < 0 ? -3.6 : 2.38}]
        set d1 [expr {$d0 + 1.22}]
        set g0 [expr {$d0 + $sd}]
        set g1 [expr {$g0 + $l}]
        set gx [expr {($g0 + $g1) / 2.0}]
        r ndiff $d0 $y0 $d1 $y1
        foreach cx [list [expr {$d0 + 0.18}] [expr {$d1 - 0.18}]] {
            strip n $cx $y0 $y1
            terminal VSS $cx $y0 down
        }
        if {$side < 0} {
            set py [expr {$y0 - 0.335}]
            r poly $g0 [expr {$y0 - 0.47}] $g1 [expr {$y1 + 0.13}]
        } else {
            set py [expr {$y1 + 0.335}]
            r poly $g0 [expr {$y0 - 0.13}] $g1 [expr {$y1 + 0.47}]
        }
        r pc [expr {$gx - 0.085}] [expr {$py - 0.085}] [expr {$gx + 0.085}] [expr {$py + 0.085}]
        r li [expr {$d0 + 0.095}] [expr {$py - 0.085}] [expr {$d1 - 0.095}] [expr {$py + 0.085}]
        foreach cx [list [expr {$d0 + 0.18}] [expr {$d1 - 0.18}]] {
            r li [expr {$cx - 0.085}] [expr {min($py, $y0) - 0.085}] [expr {$cx + 0.085}] [expr {max($py, $y1) + 0.085}]
        }
    }
    return [expr {$column + 0.13}]
}

proc place_devices {} {
    global gap
    # NMOS row
    set edge [input_quad]
    set edge [fet_pair n [expr {$edge + 0.5}] 1.0 0.15 {VSS TAIL1} CLK CLK]
    set edge [fet_pair n [expr {$edge + $gap}] 1.0 0.3 {VSS OP VSS} DIP DIN]
    set edge [fet_pair n [expr {$edge + $gap}] 1.0 0.3 {VSS OP} ON OP]
    set edge [fet_pair n [expr {$edge + $gap}] 0.42 0.15 {VSS OPB} OP ON]
    set edge [fet_pair n [expr {$edge + $gap}] 0.84 0.15 {VSS OUT} OPB ONB]
    set x [expr {-$edge - $gap - [fet_length 2 0.15]}]
    fet n $x 0.84 0.15 {VSS CLK VSS} CLK_B left
    set x [expr {$x - $gap - [fet_length 1 0.15]}]
    fet n $x 0.84 0.15 {VSS CLK_B} COMPCLK left
    fet n [expr {$edge + $gap}] 0.84 0.15 {CLKB VSS} CLK right

    # PMOS row
    fet p -1.2 1.0 0.15 {VDD TAIL2 VDD TAIL2 VDD} CLKB left
    set edge [fet_pair p [expr {1.2 + $gap}] 1.0 0.3 {TAIL2 OP TAIL2} ON OP]
    set edge [fet_pair p [expr {$edge + $gap}] 0.84 0.15 {VDD DIP} CLK CLK]
    set edge [fet_pair p [expr {$edge + $gap}] 0.84 0.15 {VDD OPB} OP ON]
    set edge [fet_pair p [expr {$edge + $gap}] 0.84 0.15 {VDD OUT VDD} OPB ONB]
    set x [expr {-$edge - $gap - [fet_length 4 0.15]}]
    fet p $x 0.84 0.15 {VDD CLK VDD CLK VDD} CLK_B left
    set x [expr {$x - $gap - [fet_length 2 0.15]}]
    fet p $x 0.84 0.15 {VDD CLK_B VDD} COMPCLK left
    fet p [expr {$edge + $gap}] 0.84 0.15 {VDD CLKB VDD} CLK right
}

# Left-edge packing of spans onto tracks. Returns net -> track index.
proc pack_tracks {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach span $order {
        lassign $span net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $x0 - 0.6} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $index $x1
        }
        dict set result $net $index
    }
    return [list $result [llength $ends]]
}

draw_block latch {
    set gap 0.75

    # first pass: terminals only
    set dry 1
    set p_top 20.0
    place_devices
    set xs {}
    foreach t $terminals {
        lappend xs [lindex $t 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.9}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.9}]

    # channel nets on the NMOS and PMOS sides
    set n_nets {}
    set p_nets {}
    foreach t $terminals {
        lassign $t net x y dir
        if {$net in {VSS VDD TAIL1 TAIL2}} continue
        if {$dir eq "up"} {
            dict lappend n_nets $net $x
        } else {
            dict lappend p_nets $net $x
        }
    }
    dict lappend n_nets COMPCLK [expr {$left + 0.2}]

    # The OUT riser and each jumper between a net's two tracks take their own
    # column in the third metal.
    set risers {}
    set out_x [tcl::mathfunc::min {*}[dict get $p_nets OUT]]
    lappend risers $out_x -4.05 4.05
    set jumpers {}
    foreach net [dict keys $n_nets] {
        if {![dict exists $p_nets $net]} continue
        set target [expr {[tcl::mathfunc::min {*}[dict get $p_nets $net]] / 2.0 + [tcl::mathfunc::max {*}[dict get $p_nets $net]] / 2.0}]
        set best {}
        foreach x [concat [dict get $n_nets $net] [dict get $p_nets $net]] {
            set clear 1
            foreach other $risers {
                if {abs($x - $other) < 0.9} { set clear 0 }
            }
            if {$clear && ($best eq "" || abs($x - $target) < abs($best - $target))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "no jumper column for $net"
        }
        lappend risers $best
        dict set jumpers $net $best
        dict lappend n_nets $net $best
        dict lappend p_nets $net $best
    }

    set n_spans {}
    dict for {net xs} $n_nets {
        lappend n_spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set p_spans {}
    dict for {net xs} $p_nets {
        lappend p_spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    lassign [pack_tracks $n_spans] n_track n_count
    lassign [pack_tracks $p_spans] p_track p_count
    set channel 7.5
    set p_first [expr {$channel + ($n_count + $p_count - 1) * $track_pitch}]
    set p_top [expr {$p_first + 1.9}]

    # second pass: devices
    set dry 0
    set terminals {}
    place_devices

    # channel tracks
    proc track_y {side net} {
        upvar n_track n_track p_track p_track channel channel p_first p_first track_pitch pitch
        if {$side eq "n"} {
            return [expr {$channel + [dict get $n_track $net] * $pitch}]
        }
        return [expr {$p_first - [dict get $p_track $net] * $pitch}]
    }
    foreach {side spans} [list n $n_spans p $p_spans] {
        foreach span $spans {
            lassign $span net x0 x1
            set y [track_y $side $net]
            rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.17}] [expr {$x1 + 0.2}] [expr {$y + 0.17}]
        }
    }
    dict for {net x} $jumpers {
        set y0 [track_y n $net]
        set y1 [track_y p $net]
        via2_at $x $y0
        via2_at $x $y1
        rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    }

    # rails and the tail tracks
    set vdd_y [expr {$p_top + 1.0}]
    set tail2_y [expr {$p_top + 0.5}]
    rect m1 $left 0 $right $rail
    rect m1 $left $vdd_y $right [expr {$vdd_y + $rail}]
    set tail1_xs {}
    set tail2_xs {}
    foreach t $terminals {
        lassign $t net x y dir
        if {$net eq "TAIL1"} { lappend tail1_xs $x }
        if {$net eq "TAIL2"} { lappend tail2_xs $x }
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$tail1_xs] - 0.2}] [expr {$tail1_y - 0.17}] [expr {[tcl::mathfunc::max {*}$tail1_xs] + 0.2}] [expr {$tail1_y + 0.17}]
    rect m2 [expr {[tcl::mathfunc::min {*}$tail2_xs] - 0.2}] [expr {$tail2_y - 0.17}] [expr {[tcl::mathfunc::max {*}$tail2_xs] + 0.2}] [expr {$tail2_y + 0.17}]

    # verticals from each terminal
    foreach t $terminals {
        lassign $t net x y dir
        switch $net {
            VSS { rect m1 [expr {$x - 0.13}] [expr {$rail / 2}] [expr {$x + 0.13}] $y }
            VDD { rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$vdd_y + $rail / 2}] }
            TAIL1 {
                rect m1 [expr {$x - 0.13}] [expr {$tail1_y - 0.17}] [expr {$x + 0.13}] $y
                via1_at $x $tail1_y
            }
            TAIL2 {
                rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$tail2_y + 0.17}]
                via1_at $x $tail2_y
            }
            default {
                if {$dir eq "up"} {
                    set ty [track_y n $net]
                    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.17}]
                } else {
                    set ty [track_y p $net]
                    rect m1 [expr {$x - 0.13}] [expr {$ty - 0.17}] [expr {$x + 0.13}] $y
                }
                via1_at $x $ty
            }
        }
    }

    # probed inner nets
    set labelled {}
    foreach t $terminals {
        lassign $t net x y dir
        if {$net in {OP ON ONBB} && $dir eq "up" && $net ni $labelled} {
            netlabel $net m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.2}]
            lappend labelled $net
        }
    }

    # taps under the rails
    rect psd $left 0.05 $right 0.43
    rect psc [expr {$left + 0.2}] 0.155 [expr {$right - 0.2}] 0.325
    rect li $left 0.07 $right 0.41
    rect mcon [expr {$left + 0.2}] 0.155 [expr {$right - 0.2}] 0.325
    set tap_y [expr {$vdd_y + $rail / 2}]
    rect nsd $left [expr {$tap_y - 0.19}] $right [expr {$tap_y + 0.19}]
    rect nsc [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    rect li $left [expr {$tap_y - 0.17}] $right [expr {$tap_y + 0.17}]
    rect mcon [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    rect nwell [expr {$left - 0.2}] [expr {$p_top - 1.0 - 0.7}] [expr {$right + 0.2}] [expr {$vdd_y + $rail + 0.2}]

    # ports
    pin VSS m1 $left 0 [expr {$left + 0.5}] $rail
    pin VDD m1 $left $vdd_y [expr {$left + 0.5}] [expr {$vdd_y + $rail}]
    set y [track_y n COMPCLK]
    pin COMPCLK m2 $left [expr {$y - 0.17}] [expr {$left + 0.4}] [expr {$y + 0.17}]
    set y [track_y p OUT]
    set top [expr {$vdd_y + $rail + 0.2}]
    via2_at $out_x $y
    rect m3 [expr {$out_x - 0.2}] $y [expr {$out_x + 0.2}] $top
    pin OUT m3 [expr {$out_x - 0.17}] [expr {$top - 0.34}] [expr {$out_x + 0.17}] $top
}
