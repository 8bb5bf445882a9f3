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
T {Folded cascode} -60 -640 0 0 0.4 0.4 {}
T {Input pair and tails} 300 -260 0 0 0.4 0.4 {}
T {Common-mode feedback} 1260 -640 0 0 0.4 0.4 {}
T {Bias and cascode references} -60 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {low Vgs for tail room at the x1 peak, matched to M2} 370 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -140 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.02u pd=25.02u}
T {matched to M1} 530 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -60 0 0 {name=R1
w=500n
l=1490u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {Rdeg, Gm = 2/(Rdeg + 2/gm), trimmed to 2.5 uS} 470 -26 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=20u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {1.5 uA tail, five VT units, low Vdsat} 370 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=20u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {matched to M3} 530 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M30 l=10u w=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.3 uA, VBP unit, feeds the VT line} 50 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M31 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {VT unit diode, near weak inversion} 50 414 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M5 l=4u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
T {3 uA top source, fingers as M14} 50 -466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M6 l=4u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
T {matched to M5} 850 -466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M7 l=350n w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.7u pd=6.7u}
T {short cascode, tens of fF on DH so DAC2 settles in ns} 50 -346 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=M8 l=350n w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.7u pd=6.7u}
T {matched to M7} 850 -346 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {short cascode, small charge on DL} 50 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {matched to M9} 850 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M11 l=40u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
T {sink, long for Rout, set by the CMFB, fingers as M28} 50 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 0 {name=M12 l=40u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.74u pd=25.74u}
T {matched to M11} 850 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -140 -250 0 0 {name=C1
model=cap_cmim
w=44.9u
l=44.9u
m=1
spiceprefix=X}
T {3.0 pF, with C3 gives C2 = 5 pF} -90 -216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -250 0 0 {name=C2
model=cap_cmim
w=44.9u
l=44.9u
m=1
spiceprefix=X}
T {matched to C1} 990 -216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M13 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {one VT unit into the PL master} 450 414 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {master diode, 1:10 into M5 and M6} 450 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=M15 l=20u w=250n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
T {0.25 uA, VBN unit} 850 414 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M16 l=10u w=600n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {diode, sets DHP and DHN} 850 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M17 l=10u w=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.3 uA, VBP unit} 1250 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=M18 l=2u w=800n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {replica of M9 at its current density} 1250 414 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 500 0 0 {name=R2
w=500n
l=1500u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {holds DL at I*R, about 0.24 V at every corner} 1270 534 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {sense pair, matched to M20} 1350 -266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {sense pair} 1550 -266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {sense pair, matched to M22} 1950 -266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {sense pair} 1750 -266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=M23 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {0.15 uA sense tail, half a VT unit} 1450 -116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M24 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {matched to M23} 1850 -116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M25 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {diode, low Vsg for the pair's drain room} 1350 -466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {balances M25} 1650 -466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {copies the sensed current, matched to M25} 2050 -466 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M28 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {diode, 1:10 into M11 and M12} 2050 -116 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -300 0 0 {name=C3
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {2.0 pF feed-forward into the sinks, lifts the CMFB phase} 2250 -266 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 -300 0 0 {name=C4
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {matched to C3, differential cancels at NL} 2470 -266 0 0 0.2 0.2 {}
N 820 -410 340 -410 {lab=DHN}
N 340 -410 340 -170 {lab=DHN}
N 820 -470 820 -410 {lab=DHN}
N 340 -30 340 -110 {lab=SP}
N 420 -90 340 -90 {lab=SP}
N 340 -90 340 -110 {lab=SP}
N 20 -470 500 -470 {lab=DHP}
N 500 -470 500 -170 {lab=DHP}
N 20 -410 20 -470 {lab=DHP}
N 500 -30 500 -110 {lab=SN}
N 420 -30 500 -30 {lab=SN}
N 20 350 20 290 {lab=VT}
N -20 380 -20 350 {lab=VT}
N -20 350 20 350 {lab=VT}
N 380 380 380 350 {lab=VT}
N 380 350 20 350 {lab=VT}
N 20 -290 20 -350 {lab=X2P}
N -140 -280 20 -280 {lab=X2P}
N 20 -280 20 -290 {lab=X2P}
N 820 -290 820 -350 {lab=X2N}
N 940 -280 820 -280 {lab=X2N}
N 820 -280 820 -290 {lab=X2N}
N 20 -170 20 -230 {lab=DLP}
N 820 -170 820 -230 {lab=DLN}
N 420 290 420 350 {lab=PL}
N 380 260 380 290 {lab=PL}
N 380 290 420 290 {lab=PL}
N 820 290 820 350 {lab=VCP}
N 780 260 780 290 {lab=VCP}
N 780 290 820 290 {lab=VCP}
N 1220 350 1220 290 {lab=VCN}
N 1180 380 1180 350 {lab=VCN}
N 1180 350 1220 350 {lab=VCN}
N 1220 470 1220 410 {lab=VCR}
N 1320 -470 1320 -330 {lab=CA}
N 1280 -500 1280 -470 {lab=CA}
N 1280 -470 1320 -470 {lab=CA}
N 1420 -180 1320 -180 {lab=CT1}
N 1320 -180 1320 -270 {lab=CT1}
N 1520 -270 1420 -270 {lab=CT1}
N 1420 -270 1420 -180 {lab=CT1}
N 1720 -330 1520 -330 {lab=CB}
N 1580 -500 1520 -500 {lab=CB}
N 1520 -500 1520 -330 {lab=CB}
N 1620 -470 1580 -470 {lab=CB}
N 1580 -470 1580 -500 {lab=CB}
N 1820 -180 1920 -180 {lab=CT2}
N 1920 -180 1920 -270 {lab=CT2}
N 1720 -270 1820 -270 {lab=CT2}
N 1820 -270 1820 -180 {lab=CT2}
N 2020 -180 2020 -470 {lab=NL}
N 1980 -150 1980 -180 {lab=NL}
N 1980 -180 2020 -180 {lab=NL}
N 2200 -270 2020 -270 {lab=NL}
N 2020 -270 2020 -180 {lab=NL}
N 2420 -270 2200 -270 {lab=NL}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l1 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 340 -140 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -140 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 30 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 30 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -260 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -260 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -110 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -140 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -110 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -140 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -220 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -220 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l16 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 20 230 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 260 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 230 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 260 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 230 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 260 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 260 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 410 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 410 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 380 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 410 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 380 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 380 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 530 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -530 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -500 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -380 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -380 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 380 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 -300 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -300 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -300 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -120 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -120 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -120 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -150 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l52 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l53 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1320 -530 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -500 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -530 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -500 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -530 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -500 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 580 -410 0 0 {name=l60 sig_type=std_logic lab=DHN}
C {devices/lab_wire.sym} 340 -70 3 0 {name=l61 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 260 -470 0 0 {name=l62 sig_type=std_logic lab=DHP}
C {devices/lab_wire.sym} 500 -70 3 0 {name=l63 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 460 0 0 0 {name=l64 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 300 0 0 0 {name=l65 sig_type=std_logic lab=VT}
C {devices/lab_wire.sym} 200 350 0 0 {name=l66 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l67 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l68 sig_type=std_logic lab=PL}
C {devices/lab_wire.sym} -60 -280 0 0 {name=l69 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l70 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l71 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} 880 -280 0 0 {name=l72 sig_type=std_logic lab=X2N}
C {devices/lab_wire.sym} 20 -200 3 0 {name=l73 sig_type=std_logic lab=DLP}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l74 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l75 sig_type=std_logic lab=VCN}
C {devices/lab_wire.sym} 820 -200 3 0 {name=l76 sig_type=std_logic lab=DLN}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l77 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l78 sig_type=std_logic lab=NL}
C {devices/lab_wire.sym} 420 320 3 0 {name=l79 sig_type=std_logic lab=PL}
C {devices/lab_wire.sym} 820 320 3 0 {name=l80 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} 1220 320 3 0 {name=l81 sig_type=std_logic lab=VCN}
C {devices/lab_wire.sym} 1220 440 3 0 {name=l82 sig_type=std_logic lab=VCR}
C {devices/lab_pin.sym} 1920 -330 2 0 {name=l83 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l84 sig_type=std_logic lab=CA}
C {devices/lab_wire.sym} 1320 -400 3 0 {name=l85 sig_type=std_logic lab=CA}
C {devices/lab_wire.sym} 1370 -180 0 0 {name=l86 sig_type=std_logic lab=CT1}
C {devices/lab_pin.sym} 2200 -330 1 0 {name=l87 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l88 sig_type=std_logic lab=X2P}
C {devices/lab_wire.sym} 1620 -330 0 0 {name=l89 sig_type=std_logic lab=CB}
C {devices/lab_wire.sym} 1870 -180 0 0 {name=l90 sig_type=std_logic lab=CT2}
C {devices/lab_pin.sym} 2420 -330 1 0 {name=l91 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l92 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l93 sig_type=std_logic lab=VT}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l94 sig_type=std_logic lab=VT}
C {devices/lab_wire.sym} 2020 -330 3 0 {name=l95 sig_type=std_logic lab=NL}
