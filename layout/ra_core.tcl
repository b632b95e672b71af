proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

proc tag {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell x y} {
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

# one generated cell for each device size, copied where it is used
proc device {kind w l x y} {
    global devices
    set key $kind/$w/$l
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind proto w $w l $l nf 1 botc 0 \
            viagate 0 viasrc 0 viadrn 0
        set devices($key) [instance list celldef proto]
        select cell proto
        delete
    }
    place $devices($key) $x $y
}

load ra_core

# unit capacitor, drawn once
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 10 l 10
set unit [instance list celldef unit0]
select cell unit0
delete
load ra_core

# array grid: the outer columns and rows are dummies
set columns 10
set rows 7
set pitch_x 12.4
set pitch_y 13.2
set half 5.6
set strap 1.0
set x_last [expr {($columns - 1) * $pitch_x}]
set y_last [expr {($rows - 1) * $pitch_y}]
set x_mid [expr {$x_last / 2.0}]
set y_exit -10.0

# bank sides by mirrored column pairs, innermost pair first
set sides {pa na pb nb}
set tap_offset {-3.0 -9.0 3.0 9.0}
array set track {0 -4.2 1 -3.0 2 -4.2 3 3.0 4 4.2}

proc pair_of {column} {
    expr {$column < 4 ? 3 - $column : $column - 4}
}

# units
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        place $unit [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
    }
}

# grounded metal4 shield under every top-plate net
set plane_top [expr {$y_last + $half + 26.0}]
rect m4 -10.0 -8.0 [expr {$x_last + 6.4}] $plane_top

# slits of the shield under the plate centres, where the plates shield them
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        clear m4 [expr {$c * $pitch_x - 1.4}] [expr {$r * $pitch_y - 4.0}] \
            [expr {$c * $pitch_x + 1.4}] [expr {$r * $pitch_y + 4.0}]
    }
}

# dummies: bottom plates to the shield, top plates joined on a TopMetal1 ring
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        if {$c > 0 && $r > 0 && $c < $columns - 1 && $r < $rows - 1} continue
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y - $half}]
        rect m5 [expr {$x - 0.5}] [expr {$y - 1.0}] [expr {$x + 0.5}] $y
        rect via4 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y - 0.2}]
    }
}
foreach y [list 0 $y_last] {
    rect m6 0 [expr {$y - $strap}] $x_last [expr {$y + $strap}]
}
foreach x [list 0 $x_last] {
    rect m6 [expr {$x - $strap}] 0 [expr {$x + $strap}] $y_last
}
rect m5 -9.4 -1.3 -6.6 1.3
rect via4 -9.2 -0.3 -8.6 0.3
rect via5 -8.2 -0.7 -6.8 0.7
rect m6 -8.4 -$strap 0 $strap

# active units: each bottom plate leaves on its own metal3 wire under the shield,
# downwards for the DAC units and upwards for the feedback units in the middle row
for {set column 0} {$column < 8} {incr column} {
    set pair [pair_of $column]
    set side [lindex $sides $pair]
    set x [expr {($column + 1) * $pitch_x}]
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {($row + 1) * $pitch_y}]
        set xt [expr {$x + $track($row)}]
        if {$row == 2} {
            set edge [expr {$y + $half}]
            set dir 1
        } else {
            set edge [expr {$y - $half}]
            set dir -1
        }
        set via_a [expr {$edge + $dir * 0.2}]
        set via_b [expr {$edge + $dir * 0.8}]
        set via_c [expr {$edge + $dir * 1.2}]
        set via_d [expr {$edge + $dir * 1.8}]
        clear m4 [expr {$xt - 1.0}] [expr {min($edge - $dir * 0.5, $edge + $dir * 2.5)}] \
            [expr {$xt + 1.0}] [expr {max($edge - $dir * 0.5, $edge + $dir * 2.5)}]
        rect m5 [expr {$xt - 0.5}] [expr {min($edge, $edge + $dir)}] [expr {$xt + 0.5}] [expr {max($edge, $edge + $dir)}]
        rect m4 [expr {$xt - 0.4}] [expr {min($edge + $dir * 0.1, $edge + $dir * 1.9)}] \
            [expr {$xt + 0.4}] [expr {max($edge + $dir * 0.1, $edge + $dir * 1.9)}]
        rect via4 [expr {$xt - 0.3}] [expr {min($via_a, $via_b)}] [expr {$xt + 0.3}] [expr {max($via_a, $via_b)}]
        rect via3 [expr {$xt - 0.3}] [expr {min($via_c, $via_d)}] [expr {$xt + 0.3}] [expr {max($via_c, $via_d)}]
        if {$row == 2} {
            set end [expr {$y_last + $half + 2.0 + $pair * 1.5 + 0.25}]
        } else {
            set end $y_exit
            set index [expr {($row < 2 ? $row : $row - 1) + ($column < 4 ? 0 : 4)}]
            set name bot${side}$index
        }
        rect m3 [expr {$xt - 0.25}] [expr {min($via_c, $end)}] [expr {$xt + 0.25}] [expr {max($via_c, $end)}]
        if {$row != 2} {
            tag $name m3 [expr {$xt - 0.25}] $end [expr {$xt + 0.25}] [expr {$end + 0.5}]
        }
    }
}

# top plates: a TopMetal1 strap along each column, TopMetal2 legs over the
# dummy row to nested bars, and a TopMetal1 tap from each bar to the switches
set bar_base [expr {$y_last + $half + 4.0}]
set south [expr {$plane_top + 2.5}]
set tap_end [expr {$south - 0.5}]
for {set pair 0} {$pair < 4} {incr pair} {
    set bar [expr {$bar_base + $pair * 5.0}]
    set xl [expr {(4 - $pair) * $pitch_x}]
    set xr [expr {(5 + $pair) * $pitch_x}]
    foreach x [list $xl $xr] {
        rect m6 [expr {$x - $strap}] [expr {0.5 * $pitch_y}] [expr {$x + $strap}] [expr {5.5 * $pitch_y}]
        rect via6 [expr {$x - $strap}] [expr {5 * $pitch_y - $strap}] [expr {$x + $strap}] [expr {5 * $pitch_y + $strap}]
        rect m7 [expr {$x - $strap}] [expr {5 * $pitch_y}] [expr {$x + $strap}] [expr {$bar + $strap}]
    }
    rect m7 [expr {$xl - $strap}] [expr {$bar - $strap}] [expr {$xr + $strap}] [expr {$bar + $strap}]
    set xt [expr {$x_mid + [lindex $tap_offset $pair]}]
    rect via6 [expr {$xt - $strap}] [expr {$bar - $strap}] [expr {$xt + $strap}] [expr {$bar + $strap}]
    rect m6 [expr {$xt - $strap}] [expr {$bar - $strap}] [expr {$xt + $strap}] $tap_end
}

# feedback plates: metal3 bars under the shield, nested as the top-plate bars,
# and a metal2 tap from each bar up to its switches
set feedback_tap {-20.8 -32.3 20.2 34.2}
for {set pair 0} {$pair < 4} {incr pair} {
    set bar [expr {$y_last + $half + 2.0 + $pair * 1.5}]
    set xl [expr {(4 - $pair) * $pitch_x + $track(2)}]
    set xr [expr {(5 + $pair) * $pitch_x + $track(2)}]
    set xt [expr {$x_mid + [lindex $feedback_tap $pair]}]
    rect m3 [expr {min($xl, $xt) - 0.25}] [expr {$bar - 0.25}] [expr {max($xr, $xt) + 0.25}] [expr {$bar + 0.25}]
    rect via2 [expr {$xt - 0.15}] [expr {$bar - 0.15}] [expr {$xt + 0.15}] [expr {$bar + 0.15}]
    rect m2 [expr {$xt - 0.2}] [expr {$bar - 0.25}] [expr {$xt + 0.2}] [expr {$south + 0.25}]
    rect via2 [expr {$xt - 0.15}] [expr {$south - 0.15}] [expr {$xt + 0.15}] [expr {$south + 0.15}]
}

# top-plate taps down to metal3 at the switch row
for {set pair 0} {$pair < 4} {incr pair} {
    set xt [expr {$x_mid + [lindex $tap_offset $pair]}]
    rect via5 [expr {$xt - 0.7}] [expr {$south - 2.7}] [expr {$xt + 0.7}] [expr {$south - 1.3}]
    rect m5 [expr {$xt - 0.8}] [expr {$south - 2.8}] [expr {$xt + 0.8}] [expr {$south - 0.5}]
    rect via4 [expr {$xt - 0.15}] [expr {$south - 1.0}] [expr {$xt + 0.15}] [expr {$south - 0.7}]
    rect m4 [expr {$xt - 0.4}] [expr {$south - 1.3}] [expr {$xt + 0.4}] [expr {$south + 0.4}]
    rect via3 [expr {$xt - 0.15}] [expr {$south - 0.15}] [expr {$xt + 0.15}] [expr {$south + 0.15}]
}

# switch row: bank a to the left of the centre, bank b mirrored to the right
set row_y [expr {$south + 3.2}]
set rail_vss [expr {$row_y - 2.6}]
set rail_vdd [expr {$row_y + 2.6}]
set gate_base [expr {$row_y + 3.6}]
set bus_base [expr {$row_y + 10.0}]
set reach 66.0
set gates {top sum fb rst fbb rstb}
set shields {shield0 shield1 shield2 shield3 shield4}
array set bus_track {
    fbb 0 rstb 1 vcm 2 shield3 3 loadn 4 loadp 5 shield4 6 vcmi 7
    shield0 8 sumn 9 shield1 10 sump 11 shield2 12
}
array set gate_track {top 0 sum 1 fb 2 rst 3 fbb 4 rstb 5}

proc gate_y {name} {
    global gate_base gate_track
    expr {$gate_base + $gate_track($name)}
}

proc bus_y {name} {
    global bus_base bus_track
    expr {$bus_base + 1.2 * $bus_track($name)}
}

# device: kind, w, l, offset from the centre, drain, source, gate
# (drain "top" and "fb" go down to the plate nets, "bulk" ties a source to its rail)
set row {
    nmos 0.5 0.3 1.5  top sum  sum
    nmos 0.5 0.3 4.5  top vcmi top
    nmos 2   0.3 14   fb  load fb
    pmos 2   0.3 18   fb  load fbb
    nmos 1   0.3 22   fb  vcm  rst
    pmos 1   0.3 26   fb  vcm  rstb
}
set inverters {
    nmos 0.5 0.13 46 fbb  bulk fb
    pmos 1   0.13 50 fbb  bulk fb
    nmos 0.5 0.13 54 rstb bulk rst
    pmos 1   0.13 58 rstb bulk rst
}

foreach bank {a b} sign {-1 1} {
    set placed {}
    foreach side {p n} shift {0 1} {
        foreach {kind w l offset drain source gate} $row {
            if {$drain eq "top"} {
                set offset [expr {$offset + 6.0 * $shift}]
            } else {
                set offset [expr {$offset + 16.0 * $shift}]
            }
            if {$source eq "sum"} {set source sum$side}
            if {$source eq "load"} {set source load$side}
            lappend placed $kind $w $l $offset $drain $source $gate $side
        }
    }
    foreach {kind w l offset drain source gate} $inverters {
        lappend placed $kind $w $l $offset $drain $source $gate -
    }

    foreach {kind w l offset drain source gate side} $placed {
        set x [expr {$x_mid + $sign * $offset}]
        device $kind $w $l $x $row_y
        set pad [expr {$l < 0.2 ? 0.255 : 0.34}]
        set contact [expr {$row_y + $w / 2.0 + 0.125}]

        # n-well and its tap under the supply rail; the substrate tap runs under the ground rail
        if {$kind eq "pmos"} {
            rect nwell [expr {$x - 1.2}] [expr {$row_y - $w / 2.0 - 0.6}] [expr {$x + 1.2}] [expr {$rail_vdd + 0.6}]
            rect nsubdiff [expr {$x - 0.9}] [expr {$rail_vdd - 0.35}] [expr {$x + 0.9}] [expr {$rail_vdd + 0.35}]
            rect nsubdiffcont [expr {$x - 0.6}] [expr {$rail_vdd - 0.15}] [expr {$x + 0.6}] [expr {$rail_vdd + 0.15}]
        }

        # gate up to its bank's metal1 line
        set gy [gate_y $gate]
        rect m1 [expr {$x - 0.13}] [expr {$contact - 0.08}] [expr {$x + 0.13}] [expr {$contact + 0.45}]
        rect m1 [expr {$x - 0.15}] [expr {$contact + 0.15}] [expr {$x + 0.15}] [expr {$contact + 0.45}]
        rect via1 [expr {$x - 0.1}] [expr {$contact + 0.2}] [expr {$x + 0.1}] [expr {$contact + 0.4}]
        rect m2 [expr {$x - 0.15}] [expr {$contact + 0.15}] [expr {$x + 0.15}] [expr {$gy + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$gy - 0.15}] [expr {$x + 0.1}] [expr {$gy + 0.15}]

        # drain and source contacts down to metal2 and over to metal3
        foreach terminal [list $drain $source] xc [list [expr {$x - $pad}] [expr {$x + $pad}]] {
            if {$terminal eq "bulk"} {
                set rail [expr {$kind eq "nmos" ? $rail_vss : $rail_vdd}]
                rect m1 $xc [expr {$row_y - 0.1}] [expr {$x + 0.8}] [expr {$row_y + 0.1}]
                rect m1 [expr {$x + 0.6}] [expr {min($rail, $row_y)}] [expr {$x + 0.8}] [expr {max($rail, $row_y)}]
                continue
            }
            rect via1 [expr {$xc - 0.1}] [expr {$row_y - 0.175}] [expr {$xc + 0.1}] [expr {$row_y + 0.025}]
            rect m2 [expr {$xc - 0.15}] [expr {$row_y - 0.75}] [expr {$xc + 0.15}] [expr {$row_y + 0.025}]
            rect via2 [expr {$xc - 0.1}] [expr {$row_y - 0.7}] [expr {$xc + 0.1}] [expr {$row_y - 0.45}]
            if {$terminal eq "top" || $terminal eq "fb"} {
                rect m3 [expr {$xc - 0.1}] [expr {$south - 0.25}] [expr {$xc + 0.1}] [expr {$row_y - 0.4}]
            } else {
                set by [bus_y $terminal]
                rect m3 [expr {$xc - 0.1}] [expr {$row_y - 0.75}] [expr {$xc + 0.1}] [expr {$by + 0.25}]
                rect via3 [expr {$xc - 0.1}] [expr {$by - 0.15}] [expr {$xc + 0.1}] [expr {$by + 0.15}]
            }
        }
    }

    # plate lines at the south edge of the row
    foreach side {p n} shift {0 1} {
        set x0 [expr {$x_mid + $sign * (1.5 + 6.0 * $shift) - 0.34}]
        set x1 [expr {$x_mid + $sign * (4.5 + 6.0 * $shift) - 0.34}]
        set xt [expr {$x_mid + $sign * (3.0 + 6.0 * $shift)}]
        rect m3 [expr {min($x0, $x1, $xt) - 0.3}] [expr {$south - 0.3}] [expr {max($x0, $x1, $xt) + 0.3}] [expr {$south + 0.3}]
        set x0 [expr {$x_mid + $sign * (14.0 + 16.0 * $shift) - 0.34}]
        set x1 [expr {$x_mid + $sign * (26.0 + 16.0 * $shift) - 0.34}]
        rect m3 [expr {min($x0, $x1) - 0.3}] [expr {$south - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$south + 0.3}]
    }

    # gate lines of the bank, labelled at the outer end; inverted lines meet their buses there
    set outer [expr {$x_mid + $sign * $reach}]
    set inner [expr {$x_mid + $sign * 0.6}]
    foreach gate $gates {
        set gy [gate_y $gate]
        rect m1 [expr {min($outer, $inner)}] [expr {$gy - 0.2}] [expr {max($outer, $inner)}] [expr {$gy + 0.2}]
        if {$gate in {fbb rstb}} {
            set by [bus_y $gate]
            rect m4 [expr {min($outer, $inner)}] [expr {$by - 0.25}] [expr {max($outer, $inner)}] [expr {$by + 0.25}]
            set xb [expr {$x_mid + $sign * ($reach - 1.0 - 1.5 * ($gate_track($gate) - 4))}]
            rect via1 [expr {$xb - 0.1}] [expr {$gy - 0.15}] [expr {$xb + 0.1}] [expr {$gy + 0.15}]
            rect m2 [expr {$xb - 0.15}] [expr {$gy - 0.2}] [expr {$xb + 0.15}] [expr {$gy + 0.7}]
            rect via2 [expr {$xb - 0.1}] [expr {$gy + 0.35}] [expr {$xb + 0.1}] [expr {$gy + 0.6}]
            rect m3 [expr {$xb - 0.15}] [expr {$gy + 0.3}] [expr {$xb + 0.15}] [expr {$by + 0.25}]
            rect via3 [expr {$xb - 0.1}] [expr {$by - 0.15}] [expr {$xb + 0.1}] [expr {$by + 0.15}]
        } else {
            tag ${bank}_$gate m1 [expr {min($outer, $outer - $sign * 0.4)}] [expr {$gy - 0.2}] \
                [expr {max($outer, $outer - $sign * 0.4)}] [expr {$gy + 0.2}]
        }
    }
}

# shared buses and rails
set x0 [expr {$x_mid - $reach}]
set x1 [expr {$x_mid + $reach}]
foreach bus [concat {vcm loadn loadp vcmi sumn sump} $shields] {
    set by [bus_y $bus]
    rect m4 $x0 [expr {$by - 0.25}] $x1 [expr {$by + 0.25}]
}
foreach bus {vcm loadn loadp vcmi} {
    set by [bus_y $bus]
    tag $bus m4 $x0 [expr {$by - 0.25}] [expr {$x0 + 0.5}] [expr {$by + 0.25}]
}
rect m1 $x0 [expr {$rail_vss - 0.2}] $x1 [expr {$rail_vss + 0.2}]
rect psubdiff [expr {$x0 + 1.6}] [expr {$rail_vss - 0.35}] [expr {$x1 - 1.6}] [expr {$rail_vss + 0.35}]
rect psubdiffcont [expr {$x0 + 2.0}] [expr {$rail_vss - 0.15}] [expr {$x1 - 2.0}] [expr {$rail_vss + 0.15}]
rect m1 $x0 [expr {$rail_vdd - 0.2}] $x1 [expr {$rail_vdd + 0.2}]
tag vdd m1 $x0 [expr {$rail_vdd - 0.2}] [expr {$x0 + 0.5}] [expr {$rail_vdd + 0.2}]

# metal1 ground rail to the shield
set xg [expr {$x0 + 1.0}]
rect via1 [expr {$xg - 0.1}] [expr {$rail_vss - 0.15}] [expr {$xg + 0.1}] [expr {$rail_vss + 0.15}]
rect m2 [expr {$xg - 0.15}] [expr {$rail_vss - 0.7}] [expr {$xg + 0.15}] [expr {$rail_vss + 0.2}]
rect via2 [expr {$xg - 0.1}] [expr {$rail_vss - 0.6}] [expr {$xg + 0.1}] [expr {$rail_vss - 0.35}]
rect m3 [expr {$xg - 0.15}] [expr {$plane_top - 0.5}] [expr {$xg + 0.15}] [expr {$rail_vss - 0.3}]
rect via3 [expr {$xg - 0.1}] [expr {$plane_top - 0.4}] [expr {$xg + 0.1}] [expr {$plane_top - 0.15}]

# amplifier: rows of single-finger devices above the switches; every net has a
# vertical metal3 trunk, in the left field or, for the clocks of the CMFB, the right
# one, and each row reaches its trunks on metal2 bars (sources and drains below
# the row, gates above)
set left_field {vdd cmc vss guard0 sump guard1 sumn guard2 outp outn loadp loadn guard3 vcm vbp vbpc vbnc vbn tail foldp foldn srcp srcn ap an bp bn}
set right_field {p1b p2b cmfb_p1 cmfb_p2}
set field_x -6.8
set rows_x 14.0
foreach net $left_field {
    set trunk_x($net) $field_x
    set field_x [expr {$field_x + 0.8}]
}
set field_x [expr {$rows_x + 40.0}]
foreach net $right_field {
    set trunk_x($net) $field_x
    set field_x [expr {$field_x + 0.8}]
}

proc trunk_reach {net y} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)] || $y < $trunk_low($net)} {set trunk_low($net) $y}
    if {![info exists trunk_high($net)] || $y > $trunk_high($net)} {set trunk_high($net) $y}
}

# a metal2 bar from a trunk to the farthest of the given points
proc bar {net y xs} {
    global trunk_x
    set xt $trunk_x($net)
    set xs [concat $xs $xt]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    trunk_reach $net $y
}

# one row: fingers are {kind w l drain source gate}; returns the row's top edge
proc row {base fingers} {
    global rows_x
    set wmax 0
    set below {}
    set above {}
    foreach finger $fingers {
        lassign $finger kind w l drain source gate
        set wmax [expr {max($wmax, $w)}]
        foreach net [list $drain $source] {if {$net ni $below} {lappend below $net}}
        if {$gate ni $above} {lappend above $gate}
    }
    set y [expr {$base + $wmax / 2.0 + 1.0 + 0.7 * [llength $below]}]
    foreach net $below {set points($net) {}}
    foreach net $above {set points($net) {}}

    set x $rows_x
    foreach finger $fingers {
        lassign $finger kind w l drain source gate
        set x [expr {$x + $l / 2.0 + 0.7}]
        device $kind $w $l $x $y
        set reach [expr {$l / 2.0 + 0.19}]
        foreach net [list $drain $source] xc [list [expr {$x - $reach}] [expr {$x + $reach}]] {
            set by [expr {$y - $wmax / 2.0 - 0.9 - 0.7 * [lsearch $below $net]}]
            rect m1 [expr {$xc - 0.13}] [expr {$by - 0.2}] [expr {$xc + 0.13}] [expr {$y - 0.1}]
            rect via1 [expr {$xc - 0.1}] [expr {$by - 0.1}] [expr {$xc + 0.1}] [expr {$by + 0.1}]
            lappend points($net) $xc
        }
        set gy [expr {$y + $wmax / 2.0 + 0.9 + 0.7 * [lsearch $above $gate]}]
        set contact [expr {$y + $w / 2.0 + 0.125}]
        rect m1 [expr {$x - 0.13}] [expr {$contact - 0.08}] [expr {$x + 0.13}] [expr {$gy + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
        lappend points($gate) $x
        set x [expr {$x + $l / 2.0 + 0.7}]
    }

    foreach net $below {
        bar $net [expr {$y - $wmax / 2.0 - 0.9 - 0.7 * [lsearch $below $net]}] $points($net)
    }
    foreach net $above {
        bar $net [expr {$y + $wmax / 2.0 + 0.9 + 0.7 * [lsearch $above $net]}] $points($net)
    }

    # body tap along the top of the row
    set tap [expr {$y + $wmax / 2.0 + 1.6 + 0.7 * [llength $above]}]
    set x0 [expr {$rows_x - 0.5}]
    set x1 [expr {$x + 0.5}]
    if {[lindex $fingers 0 0] eq "pmos"} {
        rect nwell [expr {$x0 - 1.0}] [expr {$y - $wmax / 2.0 - 0.8}] [expr {$x1 + 1.0}] [expr {$tap + 0.8}]
        rect nsubdiff $x0 [expr {$tap - 0.35}] $x1 [expr {$tap + 0.35}]
        rect nsubdiffcont [expr {$x0 + 0.4}] [expr {$tap - 0.15}] [expr {$x1 - 0.4}] [expr {$tap + 0.15}]
        set body vdd
    } else {
        rect psubdiff $x0 [expr {$tap - 0.35}] $x1 [expr {$tap + 0.35}]
        rect psubdiffcont [expr {$x0 + 0.4}] [expr {$tap - 0.15}] [expr {$x1 - 0.4}] [expr {$tap + 0.15}]
        set body vss
    }
    rect via1 [expr {$x0 + 0.5}] [expr {$tap - 0.1}] [expr {$x0 + 0.7}] [expr {$tap + 0.1}]
    bar $body $tap [expr {$x0 + 0.6}]
    return [expr {$tap + 1.2}]
}

# fingers of a pair in common-centroid order over a number of rows
proc pair_rows {first second count rows} {
    set per_row [expr {2 * $count / $rows}]
    set result {}
    for {set j 0} {$j < $rows} {incr j} {
        set line {}
        for {set i 0} {$i < $per_row} {incr i} {
            lappend line [expr {(($i + 2 * $j) % 4) in {0 3} ? $first : $second}]
        }
        lappend result $line
    }
    return $result
}

# ota devices: kind, finger width, length, fingers, drain, source, gate
array set ota {
    tail  {pmos 4.8 1   54 tail  vdd   vbp}
    in_p  {pmos 6   1    4 foldn tail  sumn}
    in_n  {pmos 6   1    4 foldp tail  sump}
    src_p {pmos 4.8 1   13 srcp  vdd   vbp}
    src_n {pmos 4.8 1   13 srcn  vdd   vbp}
    pc_p  {pmos 2.4 0.5 13 outp  srcp  vbpc}
    pc_n  {pmos 2.4 0.5 13 outn  srcn  vbpc}
    nc_p  {nmos 2   8   13 outp  foldp vbnc}
    nc_n  {nmos 2   8   13 outn  foldn vbnc}
    sink_p {nmos 1.2 6  20 foldp vss   cmc}
    sink_n {nmos 1.2 6  20 foldn vss   cmc}
}

proc finger {name} {
    global ota
    lassign $ota($name) kind w l count drain source gate
    list $kind $w $l $drain $source $gate
}

set ota_rows [concat \
    [pair_rows sink_p sink_n [lindex $ota(sink_p) 3] 2] \
    [pair_rows nc_p nc_n [lindex $ota(nc_p) 3] 2] \
    [pair_rows in_p in_n [lindex $ota(in_p) 3] 1] \
    [pair_rows pc_p pc_n [lindex $ota(pc_p) 3] 1] \
    [pair_rows src_p src_n [lindex $ota(src_p) 3] 1] \
    [list [lrepeat [lindex $ota(tail) 3] tail]]]

# cmfb devices, one row of each kind, with the sense-to-cmc switches first
set cmfb_rows {
    {
        {nmos 0.3 0.3 bp cmc cmfb_p2} {nmos 0.3 0.3 bn cmc cmfb_p2}
        {nmos 0.3 0.3 ap vcm cmfb_p1} {nmos 0.3 0.3 an vcm cmfb_p1}
        {nmos 0.3 0.3 bp vbn cmfb_p1} {nmos 0.3 0.3 bn vbn cmfb_p1}
        {nmos 0.3 0.3 ap loadp cmfb_p2} {nmos 0.3 0.3 an loadn cmfb_p2}
        {nmos 0.3 0.13 p1b vss cmfb_p1} {nmos 0.3 0.13 p2b vss cmfb_p2}
    }
    {
        {pmos 0.6 0.3 ap vcm p1b}     {pmos 0.6 0.3 an vcm p1b}
        {pmos 0.6 0.3 ap loadp p2b}    {pmos 0.6 0.3 an loadn p2b}
        {pmos 0.6 0.13 p1b vdd cmfb_p1} {pmos 0.6 0.13 p2b vdd cmfb_p2}
    }
}

set base [expr {$bus_base + 1.2 * 12 + 3.0}]
foreach line $ota_rows {
    set fingers {}
    foreach name $line {lappend fingers [finger $name]}
    set base [row $base $fingers]
}
foreach fingers $cmfb_rows {
    set base [row $base $fingers]
}

# cmfb capacitors left of the trunks: top plates and bottom plates reach their
# trunks on metal4 stubs
set caps {
    12.9 -20.0 150.0 cmc loadp
    12.9 -20.0 170.0 cmc loadn
    12.9 -20.0 190.0 bp  ap
    12.9 -20.0 210.0 bn  an
}
foreach {size cx cy plus minus} $caps {
    set key cap/$size
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim proto w $size l $size
        set devices($key) [instance list celldef proto]
        select cell proto
        delete
    }
    place $devices($key) $cx $cy
    set h [expr {$size / 2.0}]
    set xe [expr {$cx + $h}]
    rect m6 $cx [expr {$cy - 1.0}] [expr {$xe + 3.4}] [expr {$cy + 1.0}]
    rect m5 [expr {$xe + 1.4}] [expr {$cy - 1.0}] [expr {$xe + 4.4}] [expr {$cy + 1.0}]
    rect via5 [expr {$xe + 1.6}] [expr {$cy - 0.7}] [expr {$xe + 3.0}] [expr {$cy + 0.7}]
    rect via4 [expr {$xe + 3.8}] [expr {$cy - 0.15}] [expr {$xe + 4.1}] [expr {$cy + 0.15}]
    set yb [expr {$cy + $h - 1.35}]
    rect via4 [expr {$xe + 0.15}] [expr {$yb - 0.15}] [expr {$xe + 0.45}] [expr {$yb + 0.15}]
    foreach net [list $plus $minus] x0 [list [expr {$xe + 3.55}] [expr {$xe - 0.1}]] y0 [list $cy $yb] {
        set xt $trunk_x($net)
        rect m4 $x0 [expr {$y0 - 0.3}] [expr {$xt + 0.3}] [expr {$y0 + 0.3}]
        rect via3 [expr {$xt - 0.1}] [expr {$y0 - 0.1}] [expr {$xt + 0.1}] [expr {$y0 + 0.1}]
        trunk_reach $net $y0
    }
}

# trunks: summing nodes, output loads and vcm down to the switch buses, supplies to the rails
foreach net {sump sumn loadp loadn vcm} {
    set by [bus_y $net]
    rect via3 [expr {$trunk_x($net) - 0.1}] [expr {$by - 0.1}] [expr {$trunk_x($net) + 0.1}] [expr {$by + 0.1}]
    trunk_reach $net $by
}
foreach net {vss vdd} rail [list $rail_vss $rail_vdd] {
    set xt $trunk_x($net)
    rect via1 [expr {$xt - 0.1}] [expr {$rail - 0.1}] [expr {$xt + 0.1}] [expr {$rail + 0.1}]
    rect m2 [expr {$xt - 0.15}] [expr {$rail - 0.15}] [expr {$xt + 0.15}] [expr {$rail + 0.75}]
    rect via2 [expr {$xt - 0.1}] [expr {$rail + 0.4}] [expr {$xt + 0.1}] [expr {$rail + 0.6}]
    trunk_reach $net [expr {$rail + 0.5}]
}
# guard trunks beside the summing nodes and outputs, grounded through the shield buses
set high [expr {max($trunk_high(sump), $trunk_high(sumn), $trunk_high(loadp), $trunk_high(loadn)) + 1.0}]
foreach net {vss guard0 guard1 guard2 guard3} {
    foreach bus $shields {
        set by [bus_y $bus]
        rect via3 [expr {$trunk_x($net) - 0.1}] [expr {$by - 0.1}] [expr {$trunk_x($net) + 0.1}] [expr {$by + 0.1}]
        trunk_reach $net $by
    }
    trunk_reach $net $high
}

foreach net [concat $left_field $right_field] {
    if {![info exists trunk_low($net)]} continue
    set trunk_high($net) [expr {max($trunk_high($net), $trunk_low($net) + 1.0)}]
    rect m3 [expr {$trunk_x($net) - 0.15}] [expr {$trunk_low($net) - 0.2}] \
        [expr {$trunk_x($net) + 0.15}] [expr {$trunk_high($net) + 0.2}]
}
foreach net {vbp vbpc vbnc vbn cmfb_p1 cmfb_p2} {
    tag $net m3 [expr {$trunk_x($net) - 0.15}] [expr {$trunk_high($net) - 0.2}] \
        [expr {$trunk_x($net) + 0.15}] [expr {$trunk_high($net) + 0.2}]
}

# the amplifier drives outp and outn alone; the level above joins them to loadp
# and loadn, so a loop bench can break the loop between the two
foreach net {outp outn} {
    tag $net m3 [expr {$trunk_x($net) - 0.15}] [expr {$trunk_low($net) - 0.2}] \
        [expr {$trunk_x($net) + 0.15}] [expr {$trunk_low($net) + 0.2}]
}

tag vss m4 -10.0 -8.0 -9.0 -7.0

select top cell
gds write build/layout/ra_core.gds
quit -noprompt
