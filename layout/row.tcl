# Drawing steps shared by the cell scripts: devices in one row, stubs up to a channel of tracks
drc off

# Coordinates snap to the 5 nm grid, or Magic would rescale its own
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc point_of {label} {
    findlabel $label
    return [lrange [box values] 0 1]
}

# Row geometry, diffusion bottoms on y = 0, tracks from low_top up
set gap 0.6
set via_y -0.35
set rail_bottom -1.3
set rail_top -0.8
set low_top 2.4
set track_pitch 0.6
set track_width 0.3

set made [dict create]
set devices {}
set stubs [dict create]
set x 0

# One generated cell for each size
proc device_cell {model w l} {
    global made
    set key "$model $w $l"
    if {![dict exists $made $key]} {
        set name [magic::gencell_makecell sg13g2::sg13_lv_$model w $w l $l nf 1 guard 0 \
            botc 0 viasrc 0 viadrn 0 viagate 0]
        load $name
        findlabel D
        set diffusion_y [lindex [box values] 1]
        select top cell
        dict set made $key [list $name [box values] $diffusion_y]
    }
    return [dict get $made $key]
}

# Units of a DAC source or sink in a row between dummies of their size, so that all units
# share the row's centre
proc array_row {prefix model size units net gate rail} {
    set row [list DUMMY${prefix}a $model {*}$size $rail $rail $rail]
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend row M${prefix}$unit $model {*}$size $net $gate $rail
    }
    return [concat $row [list DUMMY${prefix}b $model {*}$size $rail $rail $rail]]
}

# A group of devices on one tap rail: VSS under NMOS, the well's net under PMOS. Devices
# are drawn as generated, flipped (drain on the right) or turned (drain on top, source on
# the rail, gate on the right), which suits long devices.
proc group {rail orient row} {
    global cell x gap devices rail_bottom rail_top low_top
    set start $x
    set top 0
    foreach {name model w l drain gate source} $row {
        lassign [device_cell $model $w $l] master bbox diffusion_y
        lassign $bbox x1 y1 x2 y2
        load $cell
        box 0 0 0 0
        if {$orient eq "turned"} {
            getcell $master 90 child 0 0 parent [snap [expr {$x - $y1}]]um [snap $x2]um
            set width [expr {$y2 - $y1}]
            set top [expr {max($top, $x2 - $x1)}]
        } else {
            getcell $master child 0 0 parent [snap [expr {$x - $x1}]]um [snap [expr {$w / 2.0 - $diffusion_y}]]um
            set width [expr {$x2 - $x1}]
            set top [expr {max($top, $w / 2.0 - $diffusion_y + $y2)}]
        }
        identify $name
        if {$orient eq "flipped"} {
            select cell $name
            sideways
        }
        lappend devices [list $name $l $drain $gate $source $rail]
        set x [expr {$x + $width + $gap}]
    }
    if {$orient ne "turned"} {
        set low_top [expr {max($low_top, $top)}]
    }
    set end [expr {$x - $gap}]
    load $cell
    select clear
    if {$model eq "nmos"} {
        rect psd $start $rail_bottom $end $rail_top
        rect psc [expr {$start + 0.2}] [expr {$rail_bottom + 0.17}] [expr {$end - 0.2}] [expr {$rail_top - 0.17}]
    } else {
        rect nsd [expr {$start + 0.15}] $rail_bottom [expr {$end - 0.15}] $rail_top
        rect nsc [expr {$start + 0.35}] [expr {$rail_bottom + 0.17}] [expr {$end - 0.35}] [expr {$rail_top - 0.17}]
        rect nwell [expr {$start - 0.1}] [expr {$rail_bottom - 0.4}] [expr {$end + 0.1}] [expr {$top + 0.1}]
    }
    rect metal1 $start $rail_bottom $end $rail_top
    label $rail c metal1
    return [list $start $end $top]
}

# A substrate tie column from x1 to the start of a group of turned NMOS devices at x2, joined
# to the group's VSS rail and running up to top, so that no part of a long diffusion stands
# more than 20 um from a tie (the kit's latch-up rule LU.b)
proc tie_column {x1 x2 top} {
    global rail_bottom rail_top
    set column [expr {$x1 + $rail_top - $rail_bottom}]
    rect psd $x1 $rail_bottom $x2 $rail_top
    rect psd $x1 $rail_bottom $column $top
    rect psc [expr {$x1 + 0.17}] [expr {$rail_bottom + 0.2}] [expr {$column - 0.17}] [expr {$top - 0.17}]
    rect metal1 $x1 $rail_bottom $x2 $rail_top
    rect metal1 $x1 $rail_bottom $column $top
}

# Metal1 up to a via stack at x, y, which a Metal3 stub takes to the tracks of net
proc stack {net x y} {
    global stubs
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.45}]
    via via1 $x $y
    via via2 $x $y
    dict lappend stubs $net [list $x $y]
}

# Terminals: nets of the device's own rail drop to it in Metal1, local nets are bridged
# to their neighbour, and the rest are stacked up to Metal3 stubs. A gate stub of a short
# device moves over its source or drain, whichever has no stub of its own, or else out
# past its source, which needs a gap of 0.7 between devices. Devices listed in outward
# take their gate stub out past the drain, to keep the gate line off the source node.
proc connect {local tracks {outward {}}} {
    global devices via_y rail_top stubs
    set bridges [dict create]
    foreach device $devices {
        lassign $device name l drain gate source rail
        lassign [point_of $name/D] dx dy
        lassign [point_of $name/G] gx gy
        lassign [point_of $name/S] sx sy
        if {$dy - $sy > 1.0} {
            connect_turned $name $drain $gate $source $rail $dx $dy $gx $gy $sx $sy
            continue
        }
        set free {}
        foreach {tx ty net} [list $dx $dy $drain $sx $sy $source] {
            if {$net in $local} {
                dict lappend bridges $net $tx $ty
            }
            if {$net eq $rail} {
                rect metal1 [expr {$tx - 0.15}] $rail_top [expr {$tx + 0.15}] $ty
                if {$net in $tracks} {
                    stack $net $tx $via_y
                } else {
                    lappend free $tx
                }
            } elseif {$net in $local} {
                lappend free $tx
            } else {
                rect metal1 [expr {$tx - 0.15}] [expr {$via_y - 0.15}] [expr {$tx + 0.15}] $ty
                stack $net $tx $via_y
            }
        }
        set vy [expr {$gy + 0.2}]
        if {$gate eq $rail} {
            rect metal1 [expr {min($dx, $sx) - 0.15}] $dy [expr {max($dx, $sx) + 0.15}] [expr {$gy + 0.1}]
        } elseif {$gate eq $drain} {
            rect metal1 [expr {$gx - 0.3}] [expr {$gy - 0.08}] [expr {$gx + 0.3}] [expr {$gy + 0.1}]
            rect metal1 [expr {$dx - 0.15}] $dy [expr {$dx + 0.15}] [expr {$gy + 0.1}]
            rect metal1 [expr {$dx - 0.15}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.1}]
        } else {
            if {$l >= 0.5} {
                set stub_x $gx
            } elseif {$name in $outward} {
                set stub_x [expr {$dx + ($dx > $gx ? 0.45 : -0.45)}]
            } elseif {[llength $free] > 0} {
                set stub_x [lindex $free end]
            } else {
                set stub_x [expr {$sx + ($sx > $gx ? 0.45 : -0.45)}]
            }
            rect metal1 [expr {$gx - 0.215}] [expr {$gy - 0.08}] [expr {$gx + 0.215}] [expr {$vy + 0.12}]
            set side [expr {$stub_x < $gx ? -0.25 : 0.25}]
            rect metal2 [expr {$gx - $side}] [expr {$vy - 0.15}] [expr {$stub_x + $side}] [expr {$vy + 0.15}]
            via via1 $gx $vy
            via via2 $stub_x $vy
            dict lappend stubs $gate [list $stub_x $vy]
        }
    }
    dict for {net ends} $bridges {
        lassign $ends x1 y1 x2 y2
        set y [expr {min($y1, $y2)}]
        rect metal1 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
    }
}

# A turned device: source down to the rail, drain stacked at the top, gate stacked halfway
proc connect_turned {name drain gate source rail dx dy gx gy sx sy} {
    global rail_top
    if {$source ne $rail} {
        error "$name: a turned device needs its source on the rail"
    }
    rect metal1 [expr {$sx - 0.15}] $rail_top [expr {$sx + 0.15}] $sy
    if {$gate eq $rail} {
        rect metal1 [expr {min($dx, $gx) - 0.15}] $sy [expr {max($dx, $gx) + 0.15}] $dy
        return
    }
    rect metal1 [expr {$dx - 0.25}] [expr {$dy - 0.13}] [expr {$dx + 0.08}] [expr {$dy + 0.2}]
    stack $drain [expr {$dx - 0.1}] [expr {$dy + 0.05}]
    if {$gate eq $drain} {
        rect metal1 [expr {min($dx, $gx) - 0.15}] [expr {$dy - 0.5}] [expr {max($dx, $gx) + 0.15}] [expr {$dy + 0.2}]
    } else {
        set mid [expr {($dy + $sy) / 2.0}]
        rect metal1 [expr {$gx - 0.15}] [expr {$mid - 0.3}] [expr {$gx + 0.15}] [expr {$mid + 0.3}]
        stack $gate $gx $mid
    }
}

# A bar from a tap rail at x up to the tracks of net, outside the row
proc bar {net x rail_end} {
    global rail_bottom rail_top
    set outward [expr {$x < $rail_end ? -0.15 : 0.15}]
    rect metal1 [expr {$x + $outward}] $rail_bottom $rail_end $rail_top
    set rail_y [expr {($rail_bottom + $rail_top) / 2.0}]
    stack $net $x [expr {$rail_y + 0.1}]
}

# A Metal2 strap below the rails, joining rails of one net at the tap points xs
proc strap {xs} {
    global rail_bottom
    set y [expr {$rail_bottom - 0.4}]
    foreach tap $xs {
        rect metal1 [expr {$tap - 0.15}] [expr {$y - 0.15}] [expr {$tap + 0.15}] $rail_bottom
        via via1 $tap $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# Channel just above the short devices, which turned devices reach from above: every stub
# of a net meets each of its tracks, and each track spans its stubs
proc channel {tracks labelled} {
    global stubs low_top track_pitch track_width
    set levels [dict create]
    set y $low_top
    foreach net $tracks {
        set y [expr {$y + $track_pitch}]
        dict lappend levels $net $y
    }
    dict for {net ys} $levels {
        set xs {}
        set top [tcl::mathfunc::max {*}$ys]
        set bottom [tcl::mathfunc::min {*}$ys]
        foreach stub [dict get $stubs $net] {
            lassign $stub sx sy
            set y1 [expr {min($sy, $bottom) - 0.15}]
            set y2 [expr {max($sy, $top) + 0.15}]
            rect metal3 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] [expr {max($y2, $y1 + 0.75)}]
            foreach y $ys {
                via via3 $sx $y
            }
            lappend xs $sx
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        foreach y $ys {
            rect metal4 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
            if {$net in $labelled} {
                label $net c metal4
            }
        }
    }
}

# Ports, then the GDS
proc finish {ports} {
    global cell
    set index 1
    foreach net $ports {
        findlabel $net
        port make $index
        incr index
    }
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
