v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDUMP1}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=SOURCE_GATE}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=SOURCE_CASCODE}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=SINK_GATE}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=SINK_CASCODE}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
T {V-to-I master} 100 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RU1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -30 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 30 3 0 {name=l2 sig_type=std_logic lab=master_s1}
T {R1 unit, 0.2 V of degeneration} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MU1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 -30 1 0 {name=l3 sig_type=std_logic lab=master_s1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l4 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 540 30 3 0 {name=l5 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 540 0 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 0 0 0 {name=RU2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 -30 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 30 3 0 {name=l8 sig_type=std_logic lab=master_s2}
T {R1 unit, 0.2 V of degeneration} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MU2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 1380 -30 1 0 {name=l9 sig_type=std_logic lab=master_s2}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l10 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 1380 30 3 0 {name=l11 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 0 0 0 {name=RU3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 -30 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 30 3 0 {name=l14 sig_type=std_logic lab=master_s3}
T {R1 unit, 0.2 V of degeneration} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MU3 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 2220 -30 1 0 {name=l15 sig_type=std_logic lab=master_s3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l16 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 2220 30 3 0 {name=l17 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RU4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 270 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 330 3 0 {name=l20 sig_type=std_logic lab=master_s4}
T {R1 unit, 0.2 V of degeneration} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MU4 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 270 1 0 {name=l21 sig_type=std_logic lab=master_s4}
C {devices/lab_pin.sym} 500 300 0 0 {name=l22 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 540 330 3 0 {name=l23 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 540 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 300 0 0 {name=RU5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 270 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 330 3 0 {name=l26 sig_type=std_logic lab=master_s5}
T {R1 unit, 0.2 V of degeneration} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 300 0 0 {name=MU5 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 1380 270 1 0 {name=l27 sig_type=std_logic lab=master_s5}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l28 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 1380 330 3 0 {name=l29 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 1380 300 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 1420 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 300 0 0 {name=RU6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 270 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 330 3 0 {name=l32 sig_type=std_logic lab=master_s6}
T {R1 unit, 0.2 V of degeneration} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MU6 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 2220 270 1 0 {name=l33 sig_type=std_logic lab=master_s6}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l34 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 2220 330 3 0 {name=l35 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {fingers of 8u, DAC1 source unit, matched to MP1} 2260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MC0 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.7u pd=41.7u}
C {devices/lab_pin.sym} 120 570 1 0 {name=l37 sig_type=std_logic lab=master_d}
C {devices/lab_pin.sym} 80 600 0 0 {name=l38 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 120 630 3 0 {name=l39 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 120 600 2 0 {name=l40 sig_type=std_logic lab=master_d}
T {two DAC1 P cascodes, same density} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RA1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 570 1 0 {name=l41 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 520 630 3 0 {name=l42 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 600 0 0 {name=RB1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 570 1 0 {name=l43 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 630 3 0 {name=l44 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 600 0 0 {name=RA2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 570 1 0 {name=l45 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 1360 630 3 0 {name=l46 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 1420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 600 0 0 {name=RB2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 570 1 0 {name=l47 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1780 630 3 0 {name=l48 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RA3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 570 1 0 {name=l49 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 2200 630 3 0 {name=l50 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 2260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RB3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 870 1 0 {name=l51 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 100 930 3 0 {name=l52 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 900 0 0 {name=RA4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 870 1 0 {name=l53 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 520 930 3 0 {name=l54 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 900 0 0 {name=RB4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 870 1 0 {name=l55 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 930 3 0 {name=l56 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 900 0 0 {name=RA5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 870 1 0 {name=l57 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 1360 930 3 0 {name=l58 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 1420 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 900 0 0 {name=RB5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 870 1 0 {name=l59 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1780 930 3 0 {name=l60 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 900 0 0 {name=RA6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 870 1 0 {name=l61 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 2200 930 3 0 {name=l62 sig_type=std_logic lab=mid}
T {R_ref string, upper R1} 2260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=RB6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1170 1 0 {name=l63 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 100 1230 3 0 {name=l64 sig_type=std_logic lab=tap}
T {R_ref string, lower R1} 160 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RT1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1170 1 0 {name=l65 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 520 1230 3 0 {name=l66 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 580 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1200 0 0 {name=RT2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 1170 1 0 {name=l67 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 940 1230 3 0 {name=l68 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 1000 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1200 0 0 {name=RT3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 1170 1 0 {name=l69 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1360 1230 3 0 {name=l70 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 1420 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 1200 0 0 {name=RT4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 1170 1 0 {name=l71 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1780 1230 3 0 {name=l72 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1200 0 0 {name=RT5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 1170 1 0 {name=l73 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2200 1230 3 0 {name=l74 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 2260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1500 0 0 {name=RT6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1470 1 0 {name=l75 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 100 1530 3 0 {name=l76 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1500 0 0 {name=RT7 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1470 1 0 {name=l77 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 520 1530 3 0 {name=l78 sig_type=std_logic lab=VSS}
T {tap, seven R1 in parallel} 580 1540 0 0 0.2 0.2 {}
T {bias amplifier, folded cascode} 100 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=MAT l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 120 1770 1 0 {name=l79 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l80 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 120 1830 3 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1800 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {1 uA tail on the vbnc_m line} 160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MA1 l=10u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=15.3p ps=93.06u pd=93.06u}
C {devices/lab_pin.sym} 540 1770 1 0 {name=l83 sig_type=std_logic lab=fold_m}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l84 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 540 1830 3 0 {name=l85 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 540 1800 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {pair, fingers of 10u, flicker} 580 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1800 0 0 {name=MA2 l=10u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=15.3p ps=93.06u pd=93.06u}
C {devices/lab_pin.sym} 960 1770 1 0 {name=l87 sig_type=std_logic lab=fold_o}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l88 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 960 1830 3 0 {name=l89 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 960 1800 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {pair, matched to MA1} 1000 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1800 0 0 {name=RFS1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 1770 1 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1830 3 0 {name=l92 sig_type=std_logic lab=fs1}
T {one R1, 0.15 V, room at ff_hot} 1420 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1800 0 0 {name=MFS1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 1800 1770 1 0 {name=l93 sig_type=std_logic lab=fs1}
C {devices/lab_pin.sym} 1760 1800 0 0 {name=l94 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 1800 1830 3 0 {name=l95 sig_type=std_logic lab=fold_m}
C {devices/lab_pin.sym} 1800 1800 2 0 {name=l96 sig_type=std_logic lab=VDD}
T {folding source, unit geometry} 1840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1800 0 0 {name=RFS2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 1770 1 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 1830 3 0 {name=l98 sig_type=std_logic lab=fs2}
T {one R1, 0.15 V, room at ff_hot} 2260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2100 0 0 {name=MFS2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 120 2070 1 0 {name=l99 sig_type=std_logic lab=fs2}
C {devices/lab_pin.sym} 80 2100 0 0 {name=l100 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 120 2130 3 0 {name=l101 sig_type=std_logic lab=fold_o}
C {devices/lab_pin.sym} 120 2100 2 0 {name=l102 sig_type=std_logic lab=VDD}
T {folding source, matched to MFS1} 160 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=MFC1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 540 2070 1 0 {name=l103 sig_type=std_logic lab=fold_m}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l104 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 540 2130 3 0 {name=l105 sig_type=std_logic lab=mirror_g}
C {devices/lab_pin.sym} 540 2100 2 0 {name=l106 sig_type=std_logic lab=VDD}
T {folding cascode} 580 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2100 0 0 {name=MFC2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 960 2070 1 0 {name=l107 sig_type=std_logic lab=fold_o}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l108 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 960 2130 3 0 {name=l109 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 960 2100 2 0 {name=l110 sig_type=std_logic lab=VDD}
T {folding cascode, matched to MFC1} 1000 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2100 0 0 {name=MM1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1380 2070 1 0 {name=l111 sig_type=std_logic lab=mirror_g}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l112 sig_type=std_logic lab=mirror_g}
C {devices/lab_pin.sym} 1380 2130 3 0 {name=l113 sig_type=std_logic lab=mm1}
C {devices/lab_pin.sym} 1380 2100 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {small gates, mirror pole near 1 MHz} 1420 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 2100 0 0 {name=RM1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 2070 1 0 {name=l115 sig_type=std_logic lab=mm1}
C {devices/lab_pin.sym} 1780 2130 3 0 {name=l116 sig_type=std_logic lab=VSS}
T {R1, 0.05 V} 1840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2100 0 0 {name=MM2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 2070 1 0 {name=l117 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 2180 2100 0 0 {name=l118 sig_type=std_logic lab=mirror_g}
C {devices/lab_pin.sym} 2220 2130 3 0 {name=l119 sig_type=std_logic lab=mm2}
C {devices/lab_pin.sym} 2220 2100 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {matched to MM1} 2260 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2400 0 0 {name=RM2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2370 1 0 {name=l121 sig_type=std_logic lab=mm2}
C {devices/lab_pin.sym} 100 2430 3 0 {name=l122 sig_type=std_logic lab=VSS}
T {R1, 0.05 V} 160 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=CSG model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 1 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2430 3 0 {name=l124 sig_type=std_logic lab=SOURCE_GATE}
T {10 pF, master loop margin} 580 2440 0 0 0.2 0.2 {}
T {folding-source and folding-cascode gates} 100 2600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 2700 0 0 {name=RFG w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2670 1 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2730 3 0 {name=l126 sig_type=std_logic lab=fg_s}
T {R1, copy of RFS1} 160 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2700 0 0 {name=MFG l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 2670 1 0 {name=l127 sig_type=std_logic lab=fg_s}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l128 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 540 2730 3 0 {name=l129 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 540 2700 2 0 {name=l130 sig_type=std_logic lab=VDD}
T {diode copy of MFS1} 580 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2700 0 0 {name=MFGN l=20u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {devices/lab_pin.sym} 960 2670 1 0 {name=l131 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 920 2700 0 0 {name=l132 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 960 2730 3 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 2700 2 0 {name=l134 sig_type=std_logic lab=VSS}
T {0.75 uA on VBN} 1000 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 2700 0 0 {name=RFC1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 2670 1 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 2730 3 0 {name=l136 sig_type=std_logic lab=fcr1}
T {string, 0.3 V at 0.25 uA} 1420 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 2700 0 0 {name=RFC2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 2670 1 0 {name=l137 sig_type=std_logic lab=fcr1}
C {devices/lab_pin.sym} 1780 2730 3 0 {name=l138 sig_type=std_logic lab=fcr2}
T {string, 0.3 V at 0.25 uA} 1840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2700 0 0 {name=RFC3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 2670 1 0 {name=l139 sig_type=std_logic lab=fcr2}
C {devices/lab_pin.sym} 2200 2730 3 0 {name=l140 sig_type=std_logic lab=fcr3}
T {string, 0.3 V at 0.25 uA} 2260 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3000 0 0 {name=RFC4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2970 1 0 {name=l141 sig_type=std_logic lab=fcr3}
C {devices/lab_pin.sym} 100 3030 3 0 {name=l142 sig_type=std_logic lab=fcr4}
T {string, 0.3 V at 0.25 uA} 160 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3000 0 0 {name=RFC5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 2970 1 0 {name=l143 sig_type=std_logic lab=fcr4}
C {devices/lab_pin.sym} 520 3030 3 0 {name=l144 sig_type=std_logic lab=fcr5}
T {string, 0.3 V at 0.25 uA} 580 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 3000 0 0 {name=RFC6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 2970 1 0 {name=l145 sig_type=std_logic lab=fcr5}
C {devices/lab_pin.sym} 940 3030 3 0 {name=l146 sig_type=std_logic lab=fc_s}
T {string, 0.3 V at 0.25 uA} 1000 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3000 0 0 {name=MFCG l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 1380 2970 1 0 {name=l147 sig_type=std_logic lab=fc_s}
C {devices/lab_pin.sym} 1340 3000 0 0 {name=l148 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 1380 3030 3 0 {name=l149 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 1380 3000 2 0 {name=l150 sig_type=std_logic lab=VDD}
T {diode copy of MFC1 at its density} 1420 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3000 0 0 {name=MFCN l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1800 2970 1 0 {name=l151 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 1760 3000 0 0 {name=l152 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1800 3030 3 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 3000 2 0 {name=l154 sig_type=std_logic lab=VSS}
T {0.25 uA on VBN} 1840 3040 0 0 0.2 0.2 {}
T {sink replica} 100 3200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 3300 0 0 {name=RF w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 3270 1 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 3330 3 0 {name=l156 sig_type=std_logic lab=feed_s}
T {R1 unit} 160 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=MF l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 3270 1 0 {name=l157 sig_type=std_logic lab=feed_s}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l158 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 540 3330 3 0 {name=l159 sig_type=std_logic lab=feed_d}
C {devices/lab_pin.sym} 540 3300 2 0 {name=l160 sig_type=std_logic lab=VDD}
T {feed, a source unit} 580 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3300 0 0 {name=MFC l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 960 3270 1 0 {name=l161 sig_type=std_logic lab=feed_d}
C {devices/lab_pin.sym} 920 3300 0 0 {name=l162 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 960 3330 3 0 {name=l163 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 960 3300 2 0 {name=l164 sig_type=std_logic lab=feed_d}
T {cascode, feed at the master's Vds} 1000 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3300 0 0 {name=MR l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
C {devices/lab_pin.sym} 1380 3270 1 0 {name=l165 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1340 3300 0 0 {name=l166 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 1380 3330 3 0 {name=l167 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1380 3300 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {replica of the DAC1 sink unit, fingers of 10u} 1420 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3300 0 0 {name=MRT l=10u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {devices/lab_pin.sym} 1800 3270 1 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 3300 0 0 {name=l170 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1800 3330 3 0 {name=l171 sig_type=std_logic lab=rep_t}
C {devices/lab_pin.sym} 1800 3300 2 0 {name=l172 sig_type=std_logic lab=VDD}
T {0.1 uA tail on VBP, replica loop margin} 1840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3300 0 0 {name=MRA1 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 2220 3270 1 0 {name=l173 sig_type=std_logic lab=rep_t}
C {devices/lab_pin.sym} 2180 3300 0 0 {name=l174 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 2220 3330 3 0 {name=l175 sig_type=std_logic lab=rep_m}
C {devices/lab_pin.sym} 2220 3300 2 0 {name=l176 sig_type=std_logic lab=rep_t}
T {pair, bulk on source for room} 2260 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3600 0 0 {name=MRA2 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 120 3570 1 0 {name=l177 sig_type=std_logic lab=rep_t}
C {devices/lab_pin.sym} 80 3600 0 0 {name=l178 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 3630 3 0 {name=l179 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 120 3600 2 0 {name=l180 sig_type=std_logic lab=rep_t}
T {pair, matched to MRA1} 160 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MRL1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 540 3570 1 0 {name=l181 sig_type=std_logic lab=rep_m}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l182 sig_type=std_logic lab=rep_m}
C {devices/lab_pin.sym} 540 3630 3 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 3600 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {mirror, narrow so that its Vgs clears Vdsat} 580 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3600 0 0 {name=MRL2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 960 3570 1 0 {name=l185 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 920 3600 0 0 {name=l186 sig_type=std_logic lab=rep_m}
C {devices/lab_pin.sym} 960 3630 3 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 3600 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {mirror, matched to MRL1} 1000 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 3600 0 0 {name=CRC model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 3570 1 0 {name=l189 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 1360 3630 3 0 {name=l190 sig_type=std_logic lab=rep_z}
T {Miller capacitor of the replica loop} 1420 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 3600 0 0 {name=RRZ w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 3570 1 0 {name=l191 sig_type=std_logic lab=rep_z}
C {devices/lab_pin.sym} 1780 3630 3 0 {name=l192 sig_type=std_logic lab=rd}
T {R1 unit, moves the Miller zero into the left half-plane} 1840 3640 0 0 0.2 0.2 {}
T {VBN and VBP} 100 3800 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 3900 0 0 {name=RVF w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 3870 1 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 3930 3 0 {name=l194 sig_type=std_logic lab=vbn_s}
T {R1 unit} 160 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3900 0 0 {name=MVF l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
C {devices/lab_pin.sym} 540 3870 1 0 {name=l195 sig_type=std_logic lab=vbn_s}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l196 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 540 3930 3 0 {name=l197 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 3900 2 0 {name=l198 sig_type=std_logic lab=VDD}
T {VBN feed, a source unit} 580 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3900 0 0 {name=MN4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 960 3870 1 0 {name=l199 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 3900 0 0 {name=l200 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 960 3930 3 0 {name=l201 sig_type=std_logic lab=nmaster_d}
C {devices/lab_pin.sym} 960 3900 2 0 {name=l202 sig_type=std_logic lab=VSS}
T {cascode, density of the landed one} 1000 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3900 0 0 {name=MN5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1380 3870 1 0 {name=l203 sig_type=std_logic lab=nmaster_d}
C {devices/lab_pin.sym} 1340 3900 0 0 {name=l204 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1380 3930 3 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 3900 2 0 {name=l206 sig_type=std_logic lab=VSS}
T {N master, 1 uA, landed density} 1420 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3900 0 0 {name=MVS l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1800 3870 1 0 {name=l207 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1760 3900 0 0 {name=l208 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1800 3930 3 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 3900 2 0 {name=l210 sig_type=std_logic lab=VSS}
T {1 uA slave, matched to MN5} 1840 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3900 0 0 {name=MVP l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 3870 1 0 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 3900 0 0 {name=l212 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2220 3930 3 0 {name=l213 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2220 3900 2 0 {name=l214 sig_type=std_logic lab=VDD}
T {P master diode, landed density} 2260 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4200 0 0 {name=MP7 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 120 4170 1 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 4200 0 0 {name=l216 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 120 4230 3 0 {name=l217 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 120 4200 2 0 {name=l218 sig_type=std_logic lab=VDD}
T {0.5 uA slave on VBP} 160 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4200 0 0 {name=MN7 l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {devices/lab_pin.sym} 540 4170 1 0 {name=l219 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l220 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 4230 3 0 {name=l221 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 540 4200 2 0 {name=l222 sig_type=std_logic lab=VSS}
T {denser than MN4, room for MN5} 580 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4200 0 0 {name=MN8 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 960 4170 1 0 {name=l223 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 920 4200 0 0 {name=l224 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 960 4230 3 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 4200 2 0 {name=l226 sig_type=std_logic lab=VSS}
T {diode, its Vgs sets MN5 Vds} 1000 4240 0 0 0.2 0.2 {}
T {DAC1 cascode gates} 100 4400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 4500 0 0 {name=RSC1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 4470 1 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 4530 3 0 {name=l228 sig_type=std_logic lab=scr1}
T {string at 0.25 uA} 160 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4500 0 0 {name=RSC2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 4470 1 0 {name=l229 sig_type=std_logic lab=scr1}
C {devices/lab_pin.sym} 520 4530 3 0 {name=l230 sig_type=std_logic lab=scr2}
T {string at 0.25 uA} 580 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 4500 0 0 {name=RSC3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 4470 1 0 {name=l231 sig_type=std_logic lab=scr2}
C {devices/lab_pin.sym} 940 4530 3 0 {name=l232 sig_type=std_logic lab=scr3}
T {string at 0.25 uA} 1000 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 4500 0 0 {name=RSC4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 4470 1 0 {name=l233 sig_type=std_logic lab=scr3}
C {devices/lab_pin.sym} 1360 4530 3 0 {name=l234 sig_type=std_logic lab=scr4}
T {string at 0.25 uA} 1420 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 4500 0 0 {name=RSC5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 4470 1 0 {name=l235 sig_type=std_logic lab=scr4}
C {devices/lab_pin.sym} 1780 4530 3 0 {name=l236 sig_type=std_logic lab=scr5}
T {string at 0.25 uA} 1840 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 4500 0 0 {name=RSC6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 4470 1 0 {name=l237 sig_type=std_logic lab=scr5}
C {devices/lab_pin.sym} 2200 4530 3 0 {name=l238 sig_type=std_logic lab=scr6}
T {string at 0.25 uA} 2260 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 4800 0 0 {name=RSCH w=0.5u l=196.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 4770 1 0 {name=l239 sig_type=std_logic lab=scr6}
C {devices/lab_pin.sym} 100 4830 3 0 {name=l240 sig_type=std_logic lab=sc_s}
T {part unit, trims the drop} 160 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4800 0 0 {name=MSCG l=0.5u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
C {devices/lab_pin.sym} 540 4770 1 0 {name=l241 sig_type=std_logic lab=sc_s}
C {devices/lab_pin.sym} 500 4800 0 0 {name=l242 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 540 4830 3 0 {name=l243 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 540 4800 2 0 {name=l244 sig_type=std_logic lab=sc_s}
T {dense diode, its extra Vsg tracks the unit Vdsat} 580 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4800 0 0 {name=MSCN l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 960 4770 1 0 {name=l245 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 920 4800 0 0 {name=l246 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 960 4830 3 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 4800 2 0 {name=l248 sig_type=std_logic lab=VSS}
T {0.25 uA on VBN} 1000 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 4800 0 0 {name=MSKP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1380 4770 1 0 {name=l249 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 4800 0 0 {name=l250 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1380 4830 3 0 {name=l251 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 1380 4800 2 0 {name=l252 sig_type=std_logic lab=VDD}
T {0.25 uA on VBP} 1420 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 4800 0 0 {name=MSKG l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1800 4770 1 0 {name=l253 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 1760 4800 0 0 {name=l254 sig_type=std_logic lab=SINK_CASCODE}
C {devices/lab_pin.sym} 1800 4830 3 0 {name=l255 sig_type=std_logic lab=sk_s}
C {devices/lab_pin.sym} 1800 4800 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {diode, denser than the N cascodes} 1840 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 4800 0 0 {name=RSK1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 4770 1 0 {name=l257 sig_type=std_logic lab=sk_s}
C {devices/lab_pin.sym} 2200 4830 3 0 {name=l258 sig_type=std_logic lab=skr1}
T {string, 0.35 V at 0.25 uA} 2260 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 5100 0 0 {name=RSK2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 5070 1 0 {name=l259 sig_type=std_logic lab=skr1}
C {devices/lab_pin.sym} 100 5130 3 0 {name=l260 sig_type=std_logic lab=skr2}
T {string, 0.35 V at 0.25 uA} 160 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 5100 0 0 {name=RSK3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 5070 1 0 {name=l261 sig_type=std_logic lab=skr2}
C {devices/lab_pin.sym} 520 5130 3 0 {name=l262 sig_type=std_logic lab=skr3}
T {string, 0.35 V at 0.25 uA} 580 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 5100 0 0 {name=RSK4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 5070 1 0 {name=l263 sig_type=std_logic lab=skr3}
C {devices/lab_pin.sym} 940 5130 3 0 {name=l264 sig_type=std_logic lab=skr4}
T {string, 0.35 V at 0.25 uA} 1000 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 5100 0 0 {name=RSK5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 5070 1 0 {name=l265 sig_type=std_logic lab=skr4}
C {devices/lab_pin.sym} 1360 5130 3 0 {name=l266 sig_type=std_logic lab=skr5}
T {string, 0.35 V at 0.25 uA} 1420 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 5100 0 0 {name=RSK6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1780 5070 1 0 {name=l267 sig_type=std_logic lab=skr5}
C {devices/lab_pin.sym} 1780 5130 3 0 {name=l268 sig_type=std_logic lab=skr6}
T {string, 0.35 V at 0.25 uA} 1840 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 5100 0 0 {name=RSK7 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 5070 1 0 {name=l269 sig_type=std_logic lab=skr6}
C {devices/lab_pin.sym} 2200 5130 3 0 {name=l270 sig_type=std_logic lab=VSS}
T {string, 0.35 V at 0.25 uA} 2260 5140 0 0 0.2 0.2 {}
T {start-up} 100 5300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5400 0 0 {name=MS1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 120 5370 1 0 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 5400 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 5430 3 0 {name=l273 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 120 5400 2 0 {name=l274 sig_type=std_logic lab=VDD}
T {L=100u weak pull-up} 160 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5400 0 0 {name=MS2 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 540 5370 1 0 {name=l275 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 500 5400 0 0 {name=l276 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 540 5430 3 0 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 5400 2 0 {name=l278 sig_type=std_logic lab=VSS}
T {releases the kick once the master carries about half its current} 580 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5400 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 960 5370 1 0 {name=l279 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 920 5400 0 0 {name=l280 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 960 5430 3 0 {name=l281 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 5400 2 0 {name=l282 sig_type=std_logic lab=VSS}
T {weak kick, pulls SOURCE_GATE down} 1000 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5400 0 0 {name=MS4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1380 5370 1 0 {name=l283 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 1340 5400 0 0 {name=l284 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1380 5430 3 0 {name=l285 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 5400 2 0 {name=l286 sig_type=std_logic lab=VSS}
T {opens the folding sources while starting} 1420 5440 0 0 0.2 0.2 {}
T {VDUMP1 buffer, two-stage follower} 100 5600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5700 0 0 {name=MN11 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.02u pd=19.02u}
C {devices/lab_pin.sym} 120 5670 1 0 {name=l287 sig_type=std_logic lab=buf_o}
C {devices/lab_pin.sym} 80 5700 0 0 {name=l288 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 120 5730 3 0 {name=l289 sig_type=std_logic lab=buf_t}
C {devices/lab_pin.sym} 120 5700 2 0 {name=l290 sig_type=std_logic lab=VSS}
T {pair, 48 um2 for offset} 160 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5700 0 0 {name=MN12 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.02u pd=19.02u}
C {devices/lab_pin.sym} 540 5670 1 0 {name=l291 sig_type=std_logic lab=buf_m}
C {devices/lab_pin.sym} 500 5700 0 0 {name=l292 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 540 5730 3 0 {name=l293 sig_type=std_logic lab=buf_t}
C {devices/lab_pin.sym} 540 5700 2 0 {name=l294 sig_type=std_logic lab=VSS}
T {pair, matched to MN11} 580 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 5700 0 0 {name=MP10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 960 5670 1 0 {name=l295 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 5700 0 0 {name=l296 sig_type=std_logic lab=buf_m}
C {devices/lab_pin.sym} 960 5730 3 0 {name=l297 sig_type=std_logic lab=buf_m}
C {devices/lab_pin.sym} 960 5700 2 0 {name=l298 sig_type=std_logic lab=VDD}
T {L=1u  mirror pole above the crossing} 1000 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 5700 0 0 {name=MP11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1380 5670 1 0 {name=l299 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 5700 0 0 {name=l300 sig_type=std_logic lab=buf_m}
C {devices/lab_pin.sym} 1380 5730 3 0 {name=l301 sig_type=std_logic lab=buf_o}
C {devices/lab_pin.sym} 1380 5700 2 0 {name=l302 sig_type=std_logic lab=VDD}
T {matched to MP10, Vds equal} 1420 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 5700 0 0 {name=MN13 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1800 5670 1 0 {name=l303 sig_type=std_logic lab=buf_t}
C {devices/lab_pin.sym} 1760 5700 0 0 {name=l304 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 1800 5730 3 0 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 5700 2 0 {name=l306 sig_type=std_logic lab=VSS}
T {0.54 uA tail, low Vdsat line} 1840 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 5700 0 0 {name=MP12 l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.04u pd=50.04u}
C {devices/lab_pin.sym} 2220 5670 1 0 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 5700 0 0 {name=l308 sig_type=std_logic lab=buf_o}
C {devices/lab_pin.sym} 2220 5730 3 0 {name=l309 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 2220 5700 2 0 {name=l310 sig_type=std_logic lab=VDD}
T {output, fingers of MP10 at its density} 2260 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6000 0 0 {name=MN15 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 120 5970 1 0 {name=l311 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 80 6000 0 0 {name=l312 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 120 6030 3 0 {name=l313 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 6000 2 0 {name=l314 sig_type=std_logic lab=VSS}
T {1.2 uA sink, sets MP12 density} 160 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 6000 0 0 {name=R2 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 5970 1 0 {name=l315 sig_type=std_logic lab=buf_o}
C {devices/lab_pin.sym} 520 6030 3 0 {name=l316 sig_type=std_logic lab=buf_z}
T {60k nulling resistor, zero above the crossing} 580 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 6000 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 5970 1 0 {name=l317 sig_type=std_logic lab=buf_z}
C {devices/lab_pin.sym} 940 6030 3 0 {name=l318 sig_type=std_logic lab=VDUMP1}
T {Miller cap, 0.3 pF} 1000 6040 0 0 0.2 0.2 {}
