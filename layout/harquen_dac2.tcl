# harquen_dac2 drawn in Magic: one row of devices, the long ones turned, and Metal4 tracks above the short ones
source [file join [file dirname [info script]] row.tcl]
set cell harquen_dac2

# Sizes (w l) and unit counts, from xschem/harquen_dac2.sch
set source_units 1
set source {0.783 10}
set sink_units 1
set sink {0.419 20}
set switch {0.15 0.13}
set cascode {0.6 0.3}
set p_slave {0.5 10}
set p_diode {0.4 0.3}
set p_degeneration {0.3 12.5}
set n_replica {0.4 0.3}
set n_triode {0.15 27}
set n_slave {0.25 20}
set dump_sink {0.6 20}
set dump_follower {0.6 2}
set dump_source {1.2 10}
set dump_p_follower {2 1}
set p_keeper {0.15 20}
set n_keeper {0.45 10}
set keeper_diode {0.45 10}

# Each device: name, model, w, l, drain, gate, source. The long devices are turned, so that
# the row stays short. The keepers lie flat, because a turned one of their width crowds its
# own Metal3 stubs, and a turned PMOS this long stands too far from its well tap. Each node
# between a switch and its cascode runs on a track of its own to reach its keeper.
set nmos_long [concat [list \
    MRL1 nmos {*}$dump_sink DLR VBN VSS \
    MBN1 nmos {*}$n_slave VCP VBN VSS] \
    [array_row N nmos $sink $sink_units SN VBN VSS]]
set nmos_short [list \
    MCN1 nmos {*}$cascode DHP VCN XN1 \
    MSN1 nmos {*}$switch XN1 N_ONE SN \
    MCN2 nmos {*}$cascode DHN VCN XN2 \
    MSN2 nmos {*}$switch XN2 N_ZERO SN \
    MCN3 nmos {*}$cascode DHR VCN XN3 \
    MSN3 nmos {*}$switch XN3 N_DUMP SN \
    MRL2 nmos {*}$dump_follower VDD VCN DLR \
    MBR2 nmos {*}$n_replica VCN VCN MN_REF \
    MBD3 nmos {*}$n_triode MN_REF VCN VSS \
    MKD nmos {*}$keeper_diode VK VK VSS \
    MKN1 nmos {*}$n_keeper XN1 VK VSS \
    MKN2 nmos {*}$n_keeper XN2 VK VSS \
    MKN3 nmos {*}$n_keeper XN3 VK VSS]
set pmos_long [concat [list \
    MBP2 pmos {*}$p_slave VCN VBP VDD \
    MRH1 pmos {*}$dump_source DHR VBP VDD] \
    [array_row P pmos $source $source_units SP VBP VDD]]

# The PMOS cascodes and the high dump follower sit in wells of their own, tied to their
# sources. Each switch stands in a VDD well of its own right of its cascode.
set switch_cascode_pairs [list \
    [list MCP1 pmos {*}$cascode DLN VCP XP1] [list MSP1 pmos {*}$switch XP1 P_ONE SP] \
    [list MCP2 pmos {*}$cascode DLP VCP XP2] [list MSP2 pmos {*}$switch XP2 P_ZERO SP] \
    [list MCP3 pmos {*}$cascode DLR VCP XP3] [list MSP3 pmos {*}$switch XP3 P_DUMP SP]]
set high_follower [list MRH2 pmos {*}$dump_p_follower VSS VCP DHR]
set p_replica [list MBP1 pmos {*}$p_diode VCP VCP MP_REF]
set p_plain [list \
    MBP3 pmos {*}$p_degeneration MP_REF VCP VDD \
    MKB pmos {*}$p_keeper VK VBP VDD \
    MKP1 pmos {*}$p_keeper XP1 VBP VDD \
    MKP2 pmos {*}$p_keeper XP2 VBP VDD \
    MKP3 pmos {*}$p_keeper XP3 VBP VDD]

# Tracks run just above the short devices, and the turned devices reach them from above.
# The cascode gate lines run farthest from the switch drives and the dump nodes, with the
# supplies between.
set tracks {SP SN XP1 XP2 XP3 XN1 XN2 XN3 P_ONE P_ZERO P_DUMP N_ONE N_ZERO N_DUMP DLP DLN DHP DHN
    DLR DHR VDD VSS VBP VBN VK MN_REF MP_REF VCN VCP}
set ports {DLP DLN DHP DHN P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VBP VBN VDD VSS}
set gap 0.7
set section_gap 2.0
set well_gap 0.9

cellname create $cell
lassign [group VSS turned $nmos_long] nmos_start turned_end turned_top
set nmos_end [lindex [group VSS plain $nmos_short] 1]
rect metal1 $nmos_start $rail_bottom $nmos_end $rail_top
set x [expr {$x + $section_gap}]
lassign [group VDD turned $pmos_long] pmos_start pmos_end
set taps [list [expr {($pmos_start + $pmos_end) / 2.0}]]
foreach {cascode_device switch_device} $switch_cascode_pairs {
    set x [expr {$x + $well_gap - $gap}]
    group [lindex $cascode_device 6] plain $cascode_device
    set x [expr {$x + $well_gap - $gap}]
    lassign [group VDD plain $switch_device] start end
    lappend taps [expr {($start + $end) / 2.0}]
}
set x [expr {$x + $well_gap - $gap}]
lassign [group VDD plain $p_plain] start end
lappend taps [expr {($start + $end) / 2.0}]
strap $taps
set x [expr {$x + $well_gap - $gap}]
group DHR plain $high_follower
set x [expr {$x + $well_gap - $gap}]
group MP_REF plain $p_replica

connect {} $tracks {MCP1 MCP2 MCP3}
bar VSS [expr {$nmos_start - 0.6}] $nmos_start
tie_column [expr {$nmos_start - 1.55}] $nmos_start $turned_top
bar VDD [expr {$pmos_start - 0.6}] $pmos_start
channel $tracks $tracks
finish $ports
quit -noprompt
