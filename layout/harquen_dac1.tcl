# harquen_dac1 drawn in Magic: source units over the R1 array over the sink units, cascodes and switches outside
source [file join [file dirname [info script]] row.tcl]
set cell harquen_dac1

# Sizes (finger w, l, fingers) from xschem/harquen_dac1.sch
set source_unit {8 10 8}
set sink_unit {10 10 4}
set p_cascode {2.665 0.5 2}
set n_cascode {2 1 2}
set switch {4 0.13 1}

# Rows, from the top
set y_p_cascodes 36
set y_source 24
set y_sink -10
set y_n_cascodes -20
set y_n_switches -27
set bar_pitch 2.0
set unit_pitch_p 86.5
set unit_pitch_n 44.5
set switch_x {11.0 13.0 15.0}

# R1 array from the top, so that the source and sink bars share the array's middle to a
# sixth of a pitch. Dummy bars at both ends.
set bars {DUMMY P1 N1 N2 P2 P3 N3 DUMMY}

# Track of each source and sink node in its channel, and the column where it leaves the array.
# A lower track leaves at a smaller x above the array, a higher one at a smaller x below, so
# that no column crosses another node's track.
set column_x [dict create P1 199.0 P2 199.8 P3 200.6 N1 201.4 N2 202.2 N3 203.0]
set track_y [dict create P1 15.6 P2 16.4 P3 17.2 N1 -1.6 N2 -2.4 N3 -3.2]
set left_vdd -199.4
set left_vss -201.0
set right_vss 204.2
set output_x [dict create VGP 208.0 VGN 209.0 VDUMP1 210.0]

set masters [dict create]
proc master {model size {gate top}} {
    global masters
    lassign $size w l nf
    set key "$model $size $gate"
    set top [expr {$gate eq "top"}]
    if {![dict exists $masters $key]} {
        dict set masters $key [magic::gencell_makecell sg13g2::sg13_lv_$model w $w l $l nf $nf \
            guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $masters $key]
}

proc place {name cell_name x y {angle 0}} {
    global cell
    load $cell
    box 0 0 0 0
    if {$angle == 0} {
        getcell $cell_name child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell_name $angle child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
    select clear
}

# Centres of the diffusion strips of a device centred on x, finger k's drain side first
proc strips {x size} {
    lassign $size w l nf
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$first + $k * $pitch}]
    }
    return $result
}

proc even {values} {
    set result {}
    foreach {a b} $values { lappend result $a }
    return $result
}

proc odd {values} {
    set result {}
    foreach {a b} $values { if {$b ne ""} { lappend result $b } }
    return $result
}

# Metal2 strap at y over the strips xs, with a Via1 on each
proc strap_strips {xs y {label ""}} {
    foreach x $xs {
        via via1 $x $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.2}]
    if {$label ne ""} {
        box [snap [tcl::mathfunc::min {*}$xs]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {[tcl::mathfunc::min {*}$xs] + 0.2}]]um [snap [expr {$y + 0.1}]]um
        label $label c metal2
    }
}

# Gate contacts of a device joined into one Metal1 bar, from strip x1 to strip x2
proc gate_bar {x1 x2 y w} {
    rect metal1 [expr {$x1 + 0.25}] [expr {$y + $w / 2.0 + 0.045}] [expr {$x2 - 0.25}] [expr {$y + $w / 2.0 + 0.325}]
}

# A Via1, Via2 and Via3 stack or part of one, with pads
proc vias {x y from to} {
    set order {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts $level] $x $y
        if {$level > $from} {
            rect [lindex $order $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc label_at {net layer x y} {
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $net c $layer
}

# A dummy: every strip and the gate bar to the tap rail below
proc tie_dummy {x y size rail_top} {
    lassign $size w l nf
    set xs [strips $x $size]
    gate_bar [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}] $y $w
    foreach sx $xs {
        rect metal1 [expr {$sx - 0.15}] $rail_top [expr {$sx + 0.15}] [expr {$y + $w / 2.0 + 0.2}]
    }
}

# Tap rail from x1 to x2 between y1 and y2, n-tap in a well or p-tap
proc tap_rail {type x1 x2 y1 y2} {
    if {$type eq "n"} {
        rect nsd [expr {$x1 + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
        rect nsc [expr {$x1 + 0.35}] [expr {$y1 + 0.17}] [expr {$x2 - 0.35}] [expr {$y2 - 0.17}]
    } else {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.17}] [expr {$x2 - 0.2}] [expr {$y2 - 0.17}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# Tap rail under a row of devices of the given size centred on y
proc rail_of {y size} {
    set bottom [expr {$y - [lindex $size 0] / 2.0 - 1.3}]
    return [list $bottom [expr {$bottom + 0.5}]]
}

# A row of units between two dummies on its tap rail, the gate bar across the units, and each
# unit's sources and drains on straps of their own (source straps below the middle, drain straps
# above). Returns the centres of the devices.
proc unit_row {names model size pitch y rail reach gate source_prefix drain_prefix} {
    set centres {}
    foreach name $names index {-2 -1 0 1 2} {
        set x [expr {$index * $pitch}]
        place $name [master $model $size] $x $y
        lappend centres $x
    }
    set w [lindex $size 0]
    lassign [rail_of $y $size] rail_bottom rail_top
    set left [expr {[lindex $centres 0] - $reach}]
    set right [expr {[lindex $centres end] + $reach}]
    if {$model eq "pmos"} {
        rect nwell [expr {$left - 0.2}] [expr {$rail_bottom - 0.4}] [expr {$right + 0.2}] [expr {$y + $w / 2.0 + 0.31}]
        tap_rail n $left $right $rail_bottom $rail_top
    } else {
        tap_rail p $left $right $rail_bottom $rail_top
    }
    label_at $rail metal1 [expr {$left + 1.0}] [expr {($rail_bottom + $rail_top) / 2.0}]
    tie_dummy [lindex $centres 0] $y $size $rail_top
    tie_dummy [lindex $centres end] $y $size $rail_top

    set first [strips [lindex $centres 1] $size]
    set last [strips [lindex $centres 3] $size]
    gate_bar [lindex $first 0] [lindex $last end] $y $w
    label_at $gate metal1 [lindex $centres 2] [expr {$y + $w / 2.0 + 0.22}]
    foreach unit {1 2 3} {
        set xs [strips [lindex $centres $unit] $size]
        strap_strips [odd $xs] [expr {$y - 1.5}] $source_prefix$unit
        strap_strips [even $xs] [expr {$y + 1.5}] $drain_prefix$unit
    }
    return $centres
}

cellname create $cell
load $cell

set source_x [unit_row {DUMMYPa MP1 MP2 MP3 DUMMYPb} pmos $source_unit $unit_pitch_p $y_source VDD 43.0 SOURCE_GATE ps pc]
set sink_x [unit_row {DUMMYNa MN1 MN2 MN3 DUMMYNb} nmos $sink_unit $unit_pitch_n $y_sink VSS 21.5 SINK_GATE ns nc]
lassign [rail_of $y_source $source_unit] p_rail_bottom p_rail_top
lassign [rail_of $y_sink $sink_unit] n_rail_bottom n_rail_top
rect metal1 [expr {$left_vss - 0.3}] $n_rail_bottom [expr {$right_vss + 0.3}] $n_rail_top

# R1 array: bars turned to run along x, R1 on the left and R2 on the right
set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 393.5 guard 0 bar 0 vias 0]
set index [llength $bars]
set dummy 0
foreach bar $bars {
    incr index -1
    set y [expr {$index * $bar_pitch}]
    if {$bar eq "DUMMY"} {
        incr dummy
        set name DUMMYR$dummy
    } else {
        set name R$bar
    }
    place $name $resistor 0 $y 90
    set left [expr {$bar eq "P1" || $bar eq "P2" || $bar eq "P3" ? $left_vdd : $left_vss}]
    rect metal1 [expr {$left - 0.15}] [expr {$y - 0.15}] -196.85 [expr {$y + 0.15}]
    vias $left $y 0 1
    if {$bar eq "DUMMY"} {
        rect metal1 196.85 [expr {$y - 0.15}] [expr {$right_vss + 0.15}] [expr {$y + 0.15}]
        vias $right_vss $y 0 1
        continue
    }

    # the unit's own node, up or down a column to its track and along it to the unit
    set column [dict get $column_x $bar]
    set track [dict get $track_y $bar]
    set unit [string index $bar 1]
    rect metal1 196.85 [expr {$y - 0.15}] [expr {$column + 0.15}] [expr {$y + 0.15}]
    vias $column $y 0 1
    rect metal2 [expr {$column - 0.15}] [expr {min($y, $track) - 0.15}] [expr {$column + 0.15}] [expr {max($y, $track) + 0.15}]
    if {[string index $bar 0] eq "P"} {
        set ux [lindex $source_x $unit]
        set strap_y [expr {$y_source - 1.5}]
    } else {
        set ux [lindex $sink_x $unit]
        set strap_y [expr {$y_sink - 1.5}]
    }
    rect metal2 [expr {$ux - 0.15}] [expr {$track - 0.15}] [expr {$column + 0.15}] [expr {$track + 0.15}]
    vias $ux $track 1 2
    vias $ux $strap_y 1 2
    rect metal3 [expr {$ux - 0.15}] [expr {min($track, $strap_y) - 0.15}] [expr {$ux + 0.15}] [expr {max($track, $strap_y) + 0.15}]
}

# Supply columns beside the array
set top_bar [expr {([llength $bars] - 1) * $bar_pitch}]
rect metal2 [expr {$left_vdd - 0.15}] [expr {$bar_pitch * 2 - 0.15}] [expr {$left_vdd + 0.15}] [expr {$p_rail_bottom + 0.4}]
vias $left_vdd [expr {$p_rail_bottom + 0.25}] 0 1
lassign [rail_of $y_n_cascodes $n_cascode] n_cascode_rail_bottom n_cascode_rail_top
foreach column [list $left_vss $right_vss] {
    rect metal2 [expr {$column - 0.15}] $n_cascode_rail_bottom [expr {$column + 0.15}] [expr {$top_bar + 0.15}]
    vias $column [expr {($n_rail_bottom + $n_rail_top) / 2.0}] 0 1
    vias $column [expr {($n_cascode_rail_bottom + $n_cascode_rail_top) / 2.0}] 0 1
}

# Output columns at the right, reached on Metal4
set top_output_y [expr {$y_p_cascodes + 6.0}]
set bottom_output_y [expr {$y_n_switches - 4.5}]
set output_x [dict create VGP 208.0 VGN 209.0 VDUMP1 210.0]
foreach net {VGP VGN VDUMP1} {
    set ox [dict get $output_x $net]
    rect metal3 [expr {$ox - 0.15}] [expr {$bottom_output_y - 1.8}] [expr {$ox + 0.15}] [expr {$top_output_y + 1.8}]
    label_at $net metal3 $ox [expr {$top_output_y + 1.6}]
}

# Metal3 from a strip's via at y to an output line at output_y, and along Metal4 to its column
# A cascode fed from its unit's drain strap: a Metal3 run from the strap at strap_y to the cascode's
# source strip at end_y, its gate bar, and a gate stub up to the cascode line's via at via_y
proc cascode_feed {s1 strap_y end_y d0 d2 cx y w stub_top via_y} {
    vias $s1 $strap_y 1 2
    vias $s1 $end_y 0 2
    rect metal3 [expr {$s1 - 0.15}] [expr {min($strap_y, $end_y) - 0.15}] [expr {$s1 + 0.15}] [expr {max($strap_y, $end_y) + 0.15}]
    gate_bar $d0 $d2 $y $w
    rect metal1 [expr {$cx - 0.3}] [expr {$y + $w / 2.0 + 0.115}] [expr {$cx + 0.3}] $stub_top
    via via1 $cx $via_y
}

proc to_output {x y output_y net} {
    global output_x
    vias $x $y 0 2
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $output_y) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $output_y) + 0.15}]
    vias $x $output_y 2 3
    set column [dict get $output_x $net]
    rect metal4 [expr {$x - 0.15}] [expr {$output_y - 0.15}] [expr {$column + 0.15}] [expr {$output_y + 0.15}]
    vias $column $output_y 2 3
}

# Cascodes, one over or under each unit, each reached from its unit's drain strap on Metal3. Gate
# bars go to the cascode line and drains to the common line. The P cascodes stand over the source
# units, each in a well on its own source, which is tied to its tap.
set w [lindex $p_cascode 0]
set y $y_p_cascodes
lassign [rail_of $y $p_cascode] rail_bottom rail_top
set rail_y [expr {($rail_bottom + $rail_top) / 2.0}]
set sp_y [expr {$y + 0.5}]
set source_cascode_y [expr {$y + 3.8}]
set drains {}
foreach unit {1 2 3} {
    set cx [lindex $source_x $unit]
    place MCP$unit [master pmos $p_cascode] $cx $y
    rect nwell [expr {$cx - 1.44}] [expr {$rail_bottom - 0.4}] [expr {$cx + 1.44}] [expr {$y + $w / 2.0 + 0.31}]
    tap_rail n [expr {$cx - 1.34}] [expr {$cx + 1.34}] $rail_bottom $rail_top
    lassign [strips $cx $p_cascode] d0 s1 d2
    rect metal1 [expr {$s1 - 0.15}] $rail_top [expr {$s1 + 0.15}] [expr {$y - $w / 2.0 + 0.2}]
    lappend drains $d0 $d2

    # the unit's drain strap up to the tap
    cascode_feed $s1 [expr {$y_source + 1.5}] $rail_y $d0 $d2 $cx $y $w \
        [expr {$source_cascode_y + 0.15}] $source_cascode_y
}
rect metal2 [expr {[lindex $source_x 1] - 0.3}] [expr {$source_cascode_y - 0.15}] \
    [expr {[lindex $source_x 3] + 0.3}] [expr {$source_cascode_y + 0.15}]
label_at SOURCE_CASCODE metal2 [lindex $source_x 2] $source_cascode_y

# N cascodes under the sink units, on a VSS tap rail that runs out to the supply columns
set w [lindex $n_cascode 0]
set y $y_n_cascodes
set sn_y [expr {$y - 0.75}]
set source_y [expr {$y + 0.45}]
set sink_cascode_y [expr {$y + $w / 2.0 + 0.4}]
set n_cascode_x {}
foreach unit {1 2 3} {
    set ux [lindex $sink_x $unit]
    set cx [lindex [strips $ux $sink_unit] 0]
    lappend n_cascode_x $cx
    place MCN$unit [master nmos $n_cascode] $cx $y
    lassign [strips $cx $n_cascode] d0 s1 d2
    lappend drains_n $d0 $d2

    # the unit's outer drain strip down to the cascode's source
    cascode_feed $s1 [expr {$y_sink + 1.5}] $source_y $d0 $d2 $cx $y $w \
        [expr {$y + $w / 2.0 + 0.6}] $sink_cascode_y
}
tap_rail p [expr {[lindex $n_cascode_x 0] - 1.6}] [expr {[lindex $n_cascode_x end] + 1.6}] $n_cascode_rail_bottom $n_cascode_rail_top
rect metal1 [expr {$left_vss - 0.3}] $n_cascode_rail_bottom [expr {$right_vss + 0.3}] $n_cascode_rail_top
rect metal2 [expr {[lindex $n_cascode_x 0] - 0.3}] [expr {$sink_cascode_y - 0.15}] \
    [expr {[lindex $n_cascode_x end] + 0.3}] [expr {$sink_cascode_y + 0.15}]
label_at SINK_CASCODE metal2 [lindex $n_cascode_x 1] $sink_cascode_y

# Switches, three PMOS in one well on the common node for each side. The P side has its gates
# below, the N side above, and Metal4 joins each gate pair down the middle. Strips tied to the
# common node run to the well's tap on the side away from the gates.
proc switch_group {prefix y side common_strip outputs gates} {
    global switch switch_x
    set gate_side [expr {$side eq "top" ? 1 : -1}]
    set far [expr {-$gate_side}]
    set master [master pmos $switch $side]
    set rail_near [expr {$y + $far * 2.8}]
    set rail_far [expr {$y + $far * 3.3}]
    set left [expr {[lindex $switch_x 0] - 0.715}]
    set right [expr {[lindex $switch_x end] + 0.715}]
    rect nwell [expr {$left - 0.1}] [expr {$rail_far + $far * 0.4}] [expr {$right + 0.1}] [expr {$y + $gate_side * 2.75}]
    tap_rail n $left $right [expr {min($rail_near, $rail_far)}] [expr {max($rail_near, $rail_far)}]
    set gate_vias {}
    foreach x $switch_x index {1 2 3} out $outputs gate $gates {
        place $prefix$index $master $x $y
        set xs [strips $x $switch]
        set tied [lindex $xs $common_strip]
        set free [lindex $xs [expr {1 - $common_strip}]]
        rect metal1 [expr {$tied - 0.15}] [expr {$y + $far * 1.9}] [expr {$tied + 0.15}] $rail_near
        lappend gate_vias [list $x [switch_gate $x $y $gate_side $gate]]
        lappend ends [list $free $out]
    }
    return [list $gate_vias $ends [expr {($rail_near + $rail_far) / 2.0}]]
}

# Gate contact up or down to a Metal2 stub and a stack to Metal4, whose height is returned
proc switch_gate {x y side net} {
    set gy [expr {$y + $side * 2.125}]
    rect metal1 [expr {$x - 0.215}] [expr {$gy - $side * 0.08}] [expr {$x + 0.215}] [expr {$gy + $side * 0.32}]
    via via1 $x [expr {$gy + $side * 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$gy + $side * 0.05}] [expr {$x + 0.15}] [expr {$gy + $side * 0.8}]
    label_at $net metal2 $x [expr {$gy + $side * 0.2}]
    set stack_y [expr {$gy + $side * 0.6}]
    vias $x $stack_y 1 3
    return $stack_y
}

# P switches beside the P cascodes: SP on the sources, drains up to the outputs
lassign [switch_group MSP $y_p_cascodes bottom 1 {VGN VGP VDUMP1} {P_ONE P_ZERO P_DUMP}] p_gates p_ends
set index 0
foreach end $p_ends {
    lassign $end x net
    to_output $x [expr {$y_p_cascodes + 1.2}] [expr {$top_output_y + 0.8 * $index}] $net
    incr index
}
set sources {}
foreach x $switch_x {
    lappend sources [lindex [strips $x $switch] 1]
}
strap_strips [concat $drains $sources] $sp_y SP

# N switches under the N cascodes: SN on the drains through the well's tap, sources down to the outputs
lassign [switch_group MSN $y_n_switches top 0 {VGP VGN VDUMP1} {P_ONE P_ZERO P_DUMP}] n_gates n_ends tap_y
set index 0
foreach end $n_ends {
    lassign $end x net
    to_output $x [expr {$y_n_switches - 1.2}] [expr {$bottom_output_y - 0.8 * $index}] $net
    incr index
}
strap_strips $drains_n $sn_y SN
set sn_x [expr {[lindex $switch_x end] + 1.2}]
rect metal1 [expr {[lindex $switch_x end] + 0.5}] [expr {$tap_y - 0.25}] [expr {$sn_x + 0.15}] [expr {$tap_y + 0.25}]
via via1 $sn_x $tap_y
rect metal2 [expr {$sn_x - 0.15}] [expr {$tap_y - 0.15}] [expr {$sn_x + 0.15}] [expr {$sn_y + 0.15}]

# gate pairs joined on Metal4
foreach top $p_gates bottom $n_gates {
    lassign $top x y1
    lassign $bottom x y2
    rect metal4 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

# The N drives reach no device, since every switch takes a P drive, but stay ports of the cell
foreach net {N_DUMP N_ONE N_ZERO} x {30.0 31.0 32.0} {
    rect metal2 [expr {$x - 0.15}] [expr {$y_n_switches - 0.3}] [expr {$x + 0.15}] [expr {$y_n_switches + 0.3}]
    label_at $net metal2 $x $y_n_switches
}

finish {VGP VGN VDUMP1 P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VDD VSS}

# Magic writes the rppd bars without EXTBlock, so the kit's decks would not see them as resistors
exec klayout -zz -rd gds=build/layout/$cell.gds -r [file join [file dirname [info script]] extblock.py]
quit -noprompt
