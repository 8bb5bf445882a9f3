# harquen_dac1 drawn in Magic: source units over the R1 array over the sink units, switch rows outside
source [file join [file dirname [info script]] row.tcl]
set cell harquen_dac1

# Sizes (finger w, l, fingers) from xschem/harquen_dac1.sch
set source_unit {8 10 8}
set sink_unit {10 10 4}
set p_cascode {8 0.5 2}
set n_cascode {8 1 3}
set p_switch {2 0.13 1}
set n_switch {2 0.13 1}

# Rows, from the top
set y_p_pairs 36
set y_source 24
set y_sink -10
set y_n_pairs -22
set bar_pitch 2.0
set unit_pitch_p 86.5
set unit_pitch_n 44.5
set pair_pitch 8.5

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
proc master {model size} {
    global masters
    lassign $size w l nf
    set key "$model $size"
    if {![dict exists $masters $key]} {
        dict set masters $key [magic::gencell_makecell sg13g2::sg13_lv_$model w $w l $l nf $nf \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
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

cellname create $cell
load $cell

# Source units: dummies at the ends, SP strap above the middle, each unit's source node below it
set source_master [master pmos $source_unit]
set source_names {DUMMYPa MP1 MP2 MP3 DUMMYPb}
set source_x {}
foreach name $source_names index {-2 -1 0 1 2} {
    set ux [expr {$index * $unit_pitch_p}]
    place $name $source_master $ux $y_source
    lappend source_x $ux
}
set w [lindex $source_unit 0]
set p_rail_bottom [expr {$y_source - $w / 2.0 - 1.3}]
set p_rail_top [expr {$p_rail_bottom + 0.5}]
set p_row_left [expr {[lindex $source_x 0] - 43.0}]
set p_row_right [expr {[lindex $source_x end] + 43.0}]
rect nwell [expr {$p_row_left - 0.2}] [expr {$p_rail_bottom - 0.4}] [expr {$p_row_right + 0.2}] [expr {$y_source + $w / 2.0 + 0.31}]
tap_rail n $p_row_left $p_row_right $p_rail_bottom $p_rail_top
label_at VDD metal1 [expr {$p_row_left + 1.0}] [expr {($p_rail_bottom + $p_rail_top) / 2.0}]
tie_dummy [lindex $source_x 0] $y_source $source_unit $p_rail_top
tie_dummy [lindex $source_x end] $y_source $source_unit $p_rail_top

set first [strips [lindex $source_x 1] $source_unit]
set last [strips [lindex $source_x 3] $source_unit]
gate_bar [lindex $first 0] [lindex $last end] $y_source $w
label_at SOURCE_GATE metal1 [lindex $source_x 2] [expr {$y_source + $w / 2.0 + 0.22}]
set drains {}
foreach unit {1 2 3} {
    set ux [lindex $source_x $unit]
    set xs [strips $ux $source_unit]
    lappend drains {*}[even $xs]
    strap_strips [odd $xs] [expr {$y_source - 1.5}] ps$unit
}
strap_strips $drains [expr {$y_source + 1.5}] SP

# Sink units, the same with the tap rail below
set sink_master [master nmos $sink_unit]
set sink_names {DUMMYNa MN1 MN2 MN3 DUMMYNb}
set sink_x {}
foreach name $sink_names index {-2 -1 0 1 2} {
    set ux [expr {$index * $unit_pitch_n}]
    place $name $sink_master $ux $y_sink
    lappend sink_x $ux
}
set w [lindex $sink_unit 0]
set n_rail_bottom [expr {$y_sink - $w / 2.0 - 1.3}]
set n_rail_top [expr {$n_rail_bottom + 0.5}]
set n_row_left [expr {[lindex $sink_x 0] - 21.5}]
set n_row_right [expr {[lindex $sink_x end] + 21.5}]
tap_rail p $n_row_left $n_row_right $n_rail_bottom $n_rail_top
rect metal1 [expr {$left_vss - 0.3}] $n_rail_bottom [expr {$right_vss + 0.3}] $n_rail_top
label_at VSS metal1 [expr {$n_row_left + 1.0}] [expr {($n_rail_bottom + $n_rail_top) / 2.0}]
tie_dummy [lindex $sink_x 0] $y_sink $sink_unit $n_rail_top
tie_dummy [lindex $sink_x end] $y_sink $sink_unit $n_rail_top

set first [strips [lindex $sink_x 1] $sink_unit]
set last [strips [lindex $sink_x 3] $sink_unit]
gate_bar [lindex $first 0] [lindex $last end] $y_sink $w
label_at SINK_GATE metal1 [lindex $sink_x 2] [expr {$y_sink + $w / 2.0 + 0.22}]
set drains {}
foreach unit {1 2 3} {
    set ux [lindex $sink_x $unit]
    set xs [strips $ux $sink_unit]
    lappend drains {*}[even $xs]
    strap_strips [odd $xs] [expr {$y_sink - 1.5}] ns$unit
}
strap_strips $drains [expr {$y_sink + 1.5}] SN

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
set n_pairs_rail_bottom [expr {$y_n_pairs - 5.3}]
set n_pairs_rail_top [expr {$n_pairs_rail_bottom + 0.5}]
foreach column [list $left_vss $right_vss] {
    rect metal2 [expr {$column - 0.15}] [expr {$n_pairs_rail_bottom}] [expr {$column + 0.15}] [expr {$top_bar + 0.15}]
    vias $column [expr {($n_rail_bottom + $n_rail_top) / 2.0}] 0 1
    vias $column [expr {($n_pairs_rail_bottom + $n_pairs_rail_top) / 2.0}] 0 1
}

# Switch and cascode pairs. Each switch's drain meets its cascode's source by a short Metal2
# bridge, and the outputs leave on Metal3 and Metal4 to columns at the right.
set p_pairs {{MCP1 MSP1 VGN P_ONE XP1} {MCP2 MSP2 VGP P_ZERO XP2} {MCP3 MSP3 VDUMP1 P_DUMP XP3}}
set n_pairs {{MCN1 MSN1 VGP N_ONE XN1} {MCN2 MSN2 VGN N_ZERO XN2} {MCN3 MSN3 VDUMP1 N_DUMP XN3}}
set p_cascode_master [master pmos $p_cascode]
set p_switch_master [master pmos $p_switch]
set n_cascode_master [master nmos $n_cascode]
set n_switch_master [master nmos $n_switch]
set top_output_y [expr {$y_p_pairs + 6.0}]
set bottom_output_y [expr {$y_n_pairs - 6.5}]
foreach net {VGP VGN VDUMP1} {
    set ox [dict get $output_x $net]
    rect metal3 [expr {$ox - 0.15}] [expr {$bottom_output_y - 1.8}] [expr {$ox + 0.15}] [expr {$top_output_y + 1.8}]
    label_at $net metal3 $ox [expr {$top_output_y + 1.6}]
}

proc switch_gate {x y w net} {
    set gy [expr {$y + $w / 2.0 + 0.125}]
    rect metal1 [expr {$x - 0.215}] [expr {$gy - 0.08}] [expr {$x + 0.215}] [expr {$gy + 0.32}]
    via via1 $x [expr {$gy + 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$gy + 0.05}] [expr {$x + 0.15}] [expr {$gy + 0.6}]
    label_at $net metal2 $x [expr {$gy + 0.4}]
}

# Metal1 from a switch's drain and source strips down below its diffusion, where the vias fit
proc switch_drops {drain source y} {
    rect metal1 [expr {$drain - 0.15}] [expr {$y - 1.7}] [expr {$drain + 0.15}] [expr {$y - 0.7}]
    rect metal1 [expr {$source - 0.15}] [expr {$y - 2.25}] [expr {$source + 0.15}] [expr {$y - 0.7}]
}

set switch_sources {}
set vdd_taps {}
set index 0
foreach pair $p_pairs {
    lassign $pair cascode switch out gate node
    set cx [expr {($index - 1) * $pair_pitch}]
    set sx [expr {$cx + 4.1}]
    place $cascode $p_cascode_master $cx $y_p_pairs
    place $switch $p_switch_master $sx $y_p_pairs
    set w [lindex $p_cascode 0]
    set sw [lindex $p_switch 0]
    set rail_bottom [expr {$y_p_pairs - $w / 2.0 - 1.3}]
    set rail_top [expr {$rail_bottom + 0.5}]

    # the cascode's well on its source, the switch's on VDD
    rect nwell [expr {$cx - 1.44}] [expr {$rail_bottom - 0.4}] [expr {$cx + 1.44}] [expr {$y_p_pairs + $w / 2.0 + 0.31}]
    tap_rail n [expr {$cx - 1.34}] [expr {$cx + 1.34}] $rail_bottom $rail_top
    rect nwell [expr {$sx - 0.815}] [expr {$rail_bottom - 0.4}] [expr {$sx + 0.815}] [expr {$y_p_pairs + $sw / 2.0 + 0.6}]
    tap_rail n [expr {$sx - 0.715}] [expr {$sx + 0.715}] $rail_bottom $rail_top
    rect metal1 [expr {$sx - 0.15}] [expr {$rail_bottom - 1.35}] [expr {$sx + 0.15}] $rail_bottom
    via via1 $sx [expr {$rail_bottom - 1.2}]
    lappend vdd_taps $sx

    # source strip down to its well tap and across to the switch's drain
    lassign [strips $cx $p_cascode] d0 s1 d2
    rect metal1 [expr {$s1 - 0.15}] $rail_top [expr {$s1 + 0.15}] [expr {$y_p_pairs - $w / 2.0 + 0.2}]
    lassign [strips $sx $p_switch] switch_drain switch_source
    set bridge_y [expr {$y_p_pairs - 1.55}]
    switch_drops $switch_drain $switch_source $y_p_pairs
    via via1 $s1 $bridge_y
    via via1 $switch_drain $bridge_y
    rect metal2 [expr {$s1 - 0.15}] [expr {$bridge_y - 0.15}] [expr {$switch_drain + 0.15}] [expr {$bridge_y + 0.15}]
    label_at $node metal2 [expr {($s1 + $switch_drain) / 2.0}] $bridge_y

    # drains to the output
    strap_strips [list $d0 $d2] [expr {$y_p_pairs + 2.0}]
    set output_y [expr {$top_output_y + 0.8 * $index}]
    vias $s1 [expr {$y_p_pairs + 2.0}] 1 2
    rect metal3 [expr {$s1 - 0.15}] [expr {$y_p_pairs + 1.85}] [expr {$s1 + 0.15}] [expr {$output_y + 0.15}]
    vias $s1 $output_y 2 3
    set ox [dict get $output_x $out]
    rect metal4 [expr {$s1 - 0.15}] [expr {$output_y - 0.15}] [expr {$ox + 0.15}] [expr {$output_y + 0.15}]
    vias $ox $output_y 2 3

    # cascode gate bar up to the SOURCE_CASCODE line
    gate_bar $d0 $d2 $y_p_pairs $w
    rect metal1 [expr {$cx - 0.3}] [expr {$y_p_pairs + $w / 2.0 + 0.115}] [expr {$cx + 0.3}] [expr {$y_p_pairs + $w / 2.0 + 0.6}]
    via via1 $cx [expr {$y_p_pairs + $w / 2.0 + 0.4}]

    switch_gate $sx $y_p_pairs $sw $gate
    via via1 $switch_source [expr {$y_p_pairs - 2.1}]
    lappend switch_sources $switch_source
    incr index
}
set w [lindex $p_cascode 0]
set line_y [expr {$y_p_pairs + $w / 2.0 + 0.4}]
rect metal2 [expr {-$pair_pitch - 0.3}] [expr {$line_y - 0.15}] [expr {$pair_pitch + 0.3}] [expr {$line_y + 0.15}]
label_at SOURCE_CASCODE metal2 0 $line_y
set sp_line_y [expr {$y_p_pairs - 2.1}]
rect metal2 [expr {[lindex $switch_sources 0] - 0.15}] [expr {$sp_line_y - 0.15}] \
    [expr {[lindex $switch_sources end] + 0.15}] [expr {$sp_line_y + 0.15}]

# SP up from the units' strap to the switches' sources
set sp_x [lindex $switch_sources 1]
vias $sp_x $sp_line_y 1 2
vias $sp_x [expr {$y_source + 1.5}] 1 2
rect metal3 [expr {$sp_x - 0.15}] [expr {$y_source + 1.35}] [expr {$sp_x + 0.15}] [expr {$sp_line_y + 0.15}]

# switch wells to VDD, through a strap and a column down to the units' tap rail
set strap_y [expr {$y_p_pairs - [lindex $p_cascode 0] / 2.0 - 2.5}]
set vdd_x [expr {-$pair_pitch - 2.5}]
rect metal2 [expr {$vdd_x - 0.15}] [expr {$strap_y - 0.15}] [expr {[lindex $vdd_taps end] + 0.15}] [expr {$strap_y + 0.15}]
vias $vdd_x $strap_y 1 2
vias $vdd_x [expr {($p_rail_bottom + $p_rail_top) / 2.0}] 0 2
rect metal3 [expr {$vdd_x - 0.15}] [expr {$p_rail_bottom}] [expr {$vdd_x + 0.15}] [expr {$strap_y + 0.15}]

set switch_sources {}
set index 0
set w [lindex $n_cascode 0]
set rail_bottom [expr {$y_n_pairs - $w / 2.0 - 1.3}]
set rail_top [expr {$rail_bottom + 0.5}]
tap_rail p [expr {-$pair_pitch - 2.4}] [expr {$pair_pitch + 3.9}] $rail_bottom $rail_top
rect metal1 [expr {$left_vss - 0.3}] $rail_bottom [expr {$right_vss + 0.3}] $rail_top
foreach pair $n_pairs {
    lassign $pair cascode switch out gate node
    set cx [expr {($index - 1) * $pair_pitch}]
    set sx [expr {$cx + 3.325}]
    place $cascode $n_cascode_master $cx $y_n_pairs
    place $switch $n_switch_master $sx $y_n_pairs
    set sw [lindex $n_switch 0]

    # sources joined over the middle drain, the outer one bridged to the switch's drain
    lassign [strips $cx $n_cascode] d0 s1 d2 s3
    lassign [strips $sx $n_switch] switch_drain switch_source
    strap_strips [list $s1 $s3] $y_n_pairs
    switch_drops $switch_drain $switch_source $y_n_pairs
    set bridge_y [expr {$y_n_pairs - 1.55}]
    rect metal1 [expr {$s3 - 0.15}] [expr {$bridge_y - 0.15}] [expr {$switch_drain + 0.15}] [expr {$bridge_y + 0.15}]
    label_at $node metal2 [expr {($s1 + $s3) / 2.0}] $y_n_pairs

    # drains to the output
    strap_strips [list $d0 $d2] [expr {$y_n_pairs + 2.0}]
    set output_y [expr {$bottom_output_y - 0.8 * $index}]
    set ox [expr {($d0 + $s1) / 2.0}]
    vias $ox [expr {$y_n_pairs + 2.0}] 1 2
    rect metal3 [expr {$ox - 0.15}] [expr {$output_y - 0.15}] [expr {$ox + 0.15}] [expr {$y_n_pairs + 2.15}]
    vias $ox $output_y 2 3
    set column [dict get $output_x $out]
    rect metal4 [expr {$ox - 0.15}] [expr {$output_y - 0.15}] [expr {$column + 0.15}] [expr {$output_y + 0.15}]
    vias $column $output_y 2 3

    gate_bar $d0 $s3 $y_n_pairs $w
    rect metal1 [expr {$cx - 0.3}] [expr {$y_n_pairs + $w / 2.0 + 0.115}] [expr {$cx + 0.3}] [expr {$y_n_pairs + $w / 2.0 + 0.6}]
    via via1 $cx [expr {$y_n_pairs + $w / 2.0 + 0.4}]

    switch_gate $sx $y_n_pairs $sw $gate
    via via1 $switch_source [expr {$y_n_pairs - 2.1}]
    lappend switch_sources $switch_source
    incr index
}
set line_y [expr {$y_n_pairs + $w / 2.0 + 0.4}]
rect metal2 [expr {-$pair_pitch - 0.3}] [expr {$line_y - 0.15}] [expr {$pair_pitch + 0.3}] [expr {$line_y + 0.15}]
label_at SINK_CASCODE metal2 0 $line_y
set sn_line_y [expr {$y_n_pairs - 2.1}]
rect metal2 [expr {[lindex $switch_sources 0] - 0.15}] [expr {$sn_line_y - 0.15}] \
    [expr {[lindex $switch_sources end] + 0.15}] [expr {$sn_line_y + 0.15}]
set sn_x [lindex $switch_sources 1]
vias $sn_x $sn_line_y 1 2
vias $sn_x [expr {$y_sink + 1.5}] 1 2
rect metal3 [expr {$sn_x - 0.15}] [expr {$sn_line_y - 0.15}] [expr {$sn_x + 0.15}] [expr {$y_sink + 1.65}]

finish {VGP VGN VDUMP1 P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VDD VSS}

# Magic writes the rppd bars without EXTBlock, so the kit's decks would not see them as resistors
exec klayout -zz -rd gds=build/layout/$cell.gds -r [file join [file dirname [info script]] extblock.py]
quit -noprompt
