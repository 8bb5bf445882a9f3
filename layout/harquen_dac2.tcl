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

# Each device: name, model, w, l, drain, gate, source. The long devices are turned, so that
# the row stays short. The switches of the P half are NMOS and those of the N half PMOS, so
# each sits on the rail of its own type.
set nmos_long [concat [list \
    MRL1 nmos {*}$dump_sink DLR VBN VSS \
    MBN1 nmos {*}$n_slave VCP VBN VSS] \
    [array_row N nmos $sink $sink_units SN VBN VSS]]
set nmos_short [list \
    MCN nmos {*}$cascode SWN VCN SN \
    MSP1 nmos {*}$switch SWP N_ONE DLN \
    MSP2 nmos {*}$switch SWP N_ZERO DLP \
    MSP3 nmos {*}$switch SWP N_DUMP DLR \
    MRL2 nmos {*}$dump_follower VDD VCN DLR \
    MBR2 nmos {*}$n_replica VCN VCN MN_REF \
    MBD3 nmos {*}$n_triode MN_REF VCN VSS]
set pmos_long [concat [list \
    MBP2 pmos {*}$p_slave VCN VBP VDD \
    MRH1 pmos {*}$dump_source DHR VBP VDD] \
    [array_row P pmos $source $source_units SP VBP VDD]]
set pmos_short [list \
    MSN1 pmos {*}$switch SWN P_ONE DHP \
    MSN2 pmos {*}$switch SWN P_ZERO DHN \
    MSN3 pmos {*}$switch SWN P_DUMP DHR \
    MBP3 pmos {*}$p_degeneration MP_REF VCP VDD]

# The PMOS cascode, the high dump follower and the VCP diode sit in wells of their own, tied
# to their sources
set p_cascode [list MCP pmos {*}$cascode SWP VCP SP]
set high_follower [list MRH2 pmos {*}$dump_p_follower VSS VCP DHR]
set p_replica [list MBP1 pmos {*}$p_diode VCP VCP MP_REF]

# Tracks run just above the short devices, and the turned devices reach them from above.
# The cascode gate lines run farthest from the switch drives and the dump nodes, with the
# supplies between.
set tracks {SP SN P_ONE P_ZERO P_DUMP N_ONE N_ZERO N_DUMP SWP SWN DLP DLN DHP DHN DLR DHR VDD VSS
    VBP VBN MN_REF MP_REF VCN VCP}
set ports {DLP DLN DHP DHN P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VBP VBN VDD VSS}
set gap 0.7
set section_gap 2.0
set well_gap 0.9

cellname create $cell
set nmos_start [lindex [group VSS turned $nmos_long] 0]
set nmos_end [lindex [group VSS plain $nmos_short] 1]
rect metal1 $nmos_start $rail_bottom $nmos_end $rail_top
set x [expr {$x + $section_gap}]
lassign [group VDD turned $pmos_long] pmos_start pmos_end
set taps [list [expr {($pmos_start + $pmos_end) / 2.0}]]
set x [expr {$x + $well_gap - $gap}]
lassign [group VDD plain $pmos_short] start end
lappend taps [expr {($start + $end) / 2.0}]
strap $taps
set x [expr {$x + $well_gap - $gap}]
group SP plain $p_cascode
set x [expr {$x + $well_gap - $gap}]
group DHR plain $high_follower
set x [expr {$x + $well_gap - $gap}]
group MP_REF plain $p_replica

connect {} $tracks {MCP}
bar VSS [expr {$nmos_start - 0.6}] $nmos_start
bar VDD [expr {$pmos_start - 0.6}] $pmos_start
channel $tracks $tracks
finish $ports
quit -noprompt
