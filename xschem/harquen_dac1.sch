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
T {source units} 140 -420 0 0 0.4 0.4 {}
T {switches} 1840 -20 0 0 0.4 0.4 {}
T {sink units} 140 400 0 0 0.4 0.4 {}
N 120 -300 220 -300 {}
N 220 -300 780 -300 {}
N 780 -300 1340 -300 {}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 220 -300 220 -230 {}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=RP1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 260 -210 0 0 0.2 0.2 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
C {devices/lab_wire.sym} 220 -150 0 0 {name=l2 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {1 uA unit, fingers of 8u, matched to the master} 300 -110 0 0 0.2 0.2 {}
N 220 -100 240 -100 {}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 180 -100 140 -100 {}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l4 sig_type=std_logic lab=SOURCE_GATE}
N 220 -70 220 -50 {}
N 220 -50 220 -30 {}
C {devices/lab_wire.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=pc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCP1 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
T {fingers of 2.665u, 1 uA at the master cascode density} 300 -10 0 0 0.2 0.2 {}
N 220 0 240 0 {}
N 240 0 240 -50 {}
N 240 -50 220 -50 {}
N 180 0 140 0 {}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=SOURCE_CASCODE}
N 220 30 220 80 {}
N 780 -300 780 -230 {}
C {sg13g2_pr/rppd.sym} 780 -200 0 0 {name=RP2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 820 -210 0 0 0.2 0.2 {}
N 780 -170 780 -150 {}
N 780 -150 780 -130 {}
C {devices/lab_wire.sym} 780 -150 0 0 {name=l7 sig_type=std_logic lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=MP2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {1 uA unit, fingers of 8u, matched to the master} 860 -110 0 0 0.2 0.2 {}
N 780 -100 800 -100 {}
C {devices/lab_pin.sym} 800 -100 2 0 {name=l8 sig_type=std_logic lab=VDD}
N 740 -100 700 -100 {}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l9 sig_type=std_logic lab=SOURCE_GATE}
N 780 -70 780 -50 {}
N 780 -50 780 -30 {}
C {devices/lab_wire.sym} 780 -50 0 0 {name=l10 sig_type=std_logic lab=pc2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MCP2 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
T {fingers of 2.665u, 1 uA at the master cascode density} 860 -10 0 0 0.2 0.2 {}
N 780 0 800 0 {}
N 800 0 800 -50 {}
N 800 -50 780 -50 {}
N 740 0 700 0 {}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=SOURCE_CASCODE}
N 780 30 780 80 {}
N 1340 -300 1340 -230 {}
C {sg13g2_pr/rppd.sym} 1340 -200 0 0 {name=RP3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 1380 -210 0 0 0.2 0.2 {}
N 1340 -170 1340 -150 {}
N 1340 -150 1340 -130 {}
C {devices/lab_wire.sym} 1340 -150 0 0 {name=l12 sig_type=std_logic lab=ps3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -100 0 0 {name=MP3 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {1 uA unit, fingers of 8u, matched to the master} 1420 -110 0 0 0.2 0.2 {}
N 1340 -100 1360 -100 {}
C {devices/lab_pin.sym} 1360 -100 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 1300 -100 1260 -100 {}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l14 sig_type=std_logic lab=SOURCE_GATE}
N 1340 -70 1340 -50 {}
N 1340 -50 1340 -30 {}
C {devices/lab_wire.sym} 1340 -50 0 0 {name=l15 sig_type=std_logic lab=pc3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MCP3 l=0.5u w=5.33u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.015u pd=9.015u}
T {fingers of 2.665u, 1 uA at the master cascode density} 1420 -10 0 0 0.2 0.2 {}
N 1340 0 1360 0 {}
N 1360 0 1360 -50 {}
N 1360 -50 1340 -50 {}
N 1300 0 1260 0 {}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=SOURCE_CASCODE}
N 1340 30 1340 80 {}
N 220 80 780 80 {}
N 780 80 1340 80 {}
N 1340 80 1600 80 {}
N 1600 80 1900 80 {}
N 1900 80 2340 80 {}
N 2340 80 2780 80 {}
C {devices/lab_wire.sym} 1600 80 0 0 {name=l17 sig_type=std_logic lab=SP}
N 220 480 780 480 {}
N 780 480 1340 480 {}
N 1340 480 1600 480 {}
N 1600 480 1900 480 {}
N 1900 480 2340 480 {}
N 2340 480 2780 480 {}
C {devices/lab_wire.sym} 1600 480 0 0 {name=l18 sig_type=std_logic lab=SN}
N 1900 80 1900 120 {}
N 1900 120 1900 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 180 0 0 {name=MSP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {min L, well on SP, 14 mV at ss_cold} 1940 195 0 0 0.2 0.2 {}
N 1900 180 1920 180 {}
N 1920 180 1920 120 {}
N 1920 120 1900 120 {}
N 1860 180 1820 180 {}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l19 sig_type=std_logic lab=P_ONE}
N 1900 210 1900 280 {}
N 1900 280 1900 350 {}
N 1900 280 1980 280 {}
C {devices/lab_pin.sym} 1980 280 2 0 {name=l20 sig_type=std_logic lab=VGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 380 0 0 {name=MSN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 1940 395 0 0 0.2 0.2 {}
N 1860 380 1820 380 {}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l21 sig_type=std_logic lab=P_ZERO}
N 1900 410 1900 440 {}
N 1900 440 1900 480 {}
N 1900 380 1920 380 {}
N 1920 380 1920 440 {}
N 1920 440 1900 440 {}
N 2340 80 2340 120 {}
N 2340 120 2340 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 180 0 0 {name=MSP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {min L, well on SP, 14 mV at ss_cold} 2380 195 0 0 0.2 0.2 {}
N 2340 180 2360 180 {}
N 2360 180 2360 120 {}
N 2360 120 2340 120 {}
N 2300 180 2260 180 {}
C {devices/lab_pin.sym} 2260 180 0 0 {name=l22 sig_type=std_logic lab=P_ZERO}
N 2340 210 2340 280 {}
N 2340 280 2340 350 {}
N 2340 280 2420 280 {}
C {devices/lab_pin.sym} 2420 280 2 0 {name=l23 sig_type=std_logic lab=VGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 380 0 0 {name=MSN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 2380 395 0 0 0.2 0.2 {}
N 2300 380 2260 380 {}
C {devices/lab_pin.sym} 2260 380 0 0 {name=l24 sig_type=std_logic lab=P_ONE}
N 2340 410 2340 440 {}
N 2340 440 2340 480 {}
N 2340 380 2360 380 {}
N 2360 380 2360 440 {}
N 2360 440 2340 440 {}
N 2780 80 2780 120 {}
N 2780 120 2780 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 180 0 0 {name=MSP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {min L, well on SP, 14 mV at ss_cold} 2820 195 0 0 0.2 0.2 {}
N 2780 180 2800 180 {}
N 2800 180 2800 120 {}
N 2800 120 2780 120 {}
N 2740 180 2700 180 {}
C {devices/lab_pin.sym} 2700 180 0 0 {name=l25 sig_type=std_logic lab=P_DUMP}
N 2780 210 2780 280 {}
N 2780 280 2780 350 {}
N 2780 280 2860 280 {}
C {devices/lab_pin.sym} 2860 280 2 0 {name=l26 sig_type=std_logic lab=VDUMP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 380 0 0 {name=MSN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {PMOS, an NMOS at 0.6 V starves at ss_cold} 2820 395 0 0 0.2 0.2 {}
N 2740 380 2700 380 {}
C {devices/lab_pin.sym} 2700 380 0 0 {name=l27 sig_type=std_logic lab=P_DUMP}
N 2780 410 2780 440 {}
N 2780 440 2780 480 {}
N 2780 380 2800 380 {}
N 2800 380 2800 440 {}
N 2800 440 2780 440 {}
N 220 480 220 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MCN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
T {the replica's I over W/L, room at ff_hot} 300 550 0 0 0.2 0.2 {}
N 220 560 240 560 {}
C {devices/lab_pin.sym} 240 560 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 180 560 140 560 {}
C {devices/lab_pin.sym} 140 560 0 0 {name=l29 sig_type=std_logic lab=SINK_CASCODE}
N 220 590 220 610 {}
N 220 610 220 630 {}
C {devices/lab_wire.sym} 220 610 0 0 {name=l30 sig_type=std_logic lab=nc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MN1 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
T {1 uA unit, fingers of 10u, matched to the replica} 300 650 0 0 0.2 0.2 {}
N 220 660 240 660 {}
C {devices/lab_pin.sym} 240 660 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 180 660 140 660 {}
C {devices/lab_pin.sym} 140 660 0 0 {name=l32 sig_type=std_logic lab=SINK_GATE}
N 220 690 220 710 {}
N 220 710 220 730 {}
C {devices/lab_wire.sym} 220 710 0 0 {name=l33 sig_type=std_logic lab=ns1}
C {sg13g2_pr/rppd.sym} 220 760 0 0 {name=RN1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 260 750 0 0 0.2 0.2 {}
N 220 790 220 840 {}
N 780 480 780 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 0 0 {name=MCN2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
T {the replica's I over W/L, room at ff_hot} 860 550 0 0 0.2 0.2 {}
N 780 560 800 560 {}
C {devices/lab_pin.sym} 800 560 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 740 560 700 560 {}
C {devices/lab_pin.sym} 700 560 0 0 {name=l35 sig_type=std_logic lab=SINK_CASCODE}
N 780 590 780 610 {}
N 780 610 780 630 {}
C {devices/lab_wire.sym} 780 610 0 0 {name=l36 sig_type=std_logic lab=nc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=MN2 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
T {1 uA unit, fingers of 10u, matched to the replica} 860 650 0 0 0.2 0.2 {}
N 780 660 800 660 {}
C {devices/lab_pin.sym} 800 660 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 740 660 700 660 {}
C {devices/lab_pin.sym} 700 660 0 0 {name=l38 sig_type=std_logic lab=SINK_GATE}
N 780 690 780 710 {}
N 780 710 780 730 {}
C {devices/lab_wire.sym} 780 710 0 0 {name=l39 sig_type=std_logic lab=ns2}
C {sg13g2_pr/rppd.sym} 780 760 0 0 {name=RN2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 820 750 0 0 0.2 0.2 {}
N 780 790 780 840 {}
N 1340 480 1340 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 560 0 0 {name=MCN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=7.02u pd=7.02u}
T {the replica's I over W/L, room at ff_hot} 1420 550 0 0 0.2 0.2 {}
N 1340 560 1360 560 {}
C {devices/lab_pin.sym} 1360 560 2 0 {name=l40 sig_type=std_logic lab=VSS}
N 1300 560 1260 560 {}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l41 sig_type=std_logic lab=SINK_CASCODE}
N 1340 590 1340 610 {}
N 1340 610 1340 630 {}
C {devices/lab_wire.sym} 1340 610 0 0 {name=l42 sig_type=std_logic lab=nc3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 660 0 0 {name=MN3 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
T {1 uA unit, fingers of 10u, matched to the replica} 1420 650 0 0 0.2 0.2 {}
N 1340 660 1360 660 {}
C {devices/lab_pin.sym} 1360 660 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 1300 660 1260 660 {}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l44 sig_type=std_logic lab=SINK_GATE}
N 1340 690 1340 710 {}
N 1340 710 1340 730 {}
C {devices/lab_wire.sym} 1340 710 0 0 {name=l45 sig_type=std_logic lab=ns3}
C {sg13g2_pr/rppd.sym} 1340 760 0 0 {name=RN3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit, 0.2 V of degeneration} 1380 750 0 0 0.2 0.2 {}
N 1340 790 1340 840 {}
N 120 840 220 840 {}
N 220 840 780 840 {}
N 780 840 1340 840 {}
C {devices/lab_pin.sym} 120 840 0 0 {name=l46 sig_type=std_logic lab=VSS}
