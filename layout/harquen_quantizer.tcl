# harquen_quantizer drawn in Magic: one mirrored row of devices under a channel of Metal4 tracks
drc off
set cell harquen_quantizer
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# Each device: name, model, w, l, drain, gate, source. The row is mirrored about the tail
# device, P-side cells on the right and their N-side twins flipped on the left, so that
# every twin net sees the same wiring. The input pair is split in halves placed A B tail B A
# between dummies, so that both sides share one centroid and both orientations.
set left_pmos {
    MP10 pmos 0.5 0.13 QB Q VDD
    MP9 pmos 0.5 0.13 QB b_n VDD
    MP14 pmos 0.5 0.13 b_n a_n VDD
    MP13 pmos 0.5 0.13 a_n out_n VDD
    MP2 pmos 1 0.5 out_n out_p VDD
    MP4 pmos 0.5 0.13 out_n CKQ VDD
    MP6 pmos 0.5 0.13 int_n CKQ VDD
}
set left_nmos {
    MN8 nmos 0.5 0.13 sr_n Q VSS
    MN7 nmos 0.5 0.13 QB b_n sr_n
    MN12 nmos 0.3 0.13 b_n a_n VSS
    MN11 nmos 0.3 0.13 a_n out_n VSS
    MN4 nmos 1 0.5 out_n out_p int_n
    DUMMY1 nmos 1.5 2 VSS VSS VSS
    MN1a nmos 1.5 2 int_p X2P tail
    MN2a nmos 1.5 2 int_n X2N tail
}
set tail {
    MN0 nmos 2 0.5 tail CKQ VSS
}
set right_nmos {
    MN2b nmos 1.5 2 int_n X2N tail
    MN1b nmos 1.5 2 int_p X2P tail
    DUMMY2 nmos 1.5 2 VSS VSS VSS
    MN3 nmos 1 0.5 out_p out_n int_p
    MN9 nmos 0.3 0.13 a_p out_p VSS
    MN10 nmos 0.3 0.13 b_p a_p VSS
    MN5 nmos 0.5 0.13 Q b_p sr_p
    MN6 nmos 0.5 0.13 sr_p QB VSS
}
set right_pmos {
    MP5 pmos 0.5 0.13 int_p CKQ VDD
    MP3 pmos 0.5 0.13 out_p CKQ VDD
    MP1 pmos 1 0.5 out_p out_n VDD
    MP11 pmos 0.5 0.13 a_p out_p VDD
    MP12 pmos 0.5 0.13 b_p a_p VDD
    MP7 pmos 0.5 0.13 Q b_p VDD
    MP8 pmos 0.5 0.13 Q QB VDD
}

# Channel tracks from the row upwards, the latch's inner nodes lowest. Twin nets run side by
# side between VDD shields.
set tracks {shield int_p int_n shield CKQ shield tail shield X2P X2N shield out_p out_n
    shield a_p a_n shield b_p b_n shield Q QB shield}
set local {sr_p sr_n}
set ports {X2P X2N CKQ Q QB VDD VSS}

set gap 0.6
set section_gap 2.0
set via_y -0.35
set rail_bottom -1.3
set rail_top -0.8
set row_top 3.0
set track_pitch 0.6
set track_width 0.3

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

# Device cells, one for each size
set made [dict create]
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

# Placement, diffusion bottoms on y = 0, mirrored cells flipped
cellname create $cell
set devices {}
set x 0
proc place {row flip} {
    global cell x gap devices
    set start $x
    foreach {name model w l drain gate source} $row {
        lassign [device_cell $model $w $l] master bbox diffusion_y
        load $cell
        box 0 0 0 0
        getcell $master child 0 0 parent [snap [expr {$x - [lindex $bbox 0]}]]um [snap [expr {$w / 2.0 - $diffusion_y}]]um
        identify $name
        if {$flip} {
            select cell $name
            sideways
        }
        lappend devices [list $name $l $drain $gate $source]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
    }
    return [list $start [expr {$x - $gap}]]
}

set left_pmos_span [place $left_pmos 1]
set x [expr {$x + $section_gap}]
set nmos_start [lindex [place $left_nmos 1] 0]
place $tail 0
set nmos_end [lindex [place $right_nmos 0] 1]
set x [expr {$x + $section_gap}]
set right_pmos_span [place $right_pmos 0]
load $cell
select clear

# Taps and rails
proc rail {tap contact left right net} {
    global rail_bottom rail_top
    rect $tap $left $rail_bottom $right $rail_top
    rect $contact [expr {$left + 0.2}] [expr {$rail_bottom + 0.17}] [expr {$right - 0.2}] [expr {$rail_top - 0.17}]
    rect metal1 $left $rail_bottom $right $rail_top
    label $net c metal1
}
rail psd psc $nmos_start $nmos_end VSS
foreach span [list $left_pmos_span $right_pmos_span] {
    lassign $span left right
    rail nsd nsc $left $right VDD
    rect nwell [expr {$left - 0.4}] [expr {$rail_bottom - 0.4}] [expr {$right + 0.4}] $row_top
}

# Terminals: rails in Metal1, local nets bridged, the rest stacked up to Metal3
set stubs [dict create]
set bridges [dict create]
foreach device $devices {
    lassign $device name l drain gate source
    lassign [point_of $name/D] dx dy
    lassign [point_of $name/G] gx gy
    lassign [point_of $name/S] sx sy
    if {$gate eq "VSS"} {
        rect metal1 [expr {min($dx, $sx) - 0.15}] $dy [expr {max($dx, $sx) + 0.15}] [expr {$gy + 0.1}]
    } else {
        set stub_x [expr {$l < 0.5 ? $sx : $gx}]
        set vy [expr {$gy + 0.2}]
        rect metal1 [expr {$gx - 0.3}] [expr {$gy - 0.08}] [expr {$gx + 0.3}] [expr {$vy + 0.12}]
        set side [expr {$stub_x < $gx ? -0.25 : 0.25}]
        rect metal2 [expr {$gx - $side}] [expr {$vy - 0.15}] [expr {$stub_x + $side}] [expr {$vy + 0.15}]
        via via1 $gx $vy
        via via2 $stub_x $vy
        dict lappend stubs $gate [list $stub_x $vy]
    }
    foreach {tx ty net} [list $dx $dy $drain $sx $sy $source] {
        if {$net in {VSS VDD}} {
            rect metal1 [expr {$tx - 0.15}] $rail_top [expr {$tx + 0.15}] $ty
        } elseif {$net in $local} {
            dict lappend bridges $net $tx $ty
        } else {
            rect metal1 [expr {$tx - 0.15}] [expr {$via_y - 0.15}] [expr {$tx + 0.15}] $ty
            rect metal2 [expr {$tx - 0.1}] [expr {$via_y - 0.6}] [expr {$tx + 0.1}] [expr {$via_y + 0.15}]
            via via1 $tx $via_y
            via via2 $tx $via_y
            dict lappend stubs $net [list $tx $via_y]
        }
    }
}
dict for {net ends} $bridges {
    lassign $ends x1 y1 x2 y2
    rect metal1 [expr {min($x1, $x2) - 0.15}] [expr {$y1 - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y1 + 0.1}]
}

# Shield bars at both ends, from the VDD rails up through the channel
set rail_y [expr {($rail_bottom + $rail_top) / 2.0}]
set bar_left [expr {[lindex $left_pmos_span 0] - 0.6}]
set bar_right [expr {[lindex $right_pmos_span 1] + 0.6}]
set channel_top [expr {$row_top + $track_pitch * [llength $tracks]}]
foreach {bar rail_end} [list $bar_left [lindex $left_pmos_span 0] $bar_right [lindex $right_pmos_span 1]] {
    set outward [expr {$bar < $rail_end ? -0.15 : 0.15}]
    rect metal1 [expr {$bar + $outward}] $rail_bottom $rail_end $rail_top
    rect metal2 [expr {$bar - 0.1}] [expr {$rail_y - 0.4}] [expr {$bar + 0.1}] [expr {$rail_y + 0.35}]
    via via1 $bar $rail_y
    via via2 $bar $rail_y
    dict lappend stubs shield [list $bar $rail_y]
}

# Channel
set y [expr {$row_top + $track_pitch}]
foreach net $tracks {
    set xs {}
    foreach stub [dict get $stubs $net] {
        lassign $stub sx sy
        set top [expr {$net eq "shield" ? $channel_top : $y}]
        rect metal3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$top + 0.15}]
        via via3 $sx $y
        lappend xs $sx
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal4 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    if {$net ne "shield"} {
        label $net c metal4
    }
    set y [expr {$y + $track_pitch}]
}

# Ports
set index 1
foreach net $ports {
    findlabel $net
    port make $index
    incr index
}

select top cell
file mkdir $out
gds write $out/$cell.gds
quit -noprompt
