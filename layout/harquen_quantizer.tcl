# harquen_quantizer drawn in Magic: one mirrored row of devices under a channel of Metal4 tracks
source [file join [file dirname [info script]] row.tcl]
set cell harquen_quantizer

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
set tail_device {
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
set section_gap 2.0

cellname create $cell
set left_pmos_span [group VDD flipped $left_pmos]
set x [expr {$x + $section_gap}]
set nmos_start $x
group VSS flipped $left_nmos
group VSS plain $tail_device
set nmos_end [lindex [group VSS plain $right_nmos] 1]
rect metal1 $nmos_start $rail_bottom $nmos_end $rail_top
set x [expr {$x + $section_gap}]
set right_pmos_span [group VDD plain $right_pmos]

connect $local {}

# Shield bars at both ends, from the VDD rails up through the channel
bar shield [expr {[lindex $left_pmos_span 0] - 0.6}] [lindex $left_pmos_span 0]
bar shield [expr {[lindex $right_pmos_span 1] + 0.6}] [lindex $right_pmos_span 1]

channel $tracks [lsearch -all -inline -not $tracks shield]
finish $ports
quit -noprompt
