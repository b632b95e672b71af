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
    getcell $cell child ll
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
        place $unit [expr {$c * $pitch_x - $half}] [expr {$r * $pitch_y - $half}]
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
            set end [expr {$plane_top + 4.0}]
            set name fb[string index $side 0][string index $side 1]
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
set tap_end [expr {$bar_base + 20.0}]
for {set pair 0} {$pair < 4} {incr pair} {
    set bar [expr {$bar_base + $pair * 5.0}]
    set xl [expr {(4 - $pair) * $pitch_x}]
    set xr [expr {(5 + $pair) * $pitch_x}]
    foreach x [list $xl $xr] {
        rect m6 [expr {$x - $strap}] $pitch_y [expr {$x + $strap}] [expr {5 * $pitch_y}]
        rect via6 [expr {$x - $strap}] [expr {5 * $pitch_y - $strap}] [expr {$x + $strap}] [expr {5 * $pitch_y + $strap}]
        rect m7 [expr {$x - $strap}] [expr {5 * $pitch_y}] [expr {$x + $strap}] [expr {$bar + $strap}]
    }
    rect m7 [expr {$xl - $strap}] [expr {$bar - $strap}] [expr {$xr + $strap}] [expr {$bar + $strap}]
    set xt [expr {$x_mid + [lindex $tap_offset $pair]}]
    rect via6 [expr {$xt - $strap}] [expr {$bar - $strap}] [expr {$xt + $strap}] [expr {$bar + $strap}]
    rect m6 [expr {$xt - $strap}] [expr {$bar - $strap}] [expr {$xt + $strap}] $tap_end
}

tag vss m4 -10.0 -8.0 -9.0 -7.0

select top cell
gds write build/layout/ra_core.gds
quit -noprompt
