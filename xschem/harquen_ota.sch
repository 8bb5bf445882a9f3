v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -280 0 0 {name=p1 lab=VIP}
C {devices/ipin.sym} -900 -240 0 0 {name=p2 lab=VIN}
C {devices/opin.sym} -900 -200 0 0 {name=p3 lab=VOP}
C {devices/opin.sym} -900 -160 0 0 {name=p4 lab=VON}
C {devices/ipin.sym} -900 -120 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -900 -80 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -900 -40 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -900 0 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -900 40 0 0 {name=p9 lab=VSS}
T {Input pair and loads} -520 -440 0 0 0.4 0.4 {}
T {class-A output stages with Miller compensation} -520 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
T {weak inversion, flicker and offset, matched to M2} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {1 uA fixed load, VBP unit, matched to M5} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -220 0 0 {name=M6 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
T {CMFB share of the load, short L for the CMFB pole} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -220 0 1 {name=M8 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {short L for the output pole, Vgs keeps M4 and M5 saturated at ff_hot} -450 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 1 {name=M10 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
T {5.5 uA sink, VBN unit x5.5, sets the supply current} -450 210 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -100 2 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {Miller capacitor, GBW for DAC1 settling in T/2} -290 -120 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 0 2 0 {name=R1
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {nulling resistor, zero into the left half plane} -290 -20 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} -40 -160 0 0 {name=l25 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VIP}
C {devices/lab_pin.sym} 20 0 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -210 -220 0 0 {name=l29 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} -540 -40 0 0 {name=l30 sig_type=std_logic lab=VOP}
C {devices/lab_wire.sym} -250 -50 0 0 {name=l31 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} -380 120 2 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -460 -280 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 180 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 1 {name=M2 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
T {matched to M1} 390 60 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 1 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matched to M4} 390 -170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 1 {name=M7 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
T {matched to M6} 560 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -220 0 0 {name=M9 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {matched to M8} 890 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=M11 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
T {matched to M10} 890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 690 -100 2 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {matched to C1} 730 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 690 0 2 0 {name=R2
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {matched to R1} 730 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 480 -160 2 0 {name=l49 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 460 0 2 0 {name=l50 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -220 2 0 {name=l52 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 650 -220 2 0 {name=l53 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 980 -40 2 0 {name=l54 sig_type=std_logic lab=VON}
C {devices/lab_wire.sym} 690 -50 2 0 {name=l55 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 820 120 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 900 -280 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 180 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M3 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {4 uA tail, VBN unit x4} 250 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 120 60 0 0 {name=l62 sig_type=std_logic lab=TAIL}
T {Output common-mode feedback} -620 260 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -560 400 0 0 {name=R3
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=C3
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 400 0 0 {name=R4
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -80 400 0 0 {name=C4
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
T {R3, R4: output common-mode sense, matched} -620 520 0 0 0.2 0.2 {}
T {C3, C4: lead across the sense resistor, matched} -620 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 340 0 0 {name=l70 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} -40 340 2 0 {name=l71 sig_type=std_logic lab=VON}
C {devices/lab_wire.sym} -480 460 0 0 {name=l72 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M15 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {diode, mirrors 1:2.7 into M6 and M7} 160 250 0 0 0.2 0.2 {}
T {to centre the output common mode} 160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 360 0 1 {name=M16 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {M16: balances M15} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=M12 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {error pair, low Vgs keeps M14 saturated,} -300 600 0 0 0.2 0.2 {}
T {matched to M13} -300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 560 0 1 {name=M13 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {M13: error pair, matched to M12} 440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 680 0 0 {name=M14 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 uA error tail, VBN unit} 290 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 330 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 330 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 120 480 2 0 {name=l87 sig_type=std_logic lab=CMC}
C {devices/lab_wire.sym} 360 480 0 0 {name=l88 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 120 560 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 560 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 560 2 0 {name=l91 sig_type=std_logic lab=VREF}
C {devices/lab_wire.sym} 180 620 0 0 {name=l92 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 240 710 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 680 0 0 {name=l94 sig_type=std_logic lab=VBN}
N 20 -190 20 -160 {}
N 20 -160 20 -30 {}
N -140 -190 -140 -160 {}
N -140 -160 -40 -160 {}
N -40 -160 20 -160 {}
N -300 -160 -250 -160 {}
N -250 -160 -140 -160 {}
N -300 -220 -300 -160 {}
N -380 -220 -300 -220 {}
N -250 -160 -250 -130 {}
N -210 -220 -180 -220 {}
N -420 -190 -420 -40 {}
N -420 -40 -420 60 {}
N -420 60 -420 90 {}
N -540 -40 -420 -40 {}
N -250 30 -250 60 {}
N -420 60 -250 60 {}
N -250 -70 -250 -50 {}
N -250 -50 -250 -30 {}
N -460 -280 -420 -280 {}
N -420 -280 -140 -280 {}
N -140 -280 20 -280 {}
N 20 -280 220 -280 {}
N -420 -250 -420 -220 {}
N -420 -280 -420 -250 {}
N -140 -250 -140 -220 {}
N -140 -280 -140 -250 {}
N 20 -250 20 -220 {}
N 20 -280 20 -250 {}
N -460 180 -420 180 {}
N -420 180 220 180 {}
N -420 120 -420 150 {}
N -420 150 -420 180 {}
N 20 30 20 60 {}
N 20 60 120 60 {}
N 120 60 220 60 {}
N 420 -190 420 -160 {}
N 420 -160 420 -30 {}
N 580 -190 580 -160 {}
N 420 -160 480 -160 {}
N 480 -160 580 -160 {}
N 580 -160 690 -160 {}
N 690 -160 740 -160 {}
N 740 -220 740 -160 {}
N 740 -220 820 -220 {}
N 690 -160 690 -130 {}
N 620 -220 650 -220 {}
N 860 -190 860 -40 {}
N 860 -40 860 60 {}
N 860 60 860 90 {}
N 860 -40 980 -40 {}
N 690 30 690 60 {}
N 690 60 860 60 {}
N 690 -70 690 -50 {}
N 690 -50 690 -30 {}
N 220 -280 420 -280 {}
N 420 -280 580 -280 {}
N 580 -280 860 -280 {}
N 860 -280 900 -280 {}
N 860 -250 860 -220 {}
N 860 -280 860 -250 {}
N 580 -250 580 -220 {}
N 580 -280 580 -250 {}
N 420 -250 420 -220 {}
N 420 -280 420 -250 {}
N 220 180 860 180 {}
N 860 180 900 180 {}
N 860 120 860 150 {}
N 860 150 860 180 {}
N 420 30 420 60 {}
N 220 60 420 60 {}
N 220 60 220 90 {}
N 220 120 220 150 {}
N 220 150 220 180 {}
N -600 340 -560 340 {}
N -560 340 -400 340 {}
N -560 340 -560 370 {}
N -400 340 -400 370 {}
N -240 340 -80 340 {}
N -80 340 -40 340 {}
N -240 340 -240 370 {}
N -80 340 -80 370 {}
N -560 430 -560 460 {}
N -400 430 -400 460 {}
N -240 430 -240 460 {}
N -80 430 -80 460 {}
N -560 460 -480 460 {}
N -480 460 -400 460 {}
N -400 460 -240 460 {}
N -240 460 -80 460 {}
N -80 460 40 460 {}
N 40 460 40 560 {}
N 40 560 80 560 {}
N 120 330 120 360 {}
N 360 330 360 360 {}
N 120 390 120 420 {}
N 120 420 120 480 {}
N 120 480 120 530 {}
N 60 360 80 360 {}
N 60 360 60 420 {}
N 60 420 120 420 {}
N 360 390 360 420 {}
N 360 420 360 480 {}
N 360 480 360 530 {}
N 400 360 420 360 {}
N 420 360 420 420 {}
N 360 420 420 420 {}
N 120 590 120 620 {}
N 120 620 180 620 {}
N 180 620 240 620 {}
N 240 620 360 620 {}
N 360 590 360 620 {}
N 240 620 240 650 {}
N 240 680 240 710 {}
