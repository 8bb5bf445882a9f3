v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=X1P}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=X1N}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=X2P}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=X2N}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=DLP}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=DLN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=DHP}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=DHN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=VBP}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VBN}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=DHN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {W=16u ng=2 L=1u  low Vgs for tail room at the x1 peak, matched to M2} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=DHP}
C {devices/lab_pin.sym} 440 30 2 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=16u ng=2 L=1u  matched to M1} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1
w=500n
l=1490u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 840 -30 2 0 {name=l9 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 840 30 2 0 {name=l10 sig_type=std_logic lab=SN}
T {L=1490u  Rdeg, Gm = 2/(Rdeg + 2/gm), trimmed to 2.5 uS} 910 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M3 l=20u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l11 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {W=20u ng=5 L=20u  1.5 uA tail, five VT units, low Vdsat} 1330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M4 l=20u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
C {devices/lab_pin.sym} 1700 -30 2 0 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {W=20u ng=5 L=20u  matched to M3} 1750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M30 l=10u w=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 290 2 0 {name=l20 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 260 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {W=0.5u L=10u  0.3 uA, VBP unit, feeds the VT line} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M31 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 230 2 0 {name=l23 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 440 290 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 260 0 0 {name=l25 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 440 260 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {W=4u L=20u  VT unit diode, near weak inversion} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M5 l=4u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=23.4u pd=23.4u}
C {devices/lab_pin.sym} 860 230 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 290 2 0 {name=l28 sig_type=std_logic lab=DHP}
C {devices/lab_pin.sym} 820 260 0 0 {name=l29 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 860 260 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {W=18u ng=9 L=4u  3 uA top source, fingers as M14} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M6 l=4u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=23.4u pd=23.4u}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 290 2 0 {name=l32 sig_type=std_logic lab=DHN}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l33 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1280 260 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {W=18u ng=9 L=4u  matched to M5} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=M7 l=350n w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.7u pd=6.7u}
C {devices/lab_pin.sym} 1700 230 2 0 {name=l35 sig_type=std_logic lab=DHP}
C {devices/lab_pin.sym} 1700 290 2 0 {name=l36 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 260 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {W=4u ng=4 L=0.35u  short cascode, tens of fF on DH so DAC2 settles in ns} 1750 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8 l=350n w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.7u pd=6.7u}
C {devices/lab_pin.sym} 20 490 2 0 {name=l39 sig_type=std_logic lab=DHN}
C {devices/lab_pin.sym} 20 550 2 0 {name=l40 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} -20 520 0 0 {name=l41 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 520 2 0 {name=l42 sig_type=std_logic lab=VDD}
T {W=4u ng=4 L=0.35u  matched to M7} 70 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 490 2 0 {name=l43 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 440 550 2 0 {name=l44 sig_type=std_logic lab=DLP}
C {devices/lab_pin.sym} 400 520 0 0 {name=l45 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 440 520 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {W=4u L=2u  short cascode, small charge on DL} 490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 490 2 0 {name=l47 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 860 550 2 0 {name=l48 sig_type=std_logic lab=DLN}
C {devices/lab_pin.sym} 820 520 0 0 {name=l49 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 860 520 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {W=4u L=2u  matched to M9} 910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M11 l=40u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
C {devices/lab_pin.sym} 1280 490 2 0 {name=l51 sig_type=std_logic lab=DLP}
C {devices/lab_pin.sym} 1280 550 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l53 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1280 520 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {W=20u ng=10 L=40u  sink, long for Rout, set by the CMFB, fingers as M28} 1330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M12 l=40u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
C {devices/lab_pin.sym} 1700 490 2 0 {name=l55 sig_type=std_logic lab=DLN}
C {devices/lab_pin.sym} 1700 550 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l57 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1700 520 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {W=20u ng=10 L=40u  matched to M11} 1750 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C1
model=cap_cmim
w=44.9u
l=44.9u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 750 2 0 {name=l59 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 0 810 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {44.9u x 44.9u  3.0 pF, with C3 gives C2 = 5 pF} 70 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 780 0 0 {name=C2
model=cap_cmim
w=44.9u
l=44.9u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 750 2 0 {name=l61 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 420 810 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {44.9u x 44.9u  matched to C1} 490 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M13 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 750 2 0 {name=l63 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 860 810 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 780 0 0 {name=l65 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 860 780 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {W=4u L=20u  one VT unit into the PL master} 910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1280 750 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 810 2 0 {name=l68 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l69 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1280 780 2 0 {name=l70 sig_type=std_logic lab=VDD}
T {W=2u L=4u  master diode, 1:9 into M5 and M6} 1330 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M15 l=20u w=250n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1700 750 2 0 {name=l71 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 810 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 780 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {W=0.25u L=20u  0.25 uA, VBN unit} 1750 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M16 l=10u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 1010 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l76 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l77 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 1040 2 0 {name=l78 sig_type=std_logic lab=VDD}
T {W=0.6u L=10u  diode, sets DHP and DHN} 70 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M17 l=10u w=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 1010 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1070 2 0 {name=l80 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l81 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 1040 2 0 {name=l82 sig_type=std_logic lab=VDD}
T {W=0.5u L=10u  0.3 uA, VBP unit} 490 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M18 l=2u w=800n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 860 1010 2 0 {name=l83 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 860 1070 2 0 {name=l84 sig_type=std_logic lab=VCR}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l85 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 860 1040 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {W=0.8u L=2u  replica of M9 at its current density} 910 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=R2
w=500n
l=1500u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1260 1010 2 0 {name=l87 sig_type=std_logic lab=VCR}
C {devices/lab_pin.sym} 1260 1070 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {L=1500u  holds DL at I*R, about 0.24 V at every corner} 1330 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1700 1010 2 0 {name=l89 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1700 1070 2 0 {name=l90 sig_type=std_logic lab=CT1}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l91 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 1700 1040 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {W=4u L=1u  sense pair, matched to M20} 1750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l93 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l94 sig_type=std_logic lab=CT1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l95 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {W=4u L=1u  sense pair} 70 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 1270 2 0 {name=l97 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 440 1330 2 0 {name=l98 sig_type=std_logic lab=CT2}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l99 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 440 1300 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {W=4u L=1u  sense pair, matched to M22} 490 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 1270 2 0 {name=l101 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 860 1330 2 0 {name=l102 sig_type=std_logic lab=CT2}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l103 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 860 1300 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {W=4u L=1u  sense pair} 910 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M23 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1280 1270 2 0 {name=l105 sig_type=std_logic lab=CT1}
C {devices/lab_pin.sym} 1280 1330 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l107 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1280 1300 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {W=2u L=20u  0.15 uA sense tail, half a VT unit} 1330 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M24 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1700 1270 2 0 {name=l109 sig_type=std_logic lab=CT2}
C {devices/lab_pin.sym} 1700 1330 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l111 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1700 1300 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {W=2u L=20u  matched to M23} 1750 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M25 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1590 2 0 {name=l114 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l115 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 20 1560 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {W=4u L=2u  diode, low Vsg for the pair's drain room} 70 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 440 1530 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1590 2 0 {name=l118 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l119 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 440 1560 2 0 {name=l120 sig_type=std_logic lab=VDD}
T {W=4u L=2u  balances M25} 490 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 1530 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1590 2 0 {name=l122 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l123 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 860 1560 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {W=4u L=2u  copies the sensed current, matched to M25} 910 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M28 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1280 1530 2 0 {name=l125 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1280 1590 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l127 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1280 1560 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {W=2u ng=1 L=40u  diode, 1:10 into M11 and M12} 1330 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1560 0 0 {name=C3
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1530 2 0 {name=l129 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 1680 1590 2 0 {name=l130 sig_type=std_logic lab=NL}
T {36u x 36u  2.0 pF feed-forward into the sinks, lifts the CMFB phase} 1750 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C4
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 2 0 {name=l131 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 0 1850 2 0 {name=l132 sig_type=std_logic lab=NL}
T {36u x 36u  matched to C3, differential cancels at NL} 70 1780 0 0 0.2 0.2 {}
