v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VGP}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VGN}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDUMP1}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=P_DUMP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=P_ONE}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=P_ZERO}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=N_DUMP}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=N_ONE}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=N_ZERO}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=SOURCE_GATE}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=SOURCE_CASCODE}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=SINK_GATE}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=SINK_CASCODE}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -300 560 0 0 {name=p15 lab=VSS}
T {source units} 100 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RP1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -30 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 30 3 0 {name=l2 sig_type=std_logic lab=ps1}
T {R1 unit, 0.2 V of degeneration} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 -30 1 0 {name=l3 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l4 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 540 30 3 0 {name=l5 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 540 0 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {1 uA unit, fingers of 8u, matched to the master} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=RP2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -30 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 30 3 0 {name=l8 sig_type=std_logic lab=ps2}
T {R1 unit, 0.2 V of degeneration} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MP2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 1380 -30 1 0 {name=l9 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l10 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 1380 30 3 0 {name=l11 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {1 uA unit, fingers of 8u, matched to the master} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 0 0 0 {name=RP3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 -30 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 30 3 0 {name=l14 sig_type=std_logic lab=ps3}
T {R1 unit, 0.2 V of degeneration} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP3 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 2220 -30 1 0 {name=l15 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l16 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 2220 30 3 0 {name=l17 sig_type=std_logic lab=pc3}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {1 uA unit, fingers of 8u, matched to the master} 2260 40 0 0 0.2 0.2 {}
T {sink units} 100 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MN1 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
C {devices/lab_pin.sym} 120 270 1 0 {name=l19 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l20 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 120 330 3 0 {name=l21 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 120 300 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {1 uA unit, fingers of 10u, matched to the replica} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RN1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 270 1 0 {name=l23 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 520 330 3 0 {name=l24 sig_type=std_logic lab=VSS}
T {R1 unit, 0.2 V of degeneration} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MN2 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
C {devices/lab_pin.sym} 960 270 1 0 {name=l25 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 920 300 0 0 {name=l26 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 960 330 3 0 {name=l27 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 960 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 uA unit, fingers of 10u, matched to the replica} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 300 0 0 {name=RN2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 270 1 0 {name=l29 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1360 330 3 0 {name=l30 sig_type=std_logic lab=VSS}
T {R1 unit, 0.2 V of degeneration} 1420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 300 0 0 {name=MN3 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
C {devices/lab_pin.sym} 1800 270 1 0 {name=l31 sig_type=std_logic lab=nc3}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l32 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 1800 330 3 0 {name=l33 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1800 300 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {1 uA unit, fingers of 10u, matched to the replica} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=RN3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 270 1 0 {name=l35 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2200 330 3 0 {name=l36 sig_type=std_logic lab=VSS}
T {R1 unit, 0.2 V of degeneration} 2260 340 0 0 0.2 0.2 {}
T {cascodes} 100 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MCP1 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
C {devices/lab_pin.sym} 120 570 1 0 {name=l37 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 80 600 0 0 {name=l38 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 120 630 3 0 {name=l39 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 120 600 2 0 {name=l40 sig_type=std_logic lab=pc1}
T {fingers of 2.665u, 1 uA at the master cascode density} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MCP2 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
C {devices/lab_pin.sym} 540 570 1 0 {name=l41 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 500 600 0 0 {name=l42 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 540 630 3 0 {name=l43 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 540 600 2 0 {name=l44 sig_type=std_logic lab=pc2}
T {fingers of 2.665u, 1 uA at the master cascode density} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 600 0 0 {name=MCP3 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
C {devices/lab_pin.sym} 960 570 1 0 {name=l45 sig_type=std_logic lab=pc3}
C {devices/lab_pin.sym} 920 600 0 0 {name=l46 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 960 630 3 0 {name=l47 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 960 600 2 0 {name=l48 sig_type=std_logic lab=pc3}
T {fingers of 2.665u, 1 uA at the master cascode density} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 600 0 0 {name=MCN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
C {devices/lab_pin.sym} 1380 570 1 0 {name=l49 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l50 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 1380 630 3 0 {name=l51 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 1380 600 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {the replica's I over W/L, room at ff_hot} 1420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 600 0 0 {name=MCN2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
C {devices/lab_pin.sym} 1800 570 1 0 {name=l53 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l54 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 1800 630 3 0 {name=l55 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 1800 600 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {the replica's I over W/L, room at ff_hot} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MCN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
C {devices/lab_pin.sym} 2220 570 1 0 {name=l57 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l58 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 2220 630 3 0 {name=l59 sig_type=std_logic lab=nc3}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {the replica's I over W/L, room at ff_hot} 2260 640 0 0 0.2 0.2 {}
T {switches} 100 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MSP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 120 870 1 0 {name=l61 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 80 900 0 0 {name=l62 sig_type=std_logic lab=P_ONE}
C {devices/lab_pin.sym} 120 930 3 0 {name=l63 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 120 900 2 0 {name=l64 sig_type=std_logic lab=SP}
T {min L, well on SP, 14 mV at ss_cold} 160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MSP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 540 870 1 0 {name=l65 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 500 900 0 0 {name=l66 sig_type=std_logic lab=P_ZERO}
C {devices/lab_pin.sym} 540 930 3 0 {name=l67 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 540 900 2 0 {name=l68 sig_type=std_logic lab=SP}
T {min L, well on SP, 14 mV at ss_cold} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 900 0 0 {name=MSP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 960 870 1 0 {name=l69 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 920 900 0 0 {name=l70 sig_type=std_logic lab=P_DUMP}
C {devices/lab_pin.sym} 960 930 3 0 {name=l71 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 960 900 2 0 {name=l72 sig_type=std_logic lab=SP}
T {min L, well on SP, 14 mV at ss_cold} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 900 0 0 {name=MSN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1380 870 1 0 {name=l73 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l74 sig_type=std_logic lab=P_ONE}
C {devices/lab_pin.sym} 1380 930 3 0 {name=l75 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1380 900 2 0 {name=l76 sig_type=std_logic lab=SN}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 1420 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 900 0 0 {name=MSN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1800 870 1 0 {name=l77 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l78 sig_type=std_logic lab=P_ZERO}
C {devices/lab_pin.sym} 1800 930 3 0 {name=l79 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1800 900 2 0 {name=l80 sig_type=std_logic lab=SN}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MSN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2220 870 1 0 {name=l81 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l82 sig_type=std_logic lab=P_DUMP}
C {devices/lab_pin.sym} 2220 930 3 0 {name=l83 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2220 900 2 0 {name=l84 sig_type=std_logic lab=SN}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 2260 940 0 0 0.2 0.2 {}
