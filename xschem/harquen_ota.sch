v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VIP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VIN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VOP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VON}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VIP}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {W=40u L=4u  weak inversion, flicker and offset, matched to M2} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 440 30 2 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=40u L=4u  matched to M1} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 30 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {W=4u L=20u  4 uA tail, VBN unit x4} 910 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l13 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {W=2u L=10u  1 uA fixed load, VBP unit, matched to M5} 1330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l17 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 1700 -30 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {W=2u L=10u  matched to M4} 1750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
C {devices/lab_pin.sym} 20 290 2 0 {name=l21 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 20 230 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 260 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {W=1.62u L=4u  CMFB share of the load, short L for the CMFB pole} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M7 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
C {devices/lab_pin.sym} 440 290 2 0 {name=l25 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 440 230 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 260 0 0 {name=l27 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 440 260 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {W=1.62u L=4u  matched to M6} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M8 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 860 290 2 0 {name=l29 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 860 230 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 260 0 0 {name=l31 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 860 260 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {W=3u L=0.35u  short L for the output pole, Vgs keeps M4 and M5 saturated at ff_hot} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M9 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1280 290 2 0 {name=l33 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l35 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 1280 260 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {W=3u L=0.35u  matched to M8} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M10 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
C {devices/lab_pin.sym} 1700 230 2 0 {name=l37 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 1700 290 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 260 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {W=5.5u L=20u  5.5 uA sink, VBN unit x5.5, sets the supply current} 1750 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M11 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
C {devices/lab_pin.sym} 20 490 2 0 {name=l41 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 20 550 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 520 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {W=5.5u L=20u  matched to M10} 70 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 490 2 0 {name=l45 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 420 550 2 0 {name=l46 sig_type=std_logic lab=S1P}
T {18u x 18u  Miller capacitor, GBW for DAC1 settling in T/2} 490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 840 490 2 0 {name=l47 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 840 550 2 0 {name=l48 sig_type=std_logic lab=S1N}
T {18u x 18u  matched to C1} 910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=R1
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1260 490 2 0 {name=l49 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 1260 550 2 0 {name=l50 sig_type=std_logic lab=ZP}
T {L=70u  nulling resistor, zero into the left half plane} 1330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R2
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1680 490 2 0 {name=l51 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1680 550 2 0 {name=l52 sig_type=std_logic lab=ZN}
T {L=70u  matched to R1} 1750 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R3
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 750 2 0 {name=l53 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 0 810 2 0 {name=l54 sig_type=std_logic lab=VCM}
T {L=2919u  output common-mode sense} 70 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=R4
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 420 750 2 0 {name=l55 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 420 810 2 0 {name=l56 sig_type=std_logic lab=VCM}
T {L=2919u  matched to R3} 490 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=C3
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 840 750 2 0 {name=l57 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 840 810 2 0 {name=l58 sig_type=std_logic lab=VCM}
T {12u x 12u  lead across the sense resistor} 910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=C4
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1260 750 2 0 {name=l59 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1260 810 2 0 {name=l60 sig_type=std_logic lab=VCM}
T {12u x 12u  matched to C3} 1330 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M12 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1700 750 2 0 {name=l61 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1700 810 2 0 {name=l62 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 780 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {W=6u L=3u  error pair, low Vgs keeps M14 saturated, matched to M13} 1750 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M13 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 20 1010 2 0 {name=l65 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l66 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 1040 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {W=6u L=3u  error pair, matched to M12} 70 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M14 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 440 1010 2 0 {name=l69 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 440 1070 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 440 1040 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {W=1u L=20u  1 uA error tail, VBN unit} 490 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M15 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 860 1070 2 0 {name=l73 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 860 1010 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l75 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 860 1040 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {W=0.6u L=4u  diode, mirrors 1:2.7 into M6 and M7 to centre the output common mode} 910 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=M16 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1280 1070 2 0 {name=l77 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1280 1010 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l79 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 1280 1040 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {W=0.6u L=4u  balances M15} 1330 1000 0 0 0.2 0.2 {}
