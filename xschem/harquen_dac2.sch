v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=DLP}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=DLN}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=DHP}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=DHN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=P_DUMP}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=P_ONE}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=P_ZERO}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=N_DUMP}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=N_ONE}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=N_ZERO}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=VBP}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=VBN}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=VSS}
T {P side, I_D2 steered to DLN, DLP or the dump} 140 -520 0 0 0.4 0.4 {}
T {N side, I_D2 steered to DHP, DHN or the dump} 140 560 0 0 0.4 0.4 {}
N 120 -400 220 -400 {}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 220 -400 220 -360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -330 0 0 {name=MP1 l=10u w=0.783u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.26622p ad=0.26622p ps=2.246u pd=2.246u}
T {sets I_D2, trimmed to the measured Gm for k2/k1 = 1.75} 260 -310 0 0 0.2 0.2 {}
N 180 -330 140 -330 {}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 220 -330 240 -330 {}
C {devices/lab_pin.sym} 240 -330 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 -300 220 -280 {}
N 220 -280 400 -280 {}
N 400 -280 620 -280 {}
N 620 -280 1220 -280 {}
N 1220 -280 1820 -280 {}
C {devices/lab_wire.sym} 400 -280 0 0 {name=l4 sig_type=std_logic lab=SP}
N 620 -280 620 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MSP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 650 -190 0 0 0.2 0.2 {}
N 580 -200 540 -200 {}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l5 sig_type=std_logic lab=P_ONE}
N 620 -200 640 -200 {}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 620 -170 620 -155 {}
N 620 -155 620 -140 {}
N 620 -140 620 -125 {}
N 620 -125 620 -110 {}
C {devices/lab_wire.sym} 620 -155 0 0 {name=l7 sig_type=std_logic lab=XP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MCP1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MP1 at ss_cold} 660 -70 0 0 0.2 0.2 {}
N 580 -80 540 -80 {}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l8 sig_type=std_logic lab=VCP}
N 620 -80 640 -80 {}
N 640 -80 640 -125 {}
N 640 -125 620 -125 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MKP1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {50 nA keeps MCP1 on while idle, so XP1 never floats} 860 -250 0 0 0.2 0.2 {}
N 820 -230 820 -250 {}
C {devices/lab_pin.sym} 820 -250 1 0 {name=l9 sig_type=std_logic lab=VDD}
N 780 -200 740 -200 {}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
N 820 -200 840 -200 {}
C {devices/lab_pin.sym} 840 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 820 -170 820 -140 {}
N 820 -140 620 -140 {}
N 620 -50 620 -10 {}
C {devices/lab_pin.sym} 620 -10 3 0 {name=l12 sig_type=std_logic lab=DLN}
N 1220 -280 1220 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MSP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 1250 -190 0 0 0.2 0.2 {}
N 1180 -200 1140 -200 {}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l13 sig_type=std_logic lab=P_ZERO}
N 1220 -200 1240 -200 {}
C {devices/lab_pin.sym} 1240 -200 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 1220 -170 1220 -155 {}
N 1220 -155 1220 -140 {}
N 1220 -140 1220 -125 {}
N 1220 -125 1220 -110 {}
C {devices/lab_wire.sym} 1220 -155 0 0 {name=l15 sig_type=std_logic lab=XP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=MCP2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MP1 at ss_cold} 1260 -70 0 0 0.2 0.2 {}
N 1180 -80 1140 -80 {}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l16 sig_type=std_logic lab=VCP}
N 1220 -80 1240 -80 {}
N 1240 -80 1240 -125 {}
N 1240 -125 1220 -125 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MKP2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {50 nA keeps MCP2 on while idle, so XP2 never floats} 1460 -250 0 0 0.2 0.2 {}
N 1420 -230 1420 -250 {}
C {devices/lab_pin.sym} 1420 -250 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 1380 -200 1340 -200 {}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l18 sig_type=std_logic lab=VBP}
N 1420 -200 1440 -200 {}
C {devices/lab_pin.sym} 1440 -200 2 0 {name=l19 sig_type=std_logic lab=VDD}
N 1420 -170 1420 -140 {}
N 1420 -140 1220 -140 {}
N 1220 -50 1220 -10 {}
C {devices/lab_pin.sym} 1220 -10 3 0 {name=l20 sig_type=std_logic lab=DLP}
N 1820 -280 1820 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MSP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 1850 -190 0 0 0.2 0.2 {}
N 1780 -200 1740 -200 {}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l21 sig_type=std_logic lab=P_DUMP}
N 1820 -200 1840 -200 {}
C {devices/lab_pin.sym} 1840 -200 2 0 {name=l22 sig_type=std_logic lab=VDD}
N 1820 -170 1820 -155 {}
N 1820 -155 1820 -140 {}
N 1820 -140 1820 -125 {}
N 1820 -125 1820 -110 {}
C {devices/lab_wire.sym} 1820 -155 0 0 {name=l23 sig_type=std_logic lab=XP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=MCP3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MP1 at ss_cold} 1860 -70 0 0 0.2 0.2 {}
N 1780 -80 1740 -80 {}
C {devices/lab_pin.sym} 1740 -80 0 0 {name=l24 sig_type=std_logic lab=VCP}
N 1820 -80 1840 -80 {}
N 1840 -80 1840 -125 {}
N 1840 -125 1820 -125 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MKP3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {50 nA keeps MCP3 on while idle, so XP3 never floats} 2060 -250 0 0 0.2 0.2 {}
N 2020 -230 2020 -250 {}
C {devices/lab_pin.sym} 2020 -250 1 0 {name=l25 sig_type=std_logic lab=VDD}
N 1980 -200 1940 -200 {}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l26 sig_type=std_logic lab=VBP}
N 2020 -200 2040 -200 {}
C {devices/lab_pin.sym} 2040 -200 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 2020 -170 2020 -140 {}
N 2020 -140 1820 -140 {}
N 1820 -50 1820 -10 {}
C {devices/lab_wire.sym} 1820 -10 0 0 {name=l28 sig_type=std_logic lab=DLR}
N 620 50 620 90 {}
C {devices/lab_pin.sym} 620 50 1 0 {name=l29 sig_type=std_logic lab=DHP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MCN1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MN1 at ss_cold} 660 130 0 0 0.2 0.2 {}
N 580 120 540 120 {}
C {devices/lab_pin.sym} 540 120 0 0 {name=l30 sig_type=std_logic lab=VCN}
N 620 120 640 120 {}
C {devices/lab_pin.sym} 640 120 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 620 150 620 165 {}
N 620 165 620 180 {}
N 620 180 620 210 {}
C {devices/lab_wire.sym} 620 165 0 0 {name=l32 sig_type=std_logic lab=XN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 650 250 0 0 0.2 0.2 {}
N 580 240 540 240 {}
C {devices/lab_pin.sym} 540 240 0 0 {name=l33 sig_type=std_logic lab=N_ONE}
N 620 240 640 240 {}
C {devices/lab_pin.sym} 640 240 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MKN1 l=10u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {50 nA as in MKD keeps MCN1 on and brings XN1 back within a period} 860 290 0 0 0.2 0.2 {}
N 780 240 740 240 {}
C {devices/lab_pin.sym} 740 240 0 0 {name=l35 sig_type=std_logic lab=VK}
N 820 240 840 240 {}
C {devices/lab_pin.sym} 840 240 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 820 270 820 300 {}
C {devices/lab_pin.sym} 820 300 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 820 210 820 180 {}
N 820 180 620 180 {}
N 620 270 620 320 {}
N 1220 50 1220 90 {}
C {devices/lab_pin.sym} 1220 50 1 0 {name=l38 sig_type=std_logic lab=DHN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MCN2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MN1 at ss_cold} 1260 130 0 0 0.2 0.2 {}
N 1180 120 1140 120 {}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l39 sig_type=std_logic lab=VCN}
N 1220 120 1240 120 {}
C {devices/lab_pin.sym} 1240 120 2 0 {name=l40 sig_type=std_logic lab=VSS}
N 1220 150 1220 165 {}
N 1220 165 1220 180 {}
N 1220 180 1220 210 {}
C {devices/lab_wire.sym} 1220 165 0 0 {name=l41 sig_type=std_logic lab=XN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 1250 250 0 0 0.2 0.2 {}
N 1180 240 1140 240 {}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l42 sig_type=std_logic lab=N_ZERO}
N 1220 240 1240 240 {}
C {devices/lab_pin.sym} 1240 240 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MKN2 l=10u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {50 nA as in MKD keeps MCN2 on and brings XN2 back within a period} 1460 290 0 0 0.2 0.2 {}
N 1380 240 1340 240 {}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l44 sig_type=std_logic lab=VK}
N 1420 240 1440 240 {}
C {devices/lab_pin.sym} 1440 240 2 0 {name=l45 sig_type=std_logic lab=VSS}
N 1420 270 1420 300 {}
C {devices/lab_pin.sym} 1420 300 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 1420 210 1420 180 {}
N 1420 180 1220 180 {}
N 1220 270 1220 320 {}
N 1820 50 1820 90 {}
C {devices/lab_wire.sym} 1820 50 0 0 {name=l47 sig_type=std_logic lab=DHR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MCN3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {room for MN1 at ss_cold} 1860 130 0 0 0.2 0.2 {}
N 1780 120 1740 120 {}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l48 sig_type=std_logic lab=VCN}
N 1820 120 1840 120 {}
C {devices/lab_pin.sym} 1840 120 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 1820 150 1820 165 {}
N 1820 165 1820 180 {}
N 1820 180 1820 210 {}
C {devices/lab_wire.sym} 1820 165 0 0 {name=l50 sig_type=std_logic lab=XN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MSN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {min size  node C sets the ISI} 1850 250 0 0 0.2 0.2 {}
N 1780 240 1740 240 {}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l51 sig_type=std_logic lab=N_DUMP}
N 1820 240 1840 240 {}
C {devices/lab_pin.sym} 1840 240 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MKN3 l=10u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {50 nA as in MKD keeps MCN3 on and brings XN3 back within a period} 2060 290 0 0 0.2 0.2 {}
N 1980 240 1940 240 {}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l53 sig_type=std_logic lab=VK}
N 2020 240 2040 240 {}
C {devices/lab_pin.sym} 2040 240 2 0 {name=l54 sig_type=std_logic lab=VSS}
N 2020 270 2020 300 {}
C {devices/lab_pin.sym} 2020 300 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 2020 210 2020 180 {}
N 2020 180 1820 180 {}
N 1820 270 1820 320 {}
N 220 320 400 320 {}
N 400 320 620 320 {}
N 620 320 1220 320 {}
N 1220 320 1820 320 {}
C {devices/lab_wire.sym} 400 320 0 0 {name=l56 sig_type=std_logic lab=SN}
N 220 320 220 350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MN1 l=20u w=0.419u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.14246p ad=0.14246p ps=1.518u pd=1.518u}
T {sets I_D2, trimmed with MP1} 260 400 0 0 0.2 0.2 {}
N 180 380 140 380 {}
C {devices/lab_pin.sym} 140 380 0 0 {name=l57 sig_type=std_logic lab=VBN}
N 220 380 240 380 {}
C {devices/lab_pin.sym} 240 380 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 220 410 220 460 {}
N 120 460 220 460 {}
C {devices/lab_pin.sym} 120 460 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {cascode bias} 2440 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=MBP2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.3 uA slave on VBP, feeds the VCN stack} 2560 -190 0 0 0.2 0.2 {}
N 2520 -230 2520 -260 {}
C {devices/lab_pin.sym} 2520 -260 1 0 {name=l60 sig_type=std_logic lab=VDD}
N 2480 -200 2440 -200 {}
C {devices/lab_pin.sym} 2440 -200 0 0 {name=l61 sig_type=std_logic lab=VBP}
N 2520 -200 2540 -200 {}
C {devices/lab_pin.sym} 2540 -200 2 0 {name=l62 sig_type=std_logic lab=VDD}
N 2520 -170 2520 -140 {}
N 2520 -140 2520 -110 {}
N 2520 -140 2600 -140 {}
C {devices/lab_pin.sym} 2600 -140 2 0 {name=l63 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -80 0 0 {name=MBR2 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {diode, MCN at its current density} 2560 -70 0 0 0.2 0.2 {}
N 2480 -80 2460 -80 {}
N 2460 -80 2460 -140 {}
N 2460 -140 2520 -140 {}
N 2520 -80 2540 -80 {}
C {devices/lab_pin.sym} 2540 -80 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 2520 -50 2520 -20 {}
N 2520 -20 2520 10 {}
C {devices/lab_wire.sym} 2520 -20 0 0 {name=l65 sig_type=std_logic lab=MN_REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 40 0 0 {name=MBD3 l=27u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {triode, MN_REF follows the Vdsat of MN1} 2560 50 0 0 0.2 0.2 {}
N 2480 40 2440 40 {}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l66 sig_type=std_logic lab=VCN}
N 2520 40 2540 40 {}
C {devices/lab_pin.sym} 2540 40 2 0 {name=l67 sig_type=std_logic lab=VSS}
N 2520 70 2520 100 {}
C {devices/lab_pin.sym} 2520 100 3 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -200 0 0 {name=MBP3 l=12.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {triode over MBP1, MP_REF follows the Vdsat of MP1} 3160 -190 0 0 0.2 0.2 {}
N 3120 -230 3120 -260 {}
C {devices/lab_pin.sym} 3120 -260 1 0 {name=l69 sig_type=std_logic lab=VDD}
N 3080 -200 3040 -200 {}
C {devices/lab_pin.sym} 3040 -200 0 0 {name=l70 sig_type=std_logic lab=VCP}
N 3120 -200 3140 -200 {}
C {devices/lab_pin.sym} 3140 -200 2 0 {name=l71 sig_type=std_logic lab=VDD}
N 3120 -170 3120 -155 {}
N 3120 -155 3120 -140 {}
N 3120 -140 3120 -110 {}
C {devices/lab_wire.sym} 3120 -155 0 0 {name=l72 sig_type=std_logic lab=MP_REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -80 0 0 {name=MBP1 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {diode, MCP at its current density} 3160 -70 0 0 0.2 0.2 {}
N 3120 -80 3140 -80 {}
N 3140 -80 3140 -140 {}
N 3140 -140 3120 -140 {}
N 3080 -80 3060 -80 {}
N 3060 -80 3060 -20 {}
N 3060 -20 3120 -20 {}
N 3120 -50 3120 -20 {}
N 3120 -20 3120 10 {}
N 3120 -20 3200 -20 {}
C {devices/lab_pin.sym} 3200 -20 2 0 {name=l73 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 40 0 0 {name=MBN1 l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
T {0.25 uA sink on VBN under the VCP stack} 3160 50 0 0 0.2 0.2 {}
N 3080 40 3040 40 {}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l74 sig_type=std_logic lab=VBN}
N 3120 40 3140 40 {}
C {devices/lab_pin.sym} 3140 40 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 3120 70 3120 100 {}
C {devices/lab_pin.sym} 3120 100 3 0 {name=l76 sig_type=std_logic lab=VSS}
T {dump replicas} 3640 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -80 0 0 {name=MRL2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {holds DLR near DLP and DLN} 3760 -70 0 0 0.2 0.2 {}
N 3720 -110 3720 -140 {}
C {devices/lab_pin.sym} 3720 -140 1 0 {name=l77 sig_type=std_logic lab=VDD}
N 3680 -80 3640 -80 {}
C {devices/lab_pin.sym} 3640 -80 0 0 {name=l78 sig_type=std_logic lab=VCN}
N 3720 -80 3740 -80 {}
C {devices/lab_pin.sym} 3740 -80 2 0 {name=l79 sig_type=std_logic lab=VSS}
N 3720 -50 3720 -20 {}
N 3720 -20 3720 10 {}
N 3720 -20 3800 -20 {}
C {devices/lab_wire.sym} 3800 -20 0 0 {name=l80 sig_type=std_logic lab=DLR}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 40 0 0 {name=MRL1 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {0.6 uA sink, above I_D2} 3760 50 0 0 0.2 0.2 {}
N 3680 40 3640 40 {}
C {devices/lab_pin.sym} 3640 40 0 0 {name=l81 sig_type=std_logic lab=VBN}
N 3720 40 3740 40 {}
C {devices/lab_pin.sym} 3740 40 2 0 {name=l82 sig_type=std_logic lab=VSS}
N 3720 70 3720 100 {}
C {devices/lab_pin.sym} 3720 100 3 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -80 0 0 {name=MRH1 l=10u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {0.6 uA source, above I_D2} 4360 -70 0 0 0.2 0.2 {}
N 4320 -110 4320 -140 {}
C {devices/lab_pin.sym} 4320 -140 1 0 {name=l84 sig_type=std_logic lab=VDD}
N 4280 -80 4240 -80 {}
C {devices/lab_pin.sym} 4240 -80 0 0 {name=l85 sig_type=std_logic lab=VBP}
N 4320 -80 4340 -80 {}
C {devices/lab_pin.sym} 4340 -80 2 0 {name=l86 sig_type=std_logic lab=VDD}
N 4320 -50 4320 -20 {}
N 4320 -20 4320 -5 {}
N 4320 -5 4320 10 {}
N 4320 -20 4420 -20 {}
C {devices/lab_wire.sym} 4420 -20 0 0 {name=l87 sig_type=std_logic lab=DHR}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 40 0 0 {name=MRH2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {holds DHR near DHP and DHN} 4360 50 0 0 0.2 0.2 {}
N 4320 40 4340 40 {}
N 4340 40 4340 -5 {}
N 4340 -5 4320 -5 {}
N 4280 40 4240 40 {}
C {devices/lab_pin.sym} 4240 40 0 0 {name=l88 sig_type=std_logic lab=VCP}
N 4320 70 4320 100 {}
C {devices/lab_pin.sym} 4320 100 3 0 {name=l89 sig_type=std_logic lab=VSS}
T {keeper bias} 4840 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -80 0 0 {name=MKB l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {50 nA into the VK diode} 4960 -70 0 0 0.2 0.2 {}
N 4920 -110 4920 -140 {}
C {devices/lab_pin.sym} 4920 -140 1 0 {name=l90 sig_type=std_logic lab=VDD}
N 4880 -80 4840 -80 {}
C {devices/lab_pin.sym} 4840 -80 0 0 {name=l91 sig_type=std_logic lab=VBP}
N 4920 -80 4940 -80 {}
C {devices/lab_pin.sym} 4940 -80 2 0 {name=l92 sig_type=std_logic lab=VDD}
N 4920 -50 4920 -20 {}
N 4920 -20 4920 10 {}
N 4920 -20 5000 -20 {}
C {devices/lab_pin.sym} 5000 -20 2 0 {name=l93 sig_type=std_logic lab=VK}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 40 0 0 {name=MKD l=10u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {VK diode, copied 1:1 by the N keepers} 4960 50 0 0 0.2 0.2 {}
N 4880 40 4860 40 {}
N 4860 40 4860 -20 {}
N 4860 -20 4920 -20 {}
N 4920 40 4940 40 {}
C {devices/lab_pin.sym} 4940 40 2 0 {name=l94 sig_type=std_logic lab=VSS}
N 4920 70 4920 100 {}
C {devices/lab_pin.sym} 4920 100 3 0 {name=l95 sig_type=std_logic lab=VSS}
