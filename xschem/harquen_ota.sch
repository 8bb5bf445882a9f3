v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -280 0 0 {name=p1 lab=VIP}
C {devices/ipin.sym} -700 -240 0 0 {name=p2 lab=VIN}
C {devices/opin.sym} -700 -200 0 0 {name=p3 lab=VOP}
C {devices/opin.sym} -700 -160 0 0 {name=p4 lab=VON}
C {devices/ipin.sym} -700 -120 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -700 -80 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -700 -40 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -700 0 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -700 40 0 0 {name=p9 lab=VSS}
T {Input pair and folded loads} -420 -420 0 0 0.4 0.4 {}
T {Class-A output stages with Miller compensation} -420 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
T {weak inversion, flicker and offset, matched to M2} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {1 uA fixed load, VBP unit, matched to M5} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -220 0 0 {name=M6 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
T {CMFB share of the load, short L for the CMFB pole} -80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -220 0 1 {name=M8 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {short L for the output pole, Vgs keeps M4 and M5 saturated at ff_hot} -350 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 1 {name=M10 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
T {5.5 uA sink, VBN unit x5.5, sets the supply current} -350 210 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -100 2 0 {name=C1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {Miller capacitor, GBW for DAC1 settling in T/2} -240 -120 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 2 0 {name=R1
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {nulling resistor, zero into the left half plane} -240 -20 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} -40 -160 0 0 {name=l25 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VIP}
C {devices/lab_pin.sym} 20 0 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} -180 -220 0 0 {name=l29 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} -420 -40 0 0 {name=l30 sig_type=std_logic lab=VOP}
C {devices/lab_wire.sym} -200 -50 0 0 {name=l31 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} -280 120 2 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -360 -280 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 180 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 1 {name=M2 l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
T {matched to M1} 390 60 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -220 0 1 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matched to M4} 390 -170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 1 {name=M7 l=4u w=1.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5508p ad=0.5508p ps=3.92u pd=3.92u}
T {matched to M6} 520 -330 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -220 0 0 {name=M9 l=350n w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {matched to M8} 790 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 0 {name=M11 l=20u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.87p ad=1.87p ps=11.68u pd=11.68u}
T {matched to M10} 790 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -100 2 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
T {matched to C1} 680 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 2 0 {name=R2
w=500n
l=70u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {matched to R1} 680 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 480 -160 2 0 {name=l49 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 460 0 2 0 {name=l50 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -220 2 0 {name=l52 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 620 -220 2 0 {name=l53 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 860 -40 2 0 {name=l54 sig_type=std_logic lab=VON}
C {devices/lab_wire.sym} 640 -50 2 0 {name=l55 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 720 120 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 800 -280 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 180 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M3 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {4 uA tail, VBN unit x4} 250 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 120 60 0 0 {name=l62 sig_type=std_logic lab=TAIL}
T {Output common-mode feedback} -420 280 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -260 400 0 0 {name=R3
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -180 400 0 0 {name=C3
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=R4
w=500n
l=2919u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -20 400 0 0 {name=C4
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
T {output common-mode sense, R3 matched to R4} -480 500 0 0 0.2 0.2 {}
T {lead across the sense resistor, C3 matched to C4} -480 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 340 0 0 {name=l70 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 20 340 2 0 {name=l71 sig_type=std_logic lab=VON}
C {devices/lab_wire.sym} -220 460 0 0 {name=l72 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M15 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {diode, mirrors 1:2.7 into M6 and M7 to centre the output common mode} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 1 {name=M16 l=4u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {balances M15} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=M12 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {error pair, low Vgs keeps M14 saturated, matched to M13} -300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 1 {name=M13 l=3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {error pair, matched to M12} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 680 0 0 {name=M14 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 uA error tail, VBN unit} 230 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 330 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 330 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 120 480 2 0 {name=l85 sig_type=std_logic lab=CMC}
C {devices/lab_wire.sym} 280 480 0 0 {name=l86 sig_type=std_logic lab=CMD}
C {devices/lab_pin.sym} 120 560 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 560 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 560 2 0 {name=l89 sig_type=std_logic lab=VREF}
C {devices/lab_wire.sym} 160 620 0 0 {name=l90 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 200 710 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 680 0 0 {name=l92 sig_type=std_logic lab=VBN}
N 20 -190 20 -160 {}
N 20 -160 20 -30 {}
N -100 -190 -100 -160 {}
N -100 -160 -40 -160 {}
N -40 -160 20 -160 {}
N -240 -160 -200 -160 {}
N -200 -160 -100 -160 {}
N -240 -220 -240 -160 {}
N -280 -220 -240 -220 {}
N -200 -160 -200 -130 {}
N -180 -220 -140 -220 {}
N -320 -190 -320 -40 {}
N -320 -40 -320 60 {}
N -320 60 -320 90 {}
N -420 -40 -320 -40 {}
N -200 30 -200 60 {}
N -320 60 -200 60 {}
N -200 -70 -200 -50 {}
N -200 -50 -200 -30 {}
N -360 -280 -320 -280 {}
N -320 -280 -100 -280 {}
N -100 -280 20 -280 {}
N 20 -280 220 -280 {}
N -320 -250 -320 -220 {}
N -320 -280 -320 -250 {}
N -100 -250 -100 -220 {}
N -100 -280 -100 -250 {}
N 20 -250 20 -220 {}
N 20 -280 20 -250 {}
N -360 180 -320 180 {}
N -320 180 220 180 {}
N -320 120 -320 150 {}
N -320 150 -320 180 {}
N 20 30 20 60 {}
N 20 60 120 60 {}
N 120 60 220 60 {}
N 420 -190 420 -160 {}
N 420 -160 420 -30 {}
N 540 -190 540 -160 {}
N 420 -160 480 -160 {}
N 480 -160 540 -160 {}
N 540 -160 640 -160 {}
N 640 -160 680 -160 {}
N 680 -220 680 -160 {}
N 680 -220 720 -220 {}
N 640 -160 640 -130 {}
N 580 -220 620 -220 {}
N 760 -190 760 -40 {}
N 760 -40 760 60 {}
N 760 60 760 90 {}
N 760 -40 860 -40 {}
N 640 30 640 60 {}
N 640 60 760 60 {}
N 640 -70 640 -50 {}
N 640 -50 640 -30 {}
N 220 -280 420 -280 {}
N 420 -280 540 -280 {}
N 540 -280 760 -280 {}
N 760 -280 800 -280 {}
N 760 -250 760 -220 {}
N 760 -280 760 -250 {}
N 540 -250 540 -220 {}
N 540 -280 540 -250 {}
N 420 -250 420 -220 {}
N 420 -280 420 -250 {}
N 220 180 760 180 {}
N 760 180 800 180 {}
N 760 120 760 150 {}
N 760 150 760 180 {}
N 420 30 420 60 {}
N 220 60 420 60 {}
N 220 60 220 90 {}
N 220 120 220 150 {}
N 220 150 220 180 {}
N -300 340 -260 340 {}
N -260 340 -180 340 {}
N -260 340 -260 370 {}
N -180 340 -180 370 {}
N -100 340 -20 340 {}
N -20 340 20 340 {}
N -100 340 -100 370 {}
N -20 340 -20 370 {}
N -260 430 -260 460 {}
N -180 430 -180 460 {}
N -100 430 -100 460 {}
N -20 430 -20 460 {}
N -260 460 -220 460 {}
N -220 460 -180 460 {}
N -180 460 -100 460 {}
N -100 460 -20 460 {}
N -20 460 40 460 {}
N 40 460 40 560 {}
N 40 560 80 560 {}
N 120 330 120 360 {}
N 280 330 280 360 {}
N 120 390 120 420 {}
N 120 420 120 480 {}
N 120 480 120 530 {}
N 60 360 80 360 {}
N 60 360 60 420 {}
N 60 420 120 420 {}
N 280 390 280 420 {}
N 280 420 280 480 {}
N 280 480 280 530 {}
N 320 360 340 360 {}
N 340 360 340 420 {}
N 280 420 340 420 {}
N 120 590 120 620 {}
N 120 620 160 620 {}
N 160 620 200 620 {}
N 200 620 280 620 {}
N 280 590 280 620 {}
N 200 620 200 650 {}
N 200 680 200 710 {}
