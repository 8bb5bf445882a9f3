v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -260 0 0 {name=p_x2p lab=X2P}
C {devices/ipin.sym} -500 -220 0 0 {name=p_x2n lab=X2N}
C {devices/ipin.sym} -500 -180 0 0 {name=p_ckq lab=CKQ}
C {devices/opin.sym} -500 -140 0 0 {name=p_q lab=Q}
C {devices/opin.sym} -500 -100 0 0 {name=p_qb lab=QB}
C {devices/iopin.sym} -500 -60 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -500 -20 0 0 {name=p_vss lab=VSS}
T {StrongARM input pair, clocked tail and cross-coupled latch} -260 -440 0 0 0.4 0.4 {}
T {reset while CKQ is low} -260 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {latch, matched to MP2} -60 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {latch, matched to MN4} -60 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {pair, area for offset under 5 mV} -60 100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 1 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {reset} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -30 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {reset, clears the pair drains} -160 20 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} -60 0 0 0 {name=l19 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} -20 60 0 0 {name=l20 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 20 60 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -200 2 0 {name=l23 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l24 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} -140 -260 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 1 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {latch, matched to MP1} 500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -60 0 1 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {latch, matched to MN3} 500 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 1 {name=MN2 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {pair, matched to MN1} 500 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {reset} 340 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -30 0 1 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {reset, clears the pair drains} 600 20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 500 0 0 0 {name=l36 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 460 60 2 0 {name=l37 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 420 60 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l40 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} 580 -30 2 0 {name=l41 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} 580 -260 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MN0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {clocked tail} 250 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 210 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 180 0 0 {name=l46 sig_type=std_logic lab=CKQ}
C {devices/lab_wire.sym} 120 120 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 70 -150 0 0 {name=l48 sig_type=std_logic lab=out_p}
C {devices/lab_wire.sym} 370 -150 0 0 {name=l49 sig_type=std_logic lab=out_n}
T {buffers, so that the latch nodes see the same load whatever Q holds} 700 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -190 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {buffer, small load on the latch} 840 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -70 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {buffer, small load on the latch} 840 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 -220 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -40 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 50 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {buffer, small load on the latch} 840 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 170 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {buffer, small load on the latch} 840 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 20 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 200 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -190 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {buffer} 1120 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -70 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {buffer} 1120 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 -220 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -40 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 50 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {buffer} 1120 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 170 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {buffer} 1120 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 20 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 200 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 880 -130 0 0 {name=l75 sig_type=std_logic lab=a_p}
C {devices/lab_wire.sym} 880 110 0 0 {name=l76 sig_type=std_logic lab=a_n}
T {NAND SR latch, Q = NAND(b_p, QB)} 1220 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -230 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -230 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1520 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 130 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 130 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1520 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 230 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 330 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NAND} 1320 310 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1120 -130 0 0 {name=l94 sig_type=std_logic lab=b_p}
C {devices/lab_wire.sym} 1120 110 0 0 {name=l95 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1580 -170 2 0 {name=l96 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 1260 -50 2 0 {name=l97 sig_type=std_logic lab=sr_p}
C {devices/lab_pin.sym} 1580 180 2 0 {name=l98 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 1260 280 2 0 {name=l99 sig_type=std_logic lab=sr_n}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l100 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l101 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l102 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l103 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1260 -260 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -260 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 100 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -100 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 230 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 360 2 0 {name=l111 sig_type=std_logic lab=VSS}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
N 20 -130 20 -90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -40 -200 -20 -200 {}
N -40 -200 -40 -110 {}
N -40 -110 -40 -60 {}
N -40 -60 -20 -60 {}
N 120 -170 120 -150 {}
N 20 -150 70 -150 {}
N 70 -150 120 -150 {}
N -100 0 -60 0 {}
N -60 0 20 0 {}
N -140 -260 -100 -260 {}
N -100 -260 20 -260 {}
N 20 -260 120 -260 {}
N 120 -260 220 -260 {}
N 20 -230 20 -200 {}
N 20 -260 20 -230 {}
N 120 -230 120 -200 {}
N 120 -260 120 -230 {}
N -100 -60 -100 -30 {}
N -100 -260 -100 -60 {}
N 20 90 20 120 {}
N 20 120 120 120 {}
N 120 120 220 120 {}
N 420 -170 420 -150 {}
N 420 -150 420 -110 {}
N 420 -110 420 -90 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 460 -200 480 -200 {}
N 480 -200 480 -130 {}
N 480 -130 480 -60 {}
N 460 -60 480 -60 {}
N 320 -170 320 -150 {}
N 320 -150 370 -150 {}
N 370 -150 420 -150 {}
N 420 0 500 0 {}
N 500 0 540 0 {}
N 220 -260 320 -260 {}
N 320 -260 420 -260 {}
N 420 -260 540 -260 {}
N 540 -260 580 -260 {}
N 420 -230 420 -200 {}
N 420 -260 420 -230 {}
N 320 -230 320 -200 {}
N 320 -260 320 -230 {}
N 540 -60 540 -30 {}
N 540 -260 540 -60 {}
N 420 90 420 120 {}
N 220 120 420 120 {}
N 220 120 220 150 {}
N 220 180 220 210 {}
N 20 -130 480 -130 {}
N 480 -130 720 -130 {}
N -40 -110 420 -110 {}
N 420 -110 640 -110 {}
N 640 -110 640 110 {}
N 640 110 720 110 {}
N 720 -190 740 -190 {}
N 720 -190 720 -130 {}
N 720 -130 720 -70 {}
N 720 -70 740 -70 {}
N 780 -160 780 -130 {}
N 780 -130 780 -100 {}
N 780 -220 780 -190 {}
N 780 -70 780 -40 {}
N 720 50 740 50 {}
N 720 50 720 110 {}
N 720 110 720 170 {}
N 720 170 740 170 {}
N 780 80 780 110 {}
N 780 110 780 140 {}
N 780 20 780 50 {}
N 780 170 780 200 {}
N 1000 -190 1020 -190 {}
N 1000 -190 1000 -130 {}
N 1000 -130 1000 -70 {}
N 1000 -70 1020 -70 {}
N 1060 -160 1060 -130 {}
N 1060 -130 1060 -100 {}
N 1060 -220 1060 -190 {}
N 1060 -70 1060 -40 {}
N 1000 50 1020 50 {}
N 1000 50 1000 110 {}
N 1000 110 1000 170 {}
N 1000 170 1020 170 {}
N 1060 80 1060 110 {}
N 1060 110 1060 140 {}
N 1060 20 1060 50 {}
N 1060 170 1060 200 {}
N 780 -130 880 -130 {}
N 880 -130 1000 -130 {}
N 780 110 880 110 {}
N 880 110 1000 110 {}
N 1060 -130 1120 -130 {}
N 1120 -130 1180 -130 {}
N 1180 -230 1180 -130 {}
N 1180 -130 1180 -100 {}
N 1180 -230 1220 -230 {}
N 1180 -100 1220 -100 {}
N 1060 110 1120 110 {}
N 1120 110 1180 110 {}
N 1180 110 1180 130 {}
N 1180 130 1180 230 {}
N 1180 130 1220 130 {}
N 1180 230 1220 230 {}
N 1260 -200 1260 -170 {}
N 1260 -170 1260 -130 {}
N 1260 -170 1460 -170 {}
N 1460 -200 1460 -170 {}
N 1460 -170 1580 -170 {}
N 1260 -70 1260 -50 {}
N 1260 -50 1260 -30 {}
N 1260 160 1260 180 {}
N 1260 180 1260 200 {}
N 1260 180 1460 180 {}
N 1460 160 1460 180 {}
N 1460 180 1580 180 {}
N 1260 260 1260 280 {}
N 1260 280 1260 300 {}
N 1260 -260 1260 -230 {}
N 1260 100 1260 130 {}
N 1460 -260 1460 -230 {}
N 1460 100 1460 130 {}
N 1260 0 1260 30 {}
N 1260 330 1260 360 {}
