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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 l=10u w=0.783u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.26622p ad=0.26622p ps=2.246u pd=2.246u}
C {devices/lab_pin.sym} 120 30 0 0 {name=l_MP1_d lab=SP}
C {devices/lab_pin.sym} 80 0 2 0 {name=l_MP1_g lab=VBP}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l_MP1_s lab=VDD}
C {devices/lab_pin.sym} 120 0 0 0 {name=l_MP1_b lab=VDD}
T {W=0.783u  sets I_D2, trimmed to the measured Gm for k2/k1 = 1.75} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=20u w=0.419u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.14246p ad=0.14246p ps=1.518u pd=1.518u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MN1_d lab=SN}
C {devices/lab_pin.sym} 500 0 2 0 {name=l_MN1_g lab=VBN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MN1_s lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MN1_b lab=VSS}
T {W=0.419u  sets I_D2, trimmed with MP1} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MSP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 960 30 0 0 {name=l_MSP1_d lab=XP1}
C {devices/lab_pin.sym} 920 0 2 0 {name=l_MSP1_g lab=P_ONE}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l_MSP1_s lab=SP}
C {devices/lab_pin.sym} 960 0 0 0 {name=l_MSP1_b lab=VDD}
T {min size  node C sets the ISI} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MCP1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l_MCP1_d lab=DLN}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l_MCP1_g lab=VCP}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l_MCP1_s lab=XP1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MCP1_b lab=XP1}
T {W=0.6u  room for MP1 at ss_cold} 1300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MKP1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l_MKP1_d lab=XP1}
C {devices/lab_pin.sym} 1760 0 2 0 {name=l_MKP1_g lab=VBP}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l_MKP1_s lab=VDD}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l_MKP1_b lab=VDD}
T {L=20u  50 nA keeps MCP1 on while idle, so XP1 never floats} 1720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MSP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l_MSP2_d lab=XP2}
C {devices/lab_pin.sym} 2180 0 2 0 {name=l_MSP2_g lab=P_ZERO}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l_MSP2_s lab=SP}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l_MSP2_b lab=VDD}
T {min size  node C sets the ISI} 2140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MCP2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 120 290 0 0 {name=l_MCP2_d lab=DLP}
C {devices/lab_pin.sym} 80 260 2 0 {name=l_MCP2_g lab=VCP}
C {devices/lab_pin.sym} 120 230 0 0 {name=l_MCP2_s lab=XP2}
C {devices/lab_pin.sym} 120 260 0 0 {name=l_MCP2_b lab=XP2}
T {W=0.6u  room for MP1 at ss_cold} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MKP2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 540 290 0 0 {name=l_MKP2_d lab=XP2}
C {devices/lab_pin.sym} 500 260 2 0 {name=l_MKP2_g lab=VBP}
C {devices/lab_pin.sym} 540 230 0 0 {name=l_MKP2_s lab=VDD}
C {devices/lab_pin.sym} 540 260 0 0 {name=l_MKP2_b lab=VDD}
T {L=20u  50 nA keeps MCP2 on while idle, so XP2 never floats} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 0 0 {name=MSP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 960 290 0 0 {name=l_MSP3_d lab=XP3}
C {devices/lab_pin.sym} 920 260 2 0 {name=l_MSP3_g lab=P_DUMP}
C {devices/lab_pin.sym} 960 230 0 0 {name=l_MSP3_s lab=SP}
C {devices/lab_pin.sym} 960 260 0 0 {name=l_MSP3_b lab=VDD}
T {min size  node C sets the ISI} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MCP3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l_MCP3_d lab=DLR}
C {devices/lab_pin.sym} 1340 260 2 0 {name=l_MCP3_g lab=VCP}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l_MCP3_s lab=XP3}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MCP3_b lab=XP3}
T {W=0.6u  room for MP1 at ss_cold} 1300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 260 0 0 {name=MKP3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l_MKP3_d lab=XP3}
C {devices/lab_pin.sym} 1760 260 2 0 {name=l_MKP3_g lab=VBP}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l_MKP3_s lab=VDD}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l_MKP3_b lab=VDD}
T {L=20u  50 nA keeps MCP3 on while idle, so XP3 never floats} 1720 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l_MSN1_d lab=XN1}
C {devices/lab_pin.sym} 2180 260 2 0 {name=l_MSN1_g lab=N_ONE}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l_MSN1_s lab=SN}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l_MSN1_b lab=VSS}
T {min size  node C sets the ISI} 2140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MCN1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 120 490 0 0 {name=l_MCN1_d lab=DHP}
C {devices/lab_pin.sym} 80 520 2 0 {name=l_MCN1_g lab=VCN}
C {devices/lab_pin.sym} 120 550 0 0 {name=l_MCN1_s lab=XN1}
C {devices/lab_pin.sym} 120 520 0 0 {name=l_MCN1_b lab=VSS}
T {W=0.6u  room for MN1 at ss_cold} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MKN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 540 490 0 0 {name=l_MKN1_d lab=XN1}
C {devices/lab_pin.sym} 500 520 2 0 {name=l_MKN1_g lab=VK}
C {devices/lab_pin.sym} 540 550 0 0 {name=l_MKN1_s lab=VSS}
C {devices/lab_pin.sym} 540 520 0 0 {name=l_MKN1_b lab=VSS}
T {L=10u  a third of MKD keeps MCN1 on while idle, so XN1 never floats} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 960 490 0 0 {name=l_MSN2_d lab=XN2}
C {devices/lab_pin.sym} 920 520 2 0 {name=l_MSN2_g lab=N_ZERO}
C {devices/lab_pin.sym} 960 550 0 0 {name=l_MSN2_s lab=SN}
C {devices/lab_pin.sym} 960 520 0 0 {name=l_MSN2_b lab=VSS}
T {min size  node C sets the ISI} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MCN2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l_MCN2_d lab=DHN}
C {devices/lab_pin.sym} 1340 520 2 0 {name=l_MCN2_g lab=VCN}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l_MCN2_s lab=XN2}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l_MCN2_b lab=VSS}
T {W=0.6u  room for MN1 at ss_cold} 1300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 520 0 0 {name=MKN2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l_MKN2_d lab=XN2}
C {devices/lab_pin.sym} 1760 520 2 0 {name=l_MKN2_g lab=VK}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l_MKN2_s lab=VSS}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l_MKN2_b lab=VSS}
T {L=10u  a third of MKD keeps MCN2 on while idle, so XN2 never floats} 1720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=MSN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l_MSN3_d lab=XN3}
C {devices/lab_pin.sym} 2180 520 2 0 {name=l_MSN3_g lab=N_DUMP}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l_MSN3_s lab=SN}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l_MSN3_b lab=VSS}
T {min size  node C sets the ISI} 2140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MCN3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 120 750 0 0 {name=l_MCN3_d lab=DHR}
C {devices/lab_pin.sym} 80 780 2 0 {name=l_MCN3_g lab=VCN}
C {devices/lab_pin.sym} 120 810 0 0 {name=l_MCN3_s lab=XN3}
C {devices/lab_pin.sym} 120 780 0 0 {name=l_MCN3_b lab=VSS}
T {W=0.6u  room for MN1 at ss_cold} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MKN3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 540 750 0 0 {name=l_MKN3_d lab=XN3}
C {devices/lab_pin.sym} 500 780 2 0 {name=l_MKN3_g lab=VK}
C {devices/lab_pin.sym} 540 810 0 0 {name=l_MKN3_s lab=VSS}
C {devices/lab_pin.sym} 540 780 0 0 {name=l_MKN3_b lab=VSS}
T {L=10u  a third of MKD keeps MCN3 on while idle, so XN3 never floats} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 780 0 0 {name=MBP2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 960 810 0 0 {name=l_MBP2_d lab=VCN}
C {devices/lab_pin.sym} 920 780 2 0 {name=l_MBP2_g lab=VBP}
C {devices/lab_pin.sym} 960 750 0 0 {name=l_MBP2_s lab=VDD}
C {devices/lab_pin.sym} 960 780 0 0 {name=l_MBP2_b lab=VDD}
T {0.3 uA slave on VBP, feeds the VCN stack} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 780 0 0 {name=MBR2 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l_MBR2_d lab=VCN}
C {devices/lab_pin.sym} 1340 780 2 0 {name=l_MBR2_g lab=VCN}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l_MBR2_s lab=MN_REF}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l_MBR2_b lab=VSS}
T {diode, MCN at its current density} 1300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 780 0 0 {name=MBD3 l=27u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l_MBD3_d lab=MN_REF}
C {devices/lab_pin.sym} 1760 780 2 0 {name=l_MBD3_g lab=VCN}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l_MBD3_s lab=VSS}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l_MBD3_b lab=VSS}
T {triode, MN_REF follows the Vdsat of MN1} 1720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=MBN1 l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l_MBN1_d lab=VCP}
C {devices/lab_pin.sym} 2180 780 2 0 {name=l_MBN1_g lab=VBN}
C {devices/lab_pin.sym} 2220 810 0 0 {name=l_MBN1_s lab=VSS}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l_MBN1_b lab=VSS}
T {0.25 uA sink on VBN under the VCP stack} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1040 0 0 {name=MBP1 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l_MBP1_d lab=VCP}
C {devices/lab_pin.sym} 80 1040 2 0 {name=l_MBP1_g lab=VCP}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l_MBP1_s lab=MP_REF}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l_MBP1_b lab=MP_REF}
T {diode, MCP at its current density} 40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=MBP3 l=12.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l_MBP3_d lab=MP_REF}
C {devices/lab_pin.sym} 500 1040 2 0 {name=l_MBP3_g lab=VCP}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l_MBP3_s lab=VDD}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l_MBP3_b lab=VDD}
T {triode over MBP1, MP_REF follows the Vdsat of MP1} 460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1040 0 0 {name=MRL1 l=20u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l_MRL1_d lab=DLR}
C {devices/lab_pin.sym} 920 1040 2 0 {name=l_MRL1_g lab=VBN}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l_MRL1_s lab=VSS}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l_MRL1_b lab=VSS}
T {0.6 uA sink, above I_D2} 880 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1040 0 0 {name=MRL2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l_MRL2_d lab=VDD}
C {devices/lab_pin.sym} 1340 1040 2 0 {name=l_MRL2_g lab=VCN}
C {devices/lab_pin.sym} 1380 1070 0 0 {name=l_MRL2_s lab=DLR}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l_MRL2_b lab=VSS}
T {holds DLR near DLP and DLN} 1300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1040 0 0 {name=MRH1 l=10u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l_MRH1_d lab=DHR}
C {devices/lab_pin.sym} 1760 1040 2 0 {name=l_MRH1_g lab=VBP}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l_MRH1_s lab=VDD}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l_MRH1_b lab=VDD}
T {0.6 uA source, above I_D2} 1720 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1040 0 0 {name=MRH2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l_MRH2_d lab=VSS}
C {devices/lab_pin.sym} 2180 1040 2 0 {name=l_MRH2_g lab=VCP}
C {devices/lab_pin.sym} 2220 1010 0 0 {name=l_MRH2_s lab=DHR}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l_MRH2_b lab=DHR}
T {holds DHR near DHP and DHN} 2140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MKB l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l_MKB_d lab=VK}
C {devices/lab_pin.sym} 80 1300 2 0 {name=l_MKB_g lab=VBP}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l_MKB_s lab=VDD}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l_MKB_b lab=VDD}
T {L=20u  50 nA into the VK diode} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MKD l=10u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l_MKD_d lab=VK}
C {devices/lab_pin.sym} 500 1300 2 0 {name=l_MKD_g lab=VK}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l_MKD_s lab=VSS}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l_MKD_b lab=VSS}
T {W=0.45u  VK diode, three times the N keepers, so they take 17 nA} 460 1360 0 0 0.2 0.2 {}
