# cap_array: split-capacitor DAC array with its X ties and AZ buffer
source layout/common.tcl

# Sites, tracks, guards, straps and buses follow the unit, so a new unit size is one
# edit here. A unit's bottom plate carries a via2 tab on one side, and unrelated metal 3
# must stay 1.34 um from capm (capm.11), which sets the gaps between sites: 1.8 um
# across the tabs and 1.5 um between rows. The bridges grow into the gaps beside the
# ring, so they may be at most 0.3 um wider than a unit.
set unit 4.0
set bridge_w 4.06
set pitch_x [expr {$unit + 1.8}]
set pitch_y [expr {$unit + 1.5}]
set columns 9
set rows 10

# Unit plan: top/bottom net of each site, row 10 on top and column 1 on the left.
# "-" is a dummy with both plates on VREFN, P/XP and N/XN are the bridges, and the
# ring of dummies (columns 0 and 10, rows 0 and 11) is drawn apart.
# Cs holds columns 1, 2, 8 and 9 of the P rows and Cr columns 3, 4, 6 and 7 of the
# N rows, so no Cs unit faces a Cr unit and their tracks never share a column.
# Every group is point-symmetric about the centre except MSB 1 and the termination,
# single units that sit in column 5. The shift block mirrors left to right instead,
# so that both bridges sit in its top row with nothing but dummies and BS above.
set plan {
    {P/BS   P/BS   -      -      -       -      -      P/BS   P/BS  }
    {-      -      N/BR   N/BR   -       N/BR   N/BR   -      -     }
    {P/BS   P/BS   -      P/DP2  P/VREFP P/DP2  P/DP1  P/BS   P/BS  }
    {-      N/DN2  N/BR   N/BR   N/DN0   N/BR   N/BR   N/DN2  N/DN1 }
    {P/XP   XP/TP1 XP/TP6 XP/TP3 XN/TN4  XN/TN3 XN/TN6 XN/TN1 N/XN  }
    {XP/TP0 XP/TP5 XP/TP2 XP/TP7 XP/TP4  XN/TN7 XN/TN2 XN/TN5 XN/TN0}
    {N/DN1  N/DN2  N/BR   N/BR   N/VREFN N/BR   N/BR   N/DN2  -     }
    {P/BS   P/BS   P/DP1  P/DP2  P/DP0   P/DP2  -      P/BS   P/BS  }
    {-      -      N/BR   N/BR   -       N/BR   N/BR   -      -     }
    {P/BS   P/BS   -      -      -       -      -      P/BS   P/BS  }
}

# escapes: m2 tracks under each column, then m1 buses below the array. BS alone
# escapes upwards to its own bus above the array, so that no BR track or bus
# ever crosses it.
# The tracks start 0.5 um into their column. From 0.1 um, BS and BR coupled 0.32 fF
# at 4 um units (array bench at tt), and 0.275 fF from 0.5 um.
set track_x0 0.5
set track_w 0.32
set track_pitch 0.48
set buses {BR VREFN DP2 DP1 DN2 DN1}
set bus_top -1.0
set bus_pitch 0.65
set bus_w 0.36
set edge_bottom -6.3
# one track of each bused driver net runs on to the bottom edge as its pin
# Tracks that would pass under a bridge run in the gap beside its column instead,
# so that X sees no BS or driver track below its bottom plate. VREFN runs between
# BS and DN1 there.
set gap_tracks {1 BS 9 {DN1 VREFN BS}}
set bus_pins {DP2 4 DP1 3 DN2 2 DN1 1 VREFN 5}

# rows of the X block and of the bridges
set xrow_low 5
set xrow_high 6
set bridge_row 6

proc site_x {column} { return [expr {$column * $::pitch_x}] }
proc site_y {row} { return [expr {$row * $::pitch_y}] }

proc site_entry {column row} {
    set line [lindex $::plan [expr {$::rows - $row}]]
    return [lindex $line [expr {$column - 1}]]
}

proc entry_top {entry} {
    if {$entry eq "-"} { return VREFN }
    return [lindex [split $entry /] 0]
}

proc entry_bottom {entry} {
    if {$entry eq "-"} { return VREFN }
    return [lindex [split $entry /] 1]
}

# Plan checks
proc check_plan {} {
    set counts {}
    for {set row 1} {$row <= $::rows} {incr row} {
        for {set column 1} {$column <= $::columns} {incr column} {
            dict incr counts [site_entry $column $row]
        }
    }
    set expected {P/BS 16 N/BR 16 P/DP2 4 N/DN2 4 P/DP1 2 N/DN1 2 P/DP0 1 N/DN0 1
        P/VREFP 1 N/VREFN 1 P/XP 1 N/XN 1}
    for {set k 0} {$k < 8} {incr k} {
        lappend expected XP/TP$k 1 XN/TN$k 1
    }
    dict for {entry count} $expected {
        if {![dict exists $counts $entry] || [dict get $counts $entry] != $count} {
            error "plan holds [expr {[dict exists $counts $entry] ? [dict get $counts $entry] : 0}] of $entry, not $count"
        }
    }
    for {set row 1} {$row <= $::rows} {incr row} {
        for {set column 1} {$column <= $::columns} {incr column} {
            if {[site_entry $column $row] ne "P/BS"} continue
            foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                set c [expr {$column + $dc}]
                set r [expr {$row + $dr}]
                if {$c < 1 || $c > $::columns || $r < 1 || $r > $::rows} continue
                if {[site_entry $c $r] eq "N/BR"} {
                    error "Cs unit at column $column row $row is beside a Cr unit"
                }
            }
        }
    }
}

# Centroids of each group in site units, printed to the log
proc report_centroids {} {
    set sums {}
    for {set row 1} {$row <= $::rows} {incr row} {
        for {set column 1} {$column <= $::columns} {incr column} {
            set entry [site_entry $column $row]
            if {$entry eq "-"} continue
            dict lappend sums $entry [list $column $row]
        }
    }
    set centre_x [expr {($::columns + 1) / 2.0}]
    set centre_y [expr {($::rows + 1) / 2.0}]
    foreach entry {P/BS N/BR P/DP2 N/DN2 P/DP1 N/DN1 P/DP0 N/DN0 P/VREFP N/VREFN} {
        set sx 0.0
        set sy 0.0
        set sites [dict get $sums $entry]
        foreach site $sites {
            set sx [expr {$sx + [lindex $site 0]}]
            set sy [expr {$sy + [lindex $site 1]}]
        }
        set n [llength $sites]
        puts [format "centroid %-8s dx %+.2f dy %+.2f" $entry \
            [expr {$sx / $n - $centre_x}] [expr {$sy / $n - $centre_y}]]
    }
}

# Vias and pads
proc via2_at {x y} {
    rect via2 $x $y [expr {$x + 0.28}] [expr {$y + 0.28}]
}

proc via1_at {x y} {
    rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
}

proc via3_at {x y} {
    rect via3 $x $y [expr {$x + 0.32}] [expr {$y + 0.32}]
}

proc via4_at {x y} {
    set x [expr {[um $x] / 200.0}]
    rect via4 $x $y [expr {$x + 1.18}] [expr {$y + 1.18}]
}

# one MIM: capm from x0, bottom plate with its tab on the given side (+1 or -1)
proc mim {x0 y0 width side} {
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $::unit}]
    rect m3 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    if {$side > 0} {
        rect m3 $x1 [expr {$y0 + 0.6}] [expr {$x1 + 0.45}] [expr {$y0 + 2.4}]
    } else {
        rect m3 [expr {$x0 - 0.45}] [expr {$y0 + 0.6}] $x0 [expr {$y0 + 2.4}]
    }
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect m4 [expr {$x0 + 0.295}] [expr {$y0 + 0.295}] [expr {$x1 - 0.295}] [expr {$y1 - 0.295}]
}

# tab edge: the x where the tab meets the capm
proc tab_edge {x0 width side} {
    if {$side > 0} { return [expr {$x0 + $width}] }
    return $x0
}

# via3 on the tab, at its outer end so that metal 4 leaving it keeps 0.4 um from the
# wide top plate beside it (met4.5b)
proc tab_via3 {edge y0 side} {
    if {$side > 0} {
        via3_at [expr {$edge + 0.11}] [expr {$y0 + 1.9}]
    } else {
        via3_at [expr {$edge - 0.43}] [expr {$y0 + 1.9}]
    }
}

# dummy: top plate shorted to the bottom plate through its tab
proc tab_short {edge y0 side} {
    tab_via3 $edge $y0 $side
    if {$side > 0} {
        rect m4 [expr {$edge - 0.4}] [expr {$y0 + 1.85}] [expr {$edge + 0.45}] [expr {$y0 + 2.27}]
    } else {
        rect m4 [expr {$edge - 0.45}] [expr {$y0 + 1.85}] [expr {$edge + 0.4}] [expr {$y0 + 2.27}]
    }
}

# via2 on the tab onto an m2 pad, and via1 under the pad at height dy
proc tab_drop {edge y0 side dy} {
    if {$side > 0} {
        set px [expr {$edge + 0.05}]
    } else {
        set px [expr {$edge - 0.45}]
    }
    via2_at [expr {$px + 0.05}] [expr {$y0 + 0.7}]
    rect m2 $px [expr {$y0 + 0.6}] [expr {$px + 0.4}] [expr {$y0 + $dy + 0.41}]
    via1_at [expr {$px + 0.07}] [expr {$y0 + $dy + 0.05}]
    return [list [expr {$px + 0.07}] [expr {$y0 + $dy + 0.05}]]
}

# Array
proc draw_array {} {
    set top_row [expr {$::rows + 1}]
    set right_column [expr {$::columns + 1}]
    set ::tracks {}
    set ::bridge_pad {}

    # ring dummies, shorted through their tabs and joined by a met4 frame
    for {set row 0} {$row <= $top_row} {incr row} {
        for {set column 0} {$column <= $right_column} {incr column} {
            if {$row > 0 && $row < $top_row && $column > 0 && $column < $right_column} continue
            set x [site_x $column]
            set y [site_y $row]
            set side [expr {$column == 0 ? -1 : 1}]
            mim $x $y $::unit $side
            set edge [tab_edge $x $::unit $side]
            tab_short $edge $y $side
            if {$row == 0} {
                set px [expr {$side > 0 ? $edge + 0.05 : $edge - 0.45}]
                via2_at [expr {$px + 0.05}] [expr {$y + 0.7}]
                rect m2 $px [expr {[bus_y VREFN] - 0.1}] [expr {$px + 0.4}] [expr {$y + 1.1}]
                via1_at [expr {$px + 0.07}] [expr {[bus_y VREFN] + 0.05}]
            }
        }
    }
    set inner [expr {$::unit - 0.3}]
    set far_x [expr {[site_x $right_column] + $inner}]
    set far_y [expr {[site_y $top_row] + $inner}]
    rect m4 0.3 0.3 $inner $far_y
    rect m4 [expr {[site_x $right_column] + 0.3}] 0.3 $far_x $far_y
    rect m4 0.3 0.3 $far_x $inner
    rect m4 0.3 [expr {[site_y $top_row] + 0.3}] $far_x $far_y

    # interior units
    for {set row 1} {$row <= $::rows} {incr row} {
        for {set column 1} {$column <= $::columns} {incr column} {
            set entry [site_entry $column $row]
            set top [entry_top $entry]
            set bottom [entry_bottom $entry]
            set x [site_x $column]
            set y [site_y $row]
            if {$entry eq "P/XP"} {
                set width $::bridge_w
                set x0 [expr {$x + $::unit - $width}]
                set side 1
            } elseif {$entry eq "N/XN"} {
                set width $::bridge_w
                set x0 $x
                set side -1
            } else {
                set width $::unit
                set x0 $x
                set side 1
            }
            mim $x0 $y $width $side
            set edge [tab_edge $x0 $width $side]

            # top plate
            if {$top eq "P" || $top eq "N"} {
                set cx [expr {$x0 + $width / 2.0 - 0.59}]
                via4_at $cx [expr {$y + $::unit / 2.0 - 0.59}]
            } elseif {$top eq "VREFN"} {
                tab_short $edge $y $side
            } else {
                x_connectors $column $row $top
            }

            # bottom plate
            if {$bottom eq "XP" || $bottom eq "XN"} {
                tab_via3 $edge $y $side
                if {$side > 0} {
                    rect m4 [expr {$edge + 0.105}] [expr {$y + 1.85}] [expr {$x + $::pitch_x + 0.3}] [expr {$y + 2.27}]
                } else {
                    rect m4 [expr {$x - $::pitch_x + $::unit - 0.3}] [expr {$y + 1.85}] [expr {$edge - 0.105}] [expr {$y + 2.27}]
                }
                set ::bridge_pad [dict create {*}$::bridge_pad $bottom [tab_drop $edge $y $side 1.9]]
            } else {
                set via [tab_drop $edge $y $side 1.1]
                dict lappend ::tracks $column [list $bottom $row [lindex $via 1]]
            }
        }
    }
}

# Met4 joins between neighbouring units of the same X net. They are narrow and keep
# off the tabs, because met4 over a bottom plate adds to that shift unit, and the
# units at the edge of the block have fewer joins than the others. The upward join
# leaves from the middle of the plate, since two joins meeting at a corner of a plate
# wider than 3 um break met4.5a.
proc x_connectors {column row net} {
    set x [site_x $column]
    set y [site_y $row]
    if {$column < $::columns && [entry_top [site_entry [expr {$column + 1}] $row]] eq $net} {
        rect m4 [expr {$x + $::unit - 0.3}] [expr {$y + $::unit - 0.595}] [expr {$x + $::pitch_x + 0.3}] [expr {$y + $::unit - 0.295}]
    }
    if {$row < $::rows && [entry_top [site_entry $column [expr {$row + 1}]]] eq $net} {
        set middle [expr {$x + $::unit / 2.0}]
        rect m4 [expr {$middle - 0.15}] [expr {$y + $::unit - 0.3}] [expr {$middle + 0.15}] [expr {$y + $::pitch_y + 0.3}]
    }
}

proc bus_y {net} {
    set index [lsearch $::buses $net]
    return [expr {$::bus_top - $index * $::bus_pitch - $::bus_w}]
}

# Escapes: each bottom net of a column gets its own m2 track, reached by an m1 jog
proc draw_escapes {} {
    set ::pins_bottom {}
    dict for {column vias} $::tracks {
        set x [site_x $column]
        set order {}
        foreach via $vias {
            set net [lindex $via 0]
            if {[lsearch $order $net] < 0} { lappend order $net }
        }
        if {[llength $order] > 6} {
            error "column $column needs [llength $order] escape tracks"
        }
        set slot {}
        set index 0
        set gap [expr {[dict exists $::gap_tracks $column] ? [dict get $::gap_tracks $column] : {}}]
        foreach net $order {
            set gap_index [lsearch $gap $net]
            if {$gap_index >= 0} {
                if {$column == 1} {
                    dict set slot $net [expr {$x - $::pitch_x + $::unit + 0.3 + $gap_index * $::track_pitch}]
                } else {
                    dict set slot $net [expr {$x + $::unit + 0.6 + $gap_index * $::track_pitch}]
                }
                continue
            }
            dict set slot $net [expr {$x + $::track_x0 + $index * $::track_pitch}]
            incr index
        }
        set highest {}
        set lowest_via {}
        foreach via $vias {
            lassign $via net row vy
            set tx [dict get $slot $net]
            if {$tx < $x + $::unit} {
                rect m1 $tx [expr {$vy - 0.06}] [expr {$x + $::unit + 0.44}] [expr {$vy + 0.32}]
            } else {
                rect m1 [expr {$x + $::unit + 0.06}] [expr {$vy - 0.06}] [expr {$tx + 0.32}] [expr {$vy + 0.32}]
            }
            via1_at [expr {$tx + 0.03}] $vy
            if {![dict exists $highest $net] || [dict get $highest $net] < $vy} {
                dict set highest $net $vy
            }
            if {![dict exists $lowest_via $net] || [dict get $lowest_via $net] > $vy} {
                dict set lowest_via $net $vy
            }
        }
        foreach net $order {
            set tx [dict get $slot $net]
            set top [expr {[dict get $highest $net] + 0.36}]
            if {$net eq "BS"} {
                set lowest [dict get $lowest_via $net]
                via1_at [expr {$tx + 0.03}] [expr {$::bs_bus + 0.05}]
                rect m2 $tx [expr {$lowest - 0.1}] [expr {$tx + $::track_w}] [expr {$::bs_bus + 0.46}]
                continue
            }
            if {[lsearch $::buses $net] >= 0} {
                set by [bus_y $net]
                via1_at [expr {$tx + 0.03}] [expr {$by + 0.05}]
                if {[dict exists $::bus_pins $net] && [dict get $::bus_pins $net] == $column} {
                    set bottom $::edge_bottom
                    dict set ::pins_bottom $net $tx
                } else {
                    set bottom [expr {$by - 0.1}]
                }
            } else {
                set bottom $::edge_bottom
                dict set ::pins_bottom $net $tx
            }
            rect m2 $tx $bottom [expr {$tx + $::track_w}] $top
        }
    }

    # buses, BS and BR run on to the left edge
    set right [expr {[site_x [expr {$::columns + 1}]] + $::unit + 0.45}]
    foreach net $::buses {
        set by [bus_y $net]
        if {$net eq "BR"} {
            rect m1 $::edge_left $by $right [expr {$by + $::bus_w}]
            pin BR m1 $::edge_left $by [expr {$::edge_left + 0.3}] [expr {$by + $::bus_w}]
        } else {
            rect m1 -0.6 $by $right [expr {$by + $::bus_w}]
        }
    }
    rect m1 $::edge_left $::bs_bus [expr {[site_x $::columns] + $::unit + 2.0}] [expr {$::bs_bus + $::bus_w}]
    pin BS m1 $::edge_left $::bs_bus [expr {$::edge_left + 0.3}] [expr {$::bs_bus + $::bus_w}]
    dict for {net tx} $::pins_bottom {
        pin $net m2 $tx $::edge_bottom [expr {$tx + $::track_w}] [expr {$::edge_bottom + 0.3}]
    }
}

# Guards: met4 on VREFN around the X block, joined to the frame
proc draw_guards {} {
    set left [expr {$::unit - 0.5}]
    set right [expr {[site_x [expr {$::columns + 1}]] + 0.5}]
    set below [expr {[site_y [expr {$::xrow_low - 1}]] + $::unit + 0.55}]
    set between [expr {[site_y $::xrow_low] + $::unit + 0.55}]
    set above [expr {[site_y $::xrow_high] + $::unit + 0.55}]
    rect m4 $left $below $right [expr {$below + 0.4}]
    rect m4 $left $above $right [expr {$above + 0.4}]

    # beside the bridges
    rect m4 $left $between [expr {[site_x 2] - 0.4}] [expr {$between + 0.4}]
    rect m4 [expr {[site_x [expr {$::columns - 1}]] + $::unit + 0.4}] $between $right [expr {$between + 0.4}]

    # staircase between the XP and XN halves
    set gap_low [expr {[site_x 5] + $::unit + 0.7}]
    set gap_high [expr {[site_x 4] + $::unit + 0.7}]
    rect m4 $gap_low $below [expr {$gap_low + 0.4}] [expr {$between + 0.4}]
    rect m4 $gap_high $between [expr {$gap_low + 0.4}] [expr {$between + 0.4}]
    rect m4 $gap_high $between [expr {$gap_high + 0.4}] [expr {$above + 0.4}]
}

# Top plates: met5 straps over the P and N rows, joined by combs over the ring
# columns (P on the left, N on the right)
proc draw_straps {} {
    set p_comb [site_x 0]
    set n_comb [site_x [expr {$::columns + 1}]]
    set comb_low [expr {$::unit / 2.0 - 0.8}]
    set comb_high [expr {$::unit / 2.0 + 0.8}]
    set p_low {}
    set n_low {}
    for {set row 1} {$row <= $::rows} {incr row} {
        set y [site_y $row]
        set p_right {}
        set n_left {}
        for {set column 1} {$column <= $::columns} {incr column} {
            set entry [site_entry $column $row]
            set top [entry_top $entry]
            set x [site_x $column]
            if {$entry eq "P/XP"} { set x [expr {$x + $::unit - $::bridge_w}] }
            set width [expr {($entry eq "P/XP" || $entry eq "N/XN") ? $::bridge_w : $::unit}]
            set centre [expr {$x + $width / 2.0}]
            if {$top eq "P"} { set p_right [expr {$centre + 0.8}] }
            if {$top eq "N" && $n_left eq ""} { set n_left [expr {$centre - 0.8}] }
        }
        set strap_low [expr {$y + $::unit / 2.0 - 0.8}]
        set strap_high [expr {$y + $::unit / 2.0 + 0.8}]
        if {$p_right ne ""} {
            set left [expr {$row == $::bridge_row ? $::p_stack - 0.8 : $p_comb + $comb_low}]
            rect m5 $left $strap_low $p_right $strap_high
            if {$p_low eq ""} { set p_low $y }
        }
        if {$n_left ne ""} {
            set right [expr {$row == $::bridge_row ? $::n_stack + 0.8 : $n_comb + $comb_high}]
            rect m5 $n_left $strap_low $right $strap_high
            if {$n_low eq ""} { set n_low $y }
        }
    }
    rect m5 [expr {$p_comb + $comb_low}] [expr {$p_low + $comb_low}] [expr {$p_comb + $comb_high}] $::edge_top
    rect m5 [expr {$n_comb + $comb_low}] [expr {$n_low + $comb_low}] [expr {$n_comb + $comb_high}] $::edge_top
    pin P m5 [expr {$p_comb + $comb_low}] [expr {$::edge_top - 0.5}] [expr {$p_comb + $comb_high}] $::edge_top
    pin N m5 [expr {$n_comb + $comb_low}] [expr {$::edge_top - 0.5}] [expr {$n_comb + $comb_high}] $::edge_top
}

# met5 down to an m2 pad below it, clear of capm
proc stack {cx cy} {
    rect m5 [expr {$cx - 0.8}] [expr {$cy - 0.8}] [expr {$cx + 0.8}] [expr {$cy + 0.8}]
    rect via4 [expr {$cx - 0.59}] [expr {$cy - 0.59}] [expr {$cx + 0.59}] [expr {$cy + 0.59}]
    rect m4 [expr {$cx - 0.7}] [expr {$cy - 0.7}] [expr {$cx + 0.7}] [expr {$cy + 0.7}]
    via3_at [expr {$cx - 0.16}] [expr {$cy + 0.2}]
    rect m3 [expr {$cx - 0.3}] [expr {$cy - 0.9}] [expr {$cx + 0.3}] [expr {$cy + 0.6}]
    via2_at [expr {$cx - 0.14}] [expr {$cy - 0.8}]
    rect m2 [expr {$cx - 0.3}] [expr {$cy - 0.9}] [expr {$cx + 0.3}] [expr {$cy - 0.4}]
}

# Switches
proc device {name type x y width length} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params guard 0

    # The generator puts the device's lower left corner, well included, at the box,
    # so the box is moved by half the device.
    set half [dict get {nfet_01v8 {0.365 0.65} pfet_01v8 {0.545 0.92}
        nfet_01v8_lvt {0.365 0.65} pfet_01v8_lvt {0.645 0.71}} $type]
    set x0 [um [expr {$x - [lindex $half 0]}]]
    set y0 [um [expr {$y - [lindex $half 1]}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
}

# substrate or well tap under a supply rail
proc tap {type x y} {
    if {$type eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    rect $diff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# an inverter column: nfet at yn, pfet at yp, gate bar between them
proc inverter {name x yn yp} {
    device ${name}N nfet_01v8 $x $yn 0.42 0.15
    device ${name}P pfet_01v8 $x $yp 0.84 0.15
    rect m1 [expr {$x - 0.145}] [expr {$yn + 0.37}] [expr {$x + 0.145}] [expr {$yp - 0.625}]
    rect m1 [expr {$x + 0.105}] [expr {$yn - 0.21}] [expr {$x + 0.8}] [expr {$yn + 0.21}]
    rect m1 [expr {$x + 0.105}] [expr {$yp - 0.42}] [expr {$x + 0.8}] [expr {$yp + 0.42}]
    rect m1 [expr {$x - 0.8}] [expr {$yn - 0.21}] [expr {$x - 0.105}] [expr {$yn + 0.21}]
    rect m1 [expr {$x - 0.8}] [expr {$yp - 0.42}] [expr {$x - 0.105}] [expr {$yp + 0.42}]
    rect m1 [expr {$x - 0.8}] $::vss_y [expr {$x - 0.5}] [expr {$yn + 0.21}]
    rect m1 [expr {$x - 0.8}] [expr {$yp - 0.42}] [expr {$x - 0.5}] [expr {$::vdd_y + 0.4}]

    # the unused gate contacts need met1 area
    rect m1 [expr {$x - 0.145}] [expr {$yn - 0.75}] [expr {$x + 0.145}] [expr {$yn - 0.37}]
    rect m1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 1.0}]
}

# a transmission gate: nfet at yn, pfet at yp, shared source bar on the left
# and drain bar on the right
proc tie {name x yn yp top_drain} {
    device ${name}N nfet_01v8_lvt $x $yn 0.42 0.15
    device ${name}P pfet_01v8_lvt $x $yp 0.42 0.35
    rect m1 [expr {$x - 1.05}] [expr {$yn - 0.21}] [expr {$x - 0.105}] [expr {$yn + 0.21}]
    rect m1 [expr {$x - 1.05}] [expr {$yp - 0.21}] [expr {$x - 0.205}] [expr {$yp + 0.21}]
    rect m1 [expr {$x - 1.05}] [expr {$yn - 0.21}] [expr {$x - 0.7}] [expr {$yp + 0.21}]
    rect m1 [expr {$x + 0.105}] [expr {$yn - 0.21}] [expr {$x + 1.05}] [expr {$yn + 0.21}]
    rect m1 [expr {$x + 0.205}] [expr {$yp - 0.21}] [expr {$x + 1.05}] [expr {$yp + 0.21}]
    rect m1 [expr {$x + 0.7}] [expr {$yn - 0.21}] [expr {$x + 1.05}] $top_drain
    via1_at [expr {$x - 1.0}] [expr {$yn - 0.03}]

    # gate pads: AZON from below, AZB from above
    rect m1 [expr {$x - 0.145}] [expr {$yn + 0.37}] [expr {$x + 0.145}] [expr {$yn + 0.75}]
    rect m1 [expr {$x - 0.155}] [expr {$yp - 0.8}] [expr {$x + 0.155}] [expr {$yp - 0.415}]
    rect m1 [expr {$x - 0.2}] [expr {$yp + 0.415}] [expr {$x + 0.2}] [expr {$yp + 1.25}]
    via1_at [expr {$x - 0.13}] [expr {$yp + 0.92}]
}

# Switch rows sit beside the lower X row, and the lines that cross the array run in the
# gaps below and above it.
proc draw_switches {} {
    set base [site_y $::xrow_low]
    set yn [expr {$base - 2.5}]
    set yp [expr {$base + 0.5}]
    set ::vss_y [expr {$base - 4.1}]
    set ::vdd_y [expr {$base + 1.9}]
    set xa -10.5
    set xb -8.5
    set xt -5.5
    set left $::edge_left
    set azon_y [expr {$base - 1.45}]
    set azb_y [expr {$base - 0.6}]
    set vdd_line [expr {$base + $::unit + 0.1}]
    set vss_line [expr {$base + $::unit + 0.9}]
    set stack_y [expr {[site_y $::bridge_row] + $::unit / 2.0}]
    set right_edge [expr {$::right_block + 2.2}]

    # AZ buffer
    inverter AZ1 $xa $yn $yp
    inverter AZ2 $xb $yn $yp
    rect m1 [expr {$xa + 0.5}] [expr {$yn - 0.21}] [expr {$xa + 0.8}] [expr {$yp + 1.2}]
    rect m1 [expr {$xa + 0.5}] [expr {$base - 1.15}] [expr {$xb + 0.145}] [expr {$base - 0.85}]
    rect m1 [expr {$xb + 0.5}] [expr {$yn - 0.7}] [expr {$xb + 0.8}] [expr {$yp + 0.42}]
    rect m1 -12.3 [expr {$base - 1.18}] $xa [expr {$base - 0.82}]
    via1_at -12.2 [expr {$base - 1.13}]
    rect m2 $left [expr {$base - 1.2}] -11.9 [expr {$base - 0.8}]
    pin AZ m2 $left [expr {$base - 1.2}] [expr {$left + 0.3}] [expr {$base - 0.8}]

    # XP tie
    tie XTP $xt $yn $yp [expr {$yp + 2.2}]
    rect m1 [expr {$xb + 0.5}] [expr {$yn - 0.7}] -3.6 [expr {$yn - 0.4}]
    rect m1 -3.9 [expr {$yn - 0.7}] -3.6 [expr {$azon_y + 0.36}]
    via1_at [expr {$xa + 0.52}] [expr {$yp + 0.9}]
    rect m2 [expr {$xa + 0.45}] [expr {$yp + 0.85}] -3.2 [expr {$yp + 1.25}]
    rect m2 -3.6 [expr {$azb_y - 0.05}] -3.2 [expr {$yp + 1.25}]
    via1_at -3.53 [expr {$azb_y + 0.05}]
    rect m2 [expr {$xt - 1.05}] [expr {$yn - 0.1}] [expr {$::p_stack + 0.3}] [expr {$yn + 0.3}]
    rect m2 [expr {$::p_stack - 0.3}] [expr {$yn - 0.1}] [expr {$::p_stack + 0.3}] [expr {$stack_y - 0.9}]
    stack $::p_stack $stack_y
    lassign [dict get $::bridge_pad XP] vx vy
    rect m1 [expr {$xt + 0.7}] [expr {$vy - 0.06}] [expr {$vx + 0.32}] [expr {$vy + 0.32}]
    via1_at [expr {$xt + 0.75}] $vy
    rect m2 [expr {$xt + 0.7}] [expr {$yp + 1.8}] [expr {$xt + 1.1}] [expr {$vy + 0.36}]
    via1_at [expr {$xt + 0.75}] [expr {$yp + 1.87}]

    # supplies and taps on the left
    rect m1 $left $::vss_y -4.2 [expr {$::vss_y + 0.4}]
    rect m1 $left $::vss_y [expr {$left + 0.3}] [expr {$vss_line + 0.36}]
    rect m1 -12.0 $::vdd_y -6.4 [expr {$::vdd_y + 0.4}]
    rect m1 -12.05 $::vdd_y -11.7 [expr {$vdd_line + 0.36}]
    via1_at -12.0 [expr {$::vdd_y + 0.07}]
    rect m2 $left $::vdd_y -11.7 [expr {$::vdd_y + 0.4}]
    pin VSS m1 $left $::vss_y [expr {$left + 0.3}] [expr {$::vss_y + 0.4}]
    pin VDD m2 $left $::vdd_y [expr {$left + 0.3}] [expr {$::vdd_y + 0.4}]
    foreach x {-11.5 -9.5 -7.0 -5.5} { tap p $x [expr {$::vss_y + 0.2}] }
    foreach x {-9.5 -7.0} { tap n $x [expr {$::vdd_y + 0.2}] }
    rect nwell -11.6 [expr {$base - 0.6}] -4.6 [expr {$base + 2.6}]

    # lines across the array: AZON and AZB below the X rows, supplies between them
    rect m1 -3.9 $azon_y [expr {$::right_block - 1.9}] [expr {$azon_y + 0.36}]
    rect m1 -3.6 $azb_y [expr {$::right_block - 1.35}] [expr {$azb_y + 0.36}]
    rect m1 -12.0 $vdd_line [expr {$::right_block - 1.3}] [expr {$vdd_line + 0.36}]
    rect m1 $left $vss_line [expr {$::right_block + 2.2}] [expr {$vss_line + 0.36}]

    # XN tie on the right
    set xr $::right_block
    tie XTN $xr $yn $yp [expr {$yp + 0.21}]
    rect m1 [expr {$xr - 2.2}] [expr {$yn - 0.7}] [expr {$xr + 0.145}] [expr {$yn - 0.4}]
    rect m1 [expr {$xr - 2.2}] [expr {$yn - 0.7}] [expr {$xr - 1.9}] [expr {$azon_y + 0.36}]
    via1_at [expr {$xr - 1.68}] [expr {$azb_y + 0.05}]
    rect m2 [expr {$xr - 1.75}] [expr {$azb_y - 0.05}] [expr {$xr + 0.2}] [expr {$azb_y + 0.4}]
    rect m2 [expr {$xr - 0.2}] [expr {$azb_y - 0.05}] [expr {$xr + 0.2}] [expr {$yp + 1.25}]
    stack $::n_stack $stack_y
    rect m2 [expr {$::n_stack - 0.3}] [expr {$yn - 0.1}] [expr {$::n_stack + 0.3}] [expr {$stack_y - 0.4}]
    rect m2 [expr {$::n_stack - 0.3}] [expr {$yn - 0.1}] [expr {$xr - 0.7}] [expr {$yn + 0.3}]
    lassign [dict get $::bridge_pad XN] vx vy
    rect m1 [expr {$vx - 0.06}] [expr {$vy - 0.06}] [expr {$xr + 1.05}] [expr {$vy + 0.32}]
    via1_at [expr {$xr + 0.75}] [expr {$vy}]
    rect m2 [expr {$xr + 0.7}] [expr {$yp - 0.2}] [expr {$xr + 1.1}] [expr {$vy + 0.36}]
    via1_at [expr {$xr + 0.75}] [expr {$yp - 0.13}]

    # supplies and taps on the right
    rect m1 [expr {$xr - 1.6}] $::vdd_y [expr {$xr - 0.5}] [expr {$::vdd_y + 0.4}]
    rect m1 [expr {$xr - 1.6}] $::vdd_y [expr {$xr - 1.3}] [expr {$vdd_line + 0.36}]
    rect m1 [expr {$xr - 1.5}] $::vss_y $right_edge [expr {$::vss_y + 0.4}]
    rect m1 [expr {$right_edge - 0.3}] $::vss_y $right_edge [expr {$vss_line + 0.36}]
    foreach x [list [expr {$xr - 1.0}] [expr {$xr + 1.0}]] { tap p $x [expr {$::vss_y + 0.2}] }
    tap n [expr {$xr - 1.05}] [expr {$::vdd_y + 0.2}]
    rect nwell [expr {$xr - 1.8}] [expr {$base - 0.6}] [expr {$xr + 0.9}] [expr {$base + 2.6}]
}

# Layout
set edge_left -13.4
set bs_bus [expr {[site_y [expr {$rows + 1}]] + $unit + 1.0}]
set edge_top [expr {$bs_bus + 0.8}]
set p_stack -2.2
set n_stack [expr {[site_x [expr {$columns + 1}]] + $unit + 2.2}]
set right_block [expr {[site_x [expr {$columns + 1}]] + $unit + 5.5}]

draw_block cap_array {
    check_plan
    report_centroids
    draw_array
    draw_escapes
    draw_guards
    draw_straps
    draw_switches
    netlabel XP m4 [expr {[site_x 2] + 1.0}] [expr {[site_y $xrow_low] + 1.0}] [expr {[site_x 2] + 2.0}] [expr {[site_y $xrow_low] + 2.0}]
    netlabel XN m4 [expr {[site_x 8] + 1.0}] [expr {[site_y $xrow_high] + 1.0}] [expr {[site_x 8] + 2.0}] [expr {[site_y $xrow_high] + 2.0}]
    select top cell
    drc check
    drc catchup
    puts "drc count [drc list count total]"
}
