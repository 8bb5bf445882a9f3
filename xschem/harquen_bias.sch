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
T {V-to-I master} 200 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 240 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=RU1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 430 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 140 0 0 {name=l2 sig_type=std_logic lab=master_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=MU1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 400 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 200 0 0 {name=l3 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 390 200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 80 0 0 {name=RU2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 1130 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1000 140 0 0 {name=l5 sig_type=std_logic lab=master_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=MU2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 1100 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 200 0 0 {name=l6 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 1090 200 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1700 80 0 0 {name=RU3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 1830 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1700 140 0 0 {name=l8 sig_type=std_logic lab=master_s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MU3 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 1800 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l9 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 1790 200 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 80 0 0 {name=RU4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 2530 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2400 140 0 0 {name=l11 sig_type=std_logic lab=master_s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 200 0 0 {name=MU4 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 2500 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l12 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 2490 200 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3100 80 0 0 {name=RU5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 3230 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3100 140 0 0 {name=l14 sig_type=std_logic lab=master_s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 200 0 0 {name=MU5 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 3200 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 200 0 0 {name=l15 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 3190 200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3800 80 0 0 {name=RU6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.2 V of degeneration} 3930 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3800 140 0 0 {name=l17 sig_type=std_logic lab=master_s6}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 200 0 0 {name=MU6 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {DAC1 source unit} 3900 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3760 200 0 0 {name=l18 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 3890 200 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 500 280 0 0 {name=l20 sig_type=std_logic lab=master_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 360 0 0 {name=MC0 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.7u pd=41.7u}
T {two DAC1 P cascodes, same density} 400 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 360 0 0 {name=l21 sig_type=std_logic lab=SOURCE_CASCODE}
C {devices/lab_pin.sym} 240 440 0 0 {name=l22 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 240 560 0 0 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 240 700 0 0 {name=l24 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RA1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 430 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 620 0 0 {name=RB1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 430 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RA2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 1130 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 620 0 0 {name=RB2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 1130 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 500 0 0 {name=RA3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 1830 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 620 0 0 {name=RB3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 1830 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RA4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 2530 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 620 0 0 {name=RB4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 2530 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 500 0 0 {name=RA5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 3230 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 620 0 0 {name=RB5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 3230 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 500 0 0 {name=RA6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, upper R1} 3930 494 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 620 0 0 {name=RB6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_ref string, lower R1} 3930 614 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 760 0 0 {name=RT1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 430 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=RT2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 1130 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 760 0 0 {name=RT3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 1830 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 760 0 0 {name=RT4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 2530 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 760 0 0 {name=RT5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 3230 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 760 0 0 {name=RT6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 3930 754 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 760 0 0 {name=RT7 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tap, seven R1 in parallel} 4630 754 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 900 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {bias amplifier, folded cascode} 5160 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 5200 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 5260 80 0 0 {name=RFS1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.15 V, room at ff_hot} 5390 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 5260 140 0 0 {name=l27 sig_type=std_logic lab=fs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 200 0 0 {name=MFS1 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {folding source, unit geometry} 5360 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l28 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 5350 200 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 360 0 0 {name=MFC1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {folding cascode} 5360 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5220 360 0 0 {name=l30 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 5350 360 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 6180 80 0 0 {name=RFS2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.15 V, room at ff_hot} 6310 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 6180 140 0 0 {name=l32 sig_type=std_logic lab=fs2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 200 0 0 {name=MFS2 l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {matched to MFS1} 6280 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6140 200 0 0 {name=l33 sig_type=std_logic lab=vfold}
C {devices/lab_pin.sym} 6270 200 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 360 0 0 {name=MFC2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {matched to MFC1} 6280 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6140 360 0 0 {name=l35 sig_type=std_logic lab=vfc}
C {devices/lab_pin.sym} 6270 360 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 680 0 1 {name=MM1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mirror pole near 1 MHz} 5160 688 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 5170 680 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 680 0 0 {name=MM2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matched to MM1} 6280 688 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6270 680 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 5410 680 0 0 {name=l39 sig_type=std_logic lab=mirror_g}
C {devices/lab_wire.sym} 5260 735 0 0 {name=l40 sig_type=std_logic lab=mm1}
C {sg13g2_pr/rppd.sym} 5260 790 0 0 {name=RM1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1, 0.05 V} 5390 784 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 6180 735 0 0 {name=l41 sig_type=std_logic lab=mm2}
C {sg13g2_pr/rppd.sym} 6180 790 0 0 {name=RM2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1, 0.05 V} 6310 784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 400 0 0 {name=MA1 l=10u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=15.3p ps=93.06u pd=93.06u}
T {pair, long for flicker} 5660 408 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5520 400 0 0 {name=l42 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 5650 400 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 400 0 0 {name=MA2 l=10u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=15.3p ps=93.06u pd=93.06u}
T {pair, matched to MA1} 5980 408 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5840 400 0 0 {name=l44 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5970 400 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 5780 470 0 0 {name=l46 sig_type=std_logic lab=amp_t}
C {devices/lab_wire.sym} 5540 280 0 0 {name=l47 sig_type=std_logic lab=fold_m}
C {devices/lab_wire.sym} 6160 280 0 0 {name=l48 sig_type=std_logic lab=fold_o}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 560 0 0 {name=MAT l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {1 uA tail} 5820 568 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5680 560 0 0 {name=l49 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 6750 460 2 0 {name=l50 sig_type=std_logic lab=SOURCE_GATE}
C {sg13g2_pr/cap_cmim.sym} 6630 380 0 0 {name=CSG model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, master loop margin} 6760 374 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5200 900 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {folding-source and folding-cascode gates} 6930 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 6970 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 7730 80 0 0 {name=RFG w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1, copy of RFS1} 7860 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7730 140 0 0 {name=l53 sig_type=std_logic lab=fg_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 7710 200 0 0 {name=MFG l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {diode copy of MFS1} 7830 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7820 200 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7790 270 2 0 {name=l55 sig_type=std_logic lab=vfold}
C {sg13g2_pr/sg13_lv_nmos.sym} 7710 360 0 0 {name=MFGN l=20u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
T {0.75 uA on VBN} 7830 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7690 360 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rppd.sym} 7030 70 0 0 {name=RFC1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 64 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 115 0 0 {name=l57 sig_type=std_logic lab=fcr1}
C {sg13g2_pr/rppd.sym} 7030 150 0 0 {name=RFC2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 144 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 195 0 0 {name=l58 sig_type=std_logic lab=fcr2}
C {sg13g2_pr/rppd.sym} 7030 230 0 0 {name=RFC3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 224 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 275 0 0 {name=l59 sig_type=std_logic lab=fcr3}
C {sg13g2_pr/rppd.sym} 7030 310 0 0 {name=RFC4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 304 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 355 0 0 {name=l60 sig_type=std_logic lab=fcr4}
C {sg13g2_pr/rppd.sym} 7030 390 0 0 {name=RFC5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 384 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 435 0 0 {name=l61 sig_type=std_logic lab=fcr5}
C {sg13g2_pr/rppd.sym} 7030 470 0 0 {name=RFC6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.3 V at 0.25 uA} 7160 464 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 7030 540 0 0 {name=l62 sig_type=std_logic lab=fc_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 7010 580 0 0 {name=MFCG l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {diode copy of MFC1, same density} 7130 588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7120 580 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7090 650 2 0 {name=l64 sig_type=std_logic lab=vfc}
C {sg13g2_pr/sg13_lv_nmos.sym} 7010 740 0 0 {name=MFCN l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
T {0.25 uA on VBN} 7130 748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6990 740 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 6970 900 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {sink replica} 8190 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 8680 0 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 8740 80 0 0 {name=RF w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit} 8870 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 8740 140 0 0 {name=l68 sig_type=std_logic lab=feed_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 8720 200 0 0 {name=MF l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {feed, a source unit} 8840 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8700 200 0 0 {name=l69 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 8830 200 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 8740 290 0 0 {name=l71 sig_type=std_logic lab=feed_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 8720 360 0 0 {name=MFC l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {feed at the master's Vds} 8840 368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8700 360 0 0 {name=l72 sig_type=std_logic lab=SOURCE_CASCODE}
C {sg13g2_pr/sg13_lv_nmos.sym} 8720 520 0 0 {name=MR l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=8.5p ps=51.7u pd=51.7u}
T {replica of a DAC1 sink unit} 8840 528 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8700 520 0 0 {name=l73 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 8830 520 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8680 580 0 0 {name=l75 sig_type=std_logic lab=tap}
C {devices/lab_wire.sym} 8840 440 0 0 {name=l76 sig_type=std_logic lab=rd}
C {sg13g2_pr/rppd.sym} 8290 380 0 0 {name=RRZ w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Miller zero into the LHP} 8420 374 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 8290 340 0 0 {name=l77 sig_type=std_logic lab=rep_z}
C {sg13g2_pr/cap_cmim.sym} 8290 290 0 0 {name=CRC model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {Miller capacitor} 8420 284 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 8230 200 0 0 {name=l78 sig_type=std_logic lab=SINK_GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 9430 200 0 0 {name=MRT l=10u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
T {0.1 uA tail, loop margin} 9550 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9410 200 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 9510 340 0 0 {name=l80 sig_type=std_logic lab=rep_t}
C {sg13g2_pr/sg13_lv_pmos.sym} 9280 440 0 0 {name=MRA1 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {pair, bulk on source for room} 9400 448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9580 440 0 0 {name=MRA2 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {matched to MRA1} 9700 448 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9560 440 0 0 {name=l81 sig_type=std_logic lab=mid}
C {devices/lab_wire.sym} 9300 510 0 0 {name=l82 sig_type=std_logic lab=rep_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 9320 620 0 1 {name=MRL1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {narrow, Vgs clears Vdsat} 9200 628 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9580 620 0 0 {name=MRL2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {matched to MRL1} 9700 628 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9750 530 2 0 {name=l83 sig_type=std_logic lab=SINK_GATE}
C {devices/lab_pin.sym} 9240 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {VBN and VBP} 9950 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 9990 0 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 10050 80 0 0 {name=RVF w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 unit} 10180 74 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 10050 140 0 0 {name=l86 sig_type=std_logic lab=vbn_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 10030 200 0 0 {name=MVF l=10u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=75.06u pd=75.06u}
T {VBN feed, a source unit} 10150 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10010 200 0 0 {name=l87 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 10140 200 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10030 380 0 0 {name=MN4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {cascode, landed density} 10150 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10010 380 0 0 {name=l89 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 10140 380 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 10050 455 0 0 {name=l91 sig_type=std_logic lab=nmaster_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 10070 500 0 1 {name=MN5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {N master, 1 uA} 9950 508 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 9960 500 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 10280 300 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 200 0 0 {name=MVP l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {P master diode} 10520 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 380 0 0 {name=MVS l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 uA, matched to MN5} 10520 388 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 10650 290 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 10730 200 0 0 {name=MP7 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {0.5 uA on VBP} 10850 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10810 300 2 0 {name=l95 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 10730 380 0 0 {name=MN7 l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
T {denser than MN4, room for MN5} 10850 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10840 380 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10810 450 2 0 {name=l97 sig_type=std_logic lab=vbnc_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 10730 520 0 0 {name=MN8 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {its Vgs sets MN5 Vds} 10850 528 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 9990 900 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {DAC1 cascode gates} 11050 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 11090 0 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 11150 70 0 0 {name=RSC1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 64 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 115 0 0 {name=l100 sig_type=std_logic lab=scr1}
C {sg13g2_pr/rppd.sym} 11150 150 0 0 {name=RSC2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 144 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 195 0 0 {name=l101 sig_type=std_logic lab=scr2}
C {sg13g2_pr/rppd.sym} 11150 230 0 0 {name=RSC3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 224 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 275 0 0 {name=l102 sig_type=std_logic lab=scr3}
C {sg13g2_pr/rppd.sym} 11150 310 0 0 {name=RSC4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 304 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 355 0 0 {name=l103 sig_type=std_logic lab=scr4}
C {sg13g2_pr/rppd.sym} 11150 390 0 0 {name=RSC5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 384 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 435 0 0 {name=l104 sig_type=std_logic lab=scr5}
C {sg13g2_pr/rppd.sym} 11150 470 0 0 {name=RSC6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string at 0.25 uA} 11280 464 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 515 0 0 {name=l105 sig_type=std_logic lab=scr6}
C {sg13g2_pr/rppd.sym} 11150 550 0 0 {name=RSCH w=0.5u l=196.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {part unit, trims the drop} 11280 544 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11150 605 0 0 {name=l106 sig_type=std_logic lab=sc_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 11130 660 0 0 {name=MSCG l=0.5u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
T {dense diode, Vsg tracks Vdsat} 11250 668 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 11210 740 2 0 {name=l107 sig_type=std_logic lab=SOURCE_CASCODE}
C {sg13g2_pr/sg13_lv_nmos.sym} 11130 820 0 0 {name=MSCN l=20u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
T {0.25 uA on VBN} 11250 828 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 11110 820 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 11830 120 0 0 {name=MSKP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.25 uA on VBP} 11950 128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 11810 120 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 11910 190 2 0 {name=l110 sig_type=std_logic lab=SINK_CASCODE}
C {sg13g2_pr/sg13_lv_nmos.sym} 11830 260 0 0 {name=MSKG l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {diode, denser than N cascodes} 11950 268 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 11940 260 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 11850 305 0 0 {name=l112 sig_type=std_logic lab=sk_s}
C {sg13g2_pr/rppd.sym} 11850 340 0 0 {name=RSK1 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 334 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 385 0 0 {name=l113 sig_type=std_logic lab=skr1}
C {sg13g2_pr/rppd.sym} 11850 420 0 0 {name=RSK2 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 414 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 465 0 0 {name=l114 sig_type=std_logic lab=skr2}
C {sg13g2_pr/rppd.sym} 11850 500 0 0 {name=RSK3 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 494 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 545 0 0 {name=l115 sig_type=std_logic lab=skr3}
C {sg13g2_pr/rppd.sym} 11850 580 0 0 {name=RSK4 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 574 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 625 0 0 {name=l116 sig_type=std_logic lab=skr4}
C {sg13g2_pr/rppd.sym} 11850 660 0 0 {name=RSK5 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 654 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 705 0 0 {name=l117 sig_type=std_logic lab=skr5}
C {sg13g2_pr/rppd.sym} 11850 740 0 0 {name=RSK6 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 734 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 11850 785 0 0 {name=l118 sig_type=std_logic lab=skr6}
C {sg13g2_pr/rppd.sym} 11850 820 0 0 {name=RSK7 w=0.5u l=393.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V at 0.25 uA} 11980 814 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 11090 900 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {VDUMP1 buffer, two-stage follower} 12550 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 12590 0 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 12670 200 0 1 {name=MP10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {mirror pole above the crossing} 12550 208 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 12650 320 0 0 {name=l121 sig_type=std_logic lab=buf_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 12630 380 0 0 {name=MN12 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.02u pd=19.02u}
T {pair, matched to MN11} 12750 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 12610 380 0 0 {name=l122 sig_type=std_logic lab=VDUMP1}
C {devices/lab_pin.sym} 12740 380 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 12950 200 0 0 {name=MP11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {matched to MP10, Vds equal} 13070 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12950 380 0 0 {name=MN11 l=4u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.02u pd=19.02u}
T {pair, 48 um2 for offset} 13070 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 12930 380 0 0 {name=l124 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 13060 380 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 12870 470 0 0 {name=l126 sig_type=std_logic lab=buf_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 12790 560 0 0 {name=MN13 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {0.54 uA tail, low Vdsat line} 12910 568 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 12770 560 0 0 {name=l127 sig_type=std_logic lab=vbnc_m}
C {devices/lab_wire.sym} 13090 290 0 0 {name=l128 sig_type=std_logic lab=buf_o}
C {sg13g2_pr/rppd.sym} 13240 350 0 0 {name=R2 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling, zero above the crossing} 13370 344 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 13240 400 0 0 {name=l129 sig_type=std_logic lab=buf_z}
C {sg13g2_pr/cap_cmim.sym} 13240 440 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {Miller capacitor, 0.3 pF} 13370 434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13550 200 0 0 {name=MP12 l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.04u pd=50.04u}
T {output, MP10 density} 13670 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 13690 500 2 0 {name=l130 sig_type=std_logic lab=VDUMP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 13550 620 0 0 {name=MN15 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {1.2 uA sink, sets MP12 density} 13670 628 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 13530 620 0 0 {name=l131 sig_type=std_logic lab=vbnc_m}
C {devices/lab_pin.sym} 12750 900 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {start-up} 14020 -150 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 14260 0 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 14140 300 0 1 {name=MS4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {kick on the folding-source gate} 14020 308 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 14060 230 0 0 {name=l134 sig_type=std_logic lab=vfold}
C {sg13g2_pr/sg13_lv_pmos.sym} 14300 200 0 0 {name=MS1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {weak pull-up} 14420 208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14280 200 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 14300 380 0 0 {name=MS2 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {releases the kick at half current} 14420 388 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14280 380 0 0 {name=l136 sig_type=std_logic lab=rref}
C {devices/lab_wire.sym} 14300 300 0 0 {name=l137 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 14650 300 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {kick on SOURCE_GATE} 14770 308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14730 230 2 0 {name=l138 sig_type=std_logic lab=SOURCE_GATE}
C {devices/lab_pin.sym} 14060 900 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 240 0 300 0 {}
N 300 0 1000 0 {}
N 1000 0 1700 0 {}
N 1700 0 2400 0 {}
N 2400 0 3100 0 {}
N 3100 0 3800 0 {}
N 300 0 300 50 {}
N 300 110 300 140 {}
N 300 140 300 170 {}
N 300 200 390 200 {}
N 300 230 300 280 {}
N 1000 0 1000 50 {}
N 1000 110 1000 140 {}
N 1000 140 1000 170 {}
N 1000 200 1090 200 {}
N 1000 230 1000 280 {}
N 1700 0 1700 50 {}
N 1700 110 1700 140 {}
N 1700 140 1700 170 {}
N 1700 200 1790 200 {}
N 1700 230 1700 280 {}
N 2400 0 2400 50 {}
N 2400 110 2400 140 {}
N 2400 140 2400 170 {}
N 2400 200 2490 200 {}
N 2400 230 2400 280 {}
N 3100 0 3100 50 {}
N 3100 110 3100 140 {}
N 3100 140 3100 170 {}
N 3100 200 3190 200 {}
N 3100 230 3100 280 {}
N 3800 0 3800 50 {}
N 3800 110 3800 140 {}
N 3800 140 3800 170 {}
N 3800 200 3890 200 {}
N 3800 230 3800 280 {}
N 300 280 500 280 {}
N 500 280 1000 280 {}
N 1000 280 1700 280 {}
N 1700 280 2400 280 {}
N 2400 280 3100 280 {}
N 3100 280 3800 280 {}
N 300 280 300 310 {}
N 300 310 300 330 {}
N 300 360 390 360 {}
N 390 310 390 360 {}
N 300 310 390 310 {}
N 300 390 300 440 {}
N 240 440 300 440 {}
N 300 440 1000 440 {}
N 1000 440 1700 440 {}
N 1700 440 2400 440 {}
N 2400 440 3100 440 {}
N 3100 440 3800 440 {}
N 240 560 300 560 {}
N 300 560 1000 560 {}
N 1000 560 1700 560 {}
N 1700 560 2400 560 {}
N 2400 560 3100 560 {}
N 3100 560 3800 560 {}
N 240 700 300 700 {}
N 300 700 1000 700 {}
N 1000 700 1700 700 {}
N 1700 700 2400 700 {}
N 2400 700 3100 700 {}
N 3100 700 3800 700 {}
N 3800 700 4500 700 {}
N 300 440 300 470 {}
N 300 530 300 560 {}
N 300 560 300 590 {}
N 300 650 300 700 {}
N 1000 440 1000 470 {}
N 1000 530 1000 560 {}
N 1000 560 1000 590 {}
N 1000 650 1000 700 {}
N 1700 440 1700 470 {}
N 1700 530 1700 560 {}
N 1700 560 1700 590 {}
N 1700 650 1700 700 {}
N 2400 440 2400 470 {}
N 2400 530 2400 560 {}
N 2400 560 2400 590 {}
N 2400 650 2400 700 {}
N 3100 440 3100 470 {}
N 3100 530 3100 560 {}
N 3100 560 3100 590 {}
N 3100 650 3100 700 {}
N 3800 440 3800 470 {}
N 3800 530 3800 560 {}
N 3800 560 3800 590 {}
N 3800 650 3800 700 {}
N 300 700 300 730 {}
N 300 790 300 900 {}
N 1000 700 1000 730 {}
N 1000 790 1000 900 {}
N 1700 700 1700 730 {}
N 1700 790 1700 900 {}
N 2400 700 2400 730 {}
N 2400 790 2400 900 {}
N 3100 700 3100 730 {}
N 3100 790 3100 900 {}
N 3800 700 3800 730 {}
N 3800 790 3800 900 {}
N 4500 700 4500 730 {}
N 4500 790 4500 900 {}
N 240 900 300 900 {}
N 300 900 1000 900 {}
N 1000 900 1700 900 {}
N 1700 900 2400 900 {}
N 2400 900 3100 900 {}
N 3100 900 3800 900 {}
N 3800 900 4500 900 {}
N 5200 0 5260 0 {}
N 5260 0 6180 0 {}
N 6180 0 6630 0 {}
N 5260 0 5260 50 {}
N 5260 110 5260 140 {}
N 5260 140 5260 170 {}
N 5260 200 5350 200 {}
N 5260 230 5260 280 {}
N 5260 280 5260 330 {}
N 5260 360 5350 360 {}
N 6180 0 6180 50 {}
N 6180 110 6180 140 {}
N 6180 140 6180 170 {}
N 6180 200 6270 200 {}
N 6180 230 6180 280 {}
N 6180 280 6180 330 {}
N 6180 360 6270 360 {}
N 5260 390 5260 600 {}
N 5260 600 5260 650 {}
N 5300 600 5300 680 {}
N 5260 600 5300 600 {}
N 5170 680 5260 680 {}
N 6180 390 6180 460 {}
N 6180 460 6180 650 {}
N 6180 680 6270 680 {}
N 5300 680 5410 680 {}
N 5410 680 6140 680 {}
N 5260 710 5260 735 {}
N 5260 735 5260 760 {}
N 5260 820 5260 900 {}
N 6180 710 6180 735 {}
N 6180 735 6180 760 {}
N 6180 820 6180 900 {}
N 5560 280 5560 370 {}
N 5260 280 5540 280 {}
N 5540 280 5560 280 {}
N 5560 400 5650 400 {}
N 5560 430 5560 470 {}
N 5880 280 5880 370 {}
N 5880 280 6160 280 {}
N 6160 280 6180 280 {}
N 5880 400 5970 400 {}
N 5880 430 5880 470 {}
N 5560 470 5720 470 {}
N 5720 470 5780 470 {}
N 5780 470 5880 470 {}
N 5720 470 5720 530 {}
N 5720 560 5810 560 {}
N 5810 560 5810 610 {}
N 5720 610 5810 610 {}
N 5720 590 5720 610 {}
N 5720 610 5720 900 {}
N 6180 460 6630 460 {}
N 6630 460 6750 460 {}
N 6630 0 6630 350 {}
N 6630 410 6630 460 {}
N 5200 900 5260 900 {}
N 5260 900 5720 900 {}
N 5720 900 6180 900 {}
N 6970 0 7030 0 {}
N 7030 0 7730 0 {}
N 7730 0 7730 50 {}
N 7730 110 7730 140 {}
N 7730 140 7730 170 {}
N 7690 200 7690 270 {}
N 7690 270 7730 270 {}
N 7730 200 7820 200 {}
N 7730 230 7730 270 {}
N 7730 270 7730 330 {}
N 7730 270 7790 270 {}
N 7730 360 7820 360 {}
N 7820 360 7820 410 {}
N 7730 410 7820 410 {}
N 7730 390 7730 410 {}
N 7730 410 7730 900 {}
N 7030 0 7030 40 {}
N 7030 100 7030 115 {}
N 7030 115 7030 120 {}
N 7030 180 7030 195 {}
N 7030 195 7030 200 {}
N 7030 260 7030 275 {}
N 7030 275 7030 280 {}
N 7030 340 7030 355 {}
N 7030 355 7030 360 {}
N 7030 420 7030 435 {}
N 7030 435 7030 440 {}
N 7030 500 7030 520 {}
N 7030 520 7030 540 {}
N 7030 540 7030 550 {}
N 6990 580 6990 650 {}
N 6990 650 7030 650 {}
N 7030 580 7120 580 {}
N 7030 610 7030 650 {}
N 7030 650 7030 710 {}
N 7030 650 7090 650 {}
N 7030 740 7120 740 {}
N 7120 740 7120 790 {}
N 7030 790 7120 790 {}
N 7030 770 7030 790 {}
N 7030 790 7030 900 {}
N 6970 900 7030 900 {}
N 7030 900 7730 900 {}
N 8680 0 8740 0 {}
N 8740 0 9450 0 {}
N 8740 0 8740 50 {}
N 8740 110 8740 140 {}
N 8740 140 8740 170 {}
N 8740 200 8830 200 {}
N 8740 230 8740 290 {}
N 8740 290 8740 310 {}
N 8740 310 8740 330 {}
N 8740 360 8830 360 {}
N 8830 310 8830 360 {}
N 8740 310 8830 310 {}
N 8740 390 8740 440 {}
N 8740 440 8740 490 {}
N 8740 520 8830 520 {}
N 8740 550 8740 580 {}
N 8680 580 8740 580 {}
N 8290 440 8740 440 {}
N 8740 440 8840 440 {}
N 8840 440 9260 440 {}
N 8290 410 8290 440 {}
N 8290 320 8290 340 {}
N 8290 340 8290 350 {}
N 8290 200 8290 260 {}
N 8230 200 8290 200 {}
N 9450 0 9450 150 {}
N 9450 150 9450 170 {}
N 9450 200 9540 200 {}
N 9540 150 9540 200 {}
N 9450 150 9540 150 {}
N 9450 230 9450 340 {}
N 9300 340 9450 340 {}
N 9450 340 9510 340 {}
N 9510 340 9600 340 {}
N 9300 340 9300 390 {}
N 9300 390 9300 410 {}
N 9600 340 9600 390 {}
N 9600 390 9600 410 {}
N 9300 440 9390 440 {}
N 9390 390 9390 440 {}
N 9300 390 9390 390 {}
N 9600 440 9690 440 {}
N 9690 390 9690 440 {}
N 9600 390 9690 390 {}
N 9300 470 9300 510 {}
N 9300 510 9300 540 {}
N 9300 540 9300 590 {}
N 9600 470 9600 530 {}
N 9600 530 9600 590 {}
N 9340 540 9340 620 {}
N 9300 540 9340 540 {}
N 9210 620 9300 620 {}
N 9210 620 9210 670 {}
N 9210 670 9300 670 {}
N 9600 620 9690 620 {}
N 9690 620 9690 670 {}
N 9600 670 9690 670 {}
N 9340 620 9560 620 {}
N 9600 530 9750 530 {}
N 9300 650 9300 670 {}
N 9300 670 9300 900 {}
N 9600 650 9600 670 {}
N 9600 670 9600 900 {}
N 9240 900 9300 900 {}
N 9300 900 9600 900 {}
N 9990 0 10050 0 {}
N 10050 0 10420 0 {}
N 10420 0 10750 0 {}
N 10050 0 10050 50 {}
N 10050 110 10050 140 {}
N 10050 140 10050 170 {}
N 10050 200 10140 200 {}
N 10050 230 10050 300 {}
N 10050 300 10050 350 {}
N 10050 380 10140 380 {}
N 10050 410 10050 455 {}
N 10050 455 10050 470 {}
N 9960 500 10050 500 {}
N 10050 530 10050 900 {}
N 10050 300 10280 300 {}
N 10280 300 10300 300 {}
N 10300 300 10300 380 {}
N 10300 380 10300 500 {}
N 10090 500 10300 500 {}
N 10300 380 10380 380 {}
N 10420 0 10420 150 {}
N 10420 150 10420 170 {}
N 10420 200 10510 200 {}
N 10510 150 10510 200 {}
N 10420 150 10510 150 {}
N 10380 200 10380 270 {}
N 10380 270 10420 270 {}
N 10420 230 10420 270 {}
N 10420 270 10420 290 {}
N 10420 290 10420 350 {}
N 10420 380 10510 380 {}
N 10510 380 10510 430 {}
N 10420 430 10510 430 {}
N 10420 410 10420 430 {}
N 10420 430 10420 900 {}
N 10420 290 10650 290 {}
N 10650 290 10670 290 {}
N 10670 200 10670 290 {}
N 10670 200 10710 200 {}
N 10750 0 10750 150 {}
N 10750 150 10750 170 {}
N 10750 200 10840 200 {}
N 10840 150 10840 200 {}
N 10750 150 10840 150 {}
N 10750 230 10750 300 {}
N 10750 300 10750 320 {}
N 10750 320 10750 350 {}
N 10750 300 10810 300 {}
N 10710 320 10710 380 {}
N 10710 320 10750 320 {}
N 10750 380 10840 380 {}
N 10750 410 10750 450 {}
N 10750 450 10750 490 {}
N 10750 450 10810 450 {}
N 10710 450 10710 520 {}
N 10710 450 10750 450 {}
N 10750 520 10840 520 {}
N 10840 520 10840 570 {}
N 10750 570 10840 570 {}
N 10750 550 10750 570 {}
N 10750 570 10750 900 {}
N 9990 900 10050 900 {}
N 10050 900 10420 900 {}
N 10420 900 10750 900 {}
N 11090 0 11150 0 {}
N 11150 0 11850 0 {}
N 11150 0 11150 40 {}
N 11150 100 11150 115 {}
N 11150 115 11150 120 {}
N 11150 180 11150 195 {}
N 11150 195 11150 200 {}
N 11150 260 11150 275 {}
N 11150 275 11150 280 {}
N 11150 340 11150 355 {}
N 11150 355 11150 360 {}
N 11150 420 11150 435 {}
N 11150 435 11150 440 {}
N 11150 500 11150 515 {}
N 11150 515 11150 520 {}
N 11150 580 11150 600 {}
N 11150 600 11150 605 {}
N 11150 605 11150 610 {}
N 11150 610 11150 630 {}
N 11150 660 11240 660 {}
N 11240 610 11240 660 {}
N 11150 610 11240 610 {}
N 11110 660 11110 740 {}
N 11110 740 11150 740 {}
N 11150 690 11150 740 {}
N 11150 740 11150 790 {}
N 11150 740 11210 740 {}
N 11150 820 11240 820 {}
N 11240 820 11240 870 {}
N 11150 870 11240 870 {}
N 11150 850 11150 870 {}
N 11150 870 11150 900 {}
N 11850 0 11850 70 {}
N 11850 70 11850 90 {}
N 11850 120 11940 120 {}
N 11940 70 11940 120 {}
N 11850 70 11940 70 {}
N 11850 150 11850 190 {}
N 11850 190 11850 230 {}
N 11850 190 11910 190 {}
N 11810 190 11810 260 {}
N 11810 190 11850 190 {}
N 11850 260 11940 260 {}
N 11850 290 11850 305 {}
N 11850 305 11850 310 {}
N 11850 370 11850 385 {}
N 11850 385 11850 390 {}
N 11850 450 11850 465 {}
N 11850 465 11850 470 {}
N 11850 530 11850 545 {}
N 11850 545 11850 550 {}
N 11850 610 11850 625 {}
N 11850 625 11850 630 {}
N 11850 690 11850 705 {}
N 11850 705 11850 710 {}
N 11850 770 11850 785 {}
N 11850 785 11850 790 {}
N 11850 850 11850 900 {}
N 11090 900 11150 900 {}
N 11150 900 11850 900 {}
N 12590 0 12650 0 {}
N 12650 0 12970 0 {}
N 12970 0 13570 0 {}
N 12650 0 12650 150 {}
N 12650 150 12650 170 {}
N 12560 200 12650 200 {}
N 12560 150 12560 200 {}
N 12560 150 12650 150 {}
N 12690 200 12690 270 {}
N 12650 270 12690 270 {}
N 12650 230 12650 270 {}
N 12650 270 12650 320 {}
N 12650 320 12650 350 {}
N 12690 200 12930 200 {}
N 12650 380 12740 380 {}
N 12970 0 12970 150 {}
N 12970 150 12970 170 {}
N 12970 200 13060 200 {}
N 13060 150 13060 200 {}
N 12970 150 13060 150 {}
N 12970 230 12970 290 {}
N 12970 290 12970 350 {}
N 12970 380 13060 380 {}
N 12650 410 12650 470 {}
N 12970 410 12970 470 {}
N 12650 470 12810 470 {}
N 12810 470 12870 470 {}
N 12870 470 12970 470 {}
N 12810 470 12810 530 {}
N 12810 560 12900 560 {}
N 12900 560 12900 610 {}
N 12810 610 12900 610 {}
N 12810 590 12810 610 {}
N 12810 610 12810 900 {}
N 12970 290 13090 290 {}
N 13090 290 13240 290 {}
N 13240 290 13490 290 {}
N 13490 200 13490 290 {}
N 13490 200 13530 200 {}
N 13240 290 13240 320 {}
N 13240 380 13240 400 {}
N 13240 400 13240 410 {}
N 13240 470 13240 500 {}
N 13240 500 13570 500 {}
N 13570 0 13570 150 {}
N 13570 150 13570 170 {}
N 13570 200 13660 200 {}
N 13660 150 13660 200 {}
N 13570 150 13660 150 {}
N 13570 230 13570 500 {}
N 13570 500 13570 590 {}
N 13570 500 13690 500 {}
N 13570 620 13660 620 {}
N 13660 620 13660 670 {}
N 13570 670 13660 670 {}
N 13570 650 13570 670 {}
N 13570 670 13570 900 {}
N 12750 900 12810 900 {}
N 12810 900 13570 900 {}
N 14260 0 14320 0 {}
N 14120 230 14120 270 {}
N 14060 230 14120 230 {}
N 14030 300 14120 300 {}
N 14030 300 14030 350 {}
N 14030 350 14120 350 {}
N 14120 330 14120 350 {}
N 14120 350 14120 900 {}
N 14320 0 14320 150 {}
N 14320 150 14320 170 {}
N 14320 200 14410 200 {}
N 14410 150 14410 200 {}
N 14320 150 14410 150 {}
N 14320 230 14320 300 {}
N 14320 300 14320 350 {}
N 14320 380 14410 380 {}
N 14410 380 14410 430 {}
N 14320 430 14410 430 {}
N 14320 410 14320 430 {}
N 14320 430 14320 900 {}
N 14160 300 14300 300 {}
N 14300 300 14320 300 {}
N 14320 300 14630 300 {}
N 14670 230 14670 270 {}
N 14670 230 14730 230 {}
N 14670 300 14760 300 {}
N 14760 300 14760 350 {}
N 14670 350 14760 350 {}
N 14670 330 14670 350 {}
N 14670 350 14670 900 {}
N 14060 900 14120 900 {}
N 14120 900 14320 900 {}
N 14320 900 14670 900 {}
