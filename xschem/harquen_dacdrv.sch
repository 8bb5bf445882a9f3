v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=Q}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=QB}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=CKQ}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=P_DUMP}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=P_ONE}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=P_ZERO}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=N_DUMP}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=N_ONE}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=N_ZERO}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=VSS}
T {Clock buffers and delay line} -60 -120 0 0 0.4 0.4 {}
T {Non-overlap and dump decode} -60 480 0 0 0.4 0.4 {}
T {Bit latch and switch drivers} -60 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {min size  clock input} 50 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {min size  clock input} 50 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {min size  early clock} 250 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {min size  early clock} 250 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {min size  quantizer clock} 450 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {min size  quantizer clock} 450 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MND1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 650 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 650 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MND2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 850 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 850 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MND3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 1050 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPD3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 1050 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MND4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 1250 194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {long L  sets the overlap} 1250 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP4a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
T {either clock high} 50 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP4b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
T {either clock high} 50 734 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {either clock high} 50 894 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 860 0 0 {name=MN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {either clock high} 190 894 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {pulse enable} 450 794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {pulse enable} 450 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP6a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {dump on unless both high} 1250 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=MP6b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {dump on unless both high} 1390 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=MN6a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {dump on unless both high} 1250 794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MN6b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {dump on unless both high} 1250 894 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {P dump drive} 1650 794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {P dump drive} 1650 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP8a l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
T {latch open only after E falls} 650 634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MP8b l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
T {latch open only after E falls} 650 734 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP8c l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
T {latch open only after E falls} 650 834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MN8a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {latch open only after E falls} 650 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 960 0 0 {name=MN8b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {latch open only after E falls} 790 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MN8c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {latch open only after E falls} 930 994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP9a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {latch set} 50 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1200 0 0 {name=MP9b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {latch set} 190 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MN9a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {latch set} 50 1394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MN9b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {latch set} 50 1494 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP10a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {latch reset} 50 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1800 0 0 {name=MP10b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {latch reset} 190 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MN10a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {latch reset} 50 1994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MN10b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {latch reset} 50 2094 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP11a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {held bit} 550 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MP11b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {held bit} 690 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1360 0 0 {name=MN11a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {held bit} 550 1394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1460 0 0 {name=MN11b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {held bit} 550 1494 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MP12a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {held bit} 550 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MP12b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {held bit} 690 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1960 0 0 {name=MN12a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {held bit} 550 1994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 0 {name=MN12b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {held bit} 550 2094 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP13a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {P drive, bit 1} 1050 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1200 0 0 {name=MP13b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {P drive, bit 1} 1190 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1360 0 0 {name=MN13a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {P drive, bit 1} 1050 1394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=MN13b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {P drive, bit 1} 1050 1494 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MP14a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {P drive, bit 0} 1050 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1800 0 0 {name=MP14b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {P drive, bit 0} 1190 1834 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1960 0 0 {name=MN14a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {P drive, bit 0} 1050 1994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2060 0 0 {name=MN14b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {P drive, bit 0} 1050 2094 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {N drive, bit 1} 1450 1394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MP15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N drive, bit 1} 1450 1234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1960 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {N drive, bit 0} 1450 1994 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MP16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N drive, bit 0} 1450 1834 0 0 0.2 0.2 {}
N 20 30 20 130 {lab=CKB}
N 180 160 180 130 {lab=CKB}
N 180 130 20 130 {lab=CKB}
N 180 0 180 160 {lab=CKB}
N -20 0 -20 160 {lab=CLK}
N 220 30 220 130 {lab=CK1}
N 380 160 380 130 {lab=CK1}
N 380 130 220 130 {lab=CK1}
N 380 0 380 160 {lab=CK1}
N 420 30 420 130 {lab=CKQ}
N 620 30 620 130 {lab=DL1}
N 780 160 780 130 {lab=DL1}
N 780 130 620 130 {lab=DL1}
N 780 0 780 160 {lab=DL1}
N 820 30 820 130 {lab=DL2}
N 980 160 980 130 {lab=DL2}
N 980 130 820 130 {lab=DL2}
N 980 0 980 160 {lab=DL2}
N 1020 30 1020 130 {lab=DL3}
N 1180 160 1180 130 {lab=DL3}
N 1180 130 1020 130 {lab=DL3}
N 1180 0 1180 160 {lab=DL3}
N 1220 30 1220 130 {lab=CK2}
N 20 670 20 630 {lab=4_p1}
N 20 830 20 730 {lab=EB}
N 160 830 20 830 {lab=EB}
N 380 760 160 760 {lab=EB}
N 160 760 160 830 {lab=EB}
N 380 600 380 760 {lab=EB}
N 420 630 420 730 {lab=E}
N 580 800 580 730 {lab=E}
N 580 730 420 730 {lab=E}
N 1220 730 1220 630 {lab=N_DUMP}
N 1360 630 1220 630 {lab=N_DUMP}
N 1580 600 1580 630 {lab=N_DUMP}
N 1580 630 1360 630 {lab=N_DUMP}
N 1580 760 1580 600 {lab=N_DUMP}
N 1220 830 1220 790 {lab=6_n1}
N 1620 630 1620 730 {lab=P_DUMP}
N 620 670 620 630 {lab=8_p1}
N 620 770 620 730 {lab=8_p2}
N 620 930 620 830 {lab=EN}
N 760 930 620 930 {lab=EN}
N 900 930 760 930 {lab=EN}
N 20 1330 20 1230 {lab=SB}
N 160 1230 20 1230 {lab=SB}
N 480 1200 480 1230 {lab=SB}
N 480 1230 160 1230 {lab=SB}
N 480 1360 480 1200 {lab=SB}
N -20 1360 -20 1200 {lab=Q}
N 20 1430 20 1390 {lab=9_n1}
N 20 1930 20 1830 {lab=RB}
N 160 1830 20 1830 {lab=RB}
N 480 1800 480 1830 {lab=RB}
N 480 1830 160 1830 {lab=RB}
N 480 1960 480 1800 {lab=RB}
N -20 1960 -20 1800 {lab=QB}
N 20 2030 20 1990 {lab=10_n1}
N 520 1330 520 1230 {lab=BIT}
N 660 1230 520 1230 {lab=BIT}
N 980 1460 660 1460 {lab=BIT}
N 660 1460 660 1230 {lab=BIT}
N 520 1430 520 1390 {lab=11_n1}
N 520 1930 520 1830 {lab=BITB}
N 660 1830 520 1830 {lab=BITB}
N 980 2060 660 2060 {lab=BITB}
N 660 2060 660 1830 {lab=BITB}
N 520 2030 520 1990 {lab=12_n1}
N 1020 1330 1020 1230 {lab=P_ONE}
N 1160 1230 1020 1230 {lab=P_ONE}
N 1380 1200 1380 1230 {lab=P_ONE}
N 1380 1230 1160 1230 {lab=P_ONE}
N 1380 1360 1380 1200 {lab=P_ONE}
N 980 1360 980 1200 {lab=E}
N 1020 1430 1020 1390 {lab=13_n1}
N 1020 1930 1020 1830 {lab=P_ZERO}
N 1160 1830 1020 1830 {lab=P_ZERO}
N 1380 1800 1380 1830 {lab=P_ZERO}
N 1380 1830 1160 1830 {lab=P_ZERO}
N 1380 1960 1380 1800 {lab=P_ZERO}
N 980 1960 980 1800 {lab=E}
N 1020 2030 1020 1990 {lab=14_n1}
N 1420 1230 1420 1330 {lab=N_ONE}
N 1420 1830 1420 1930 {lab=N_ZERO}
C {devices/lab_pin.sym} 20 190 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 190 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 190 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 160 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 190 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 160 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 190 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 160 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 190 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 160 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 160 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 570 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 570 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 570 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 600 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 570 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 600 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 700 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 800 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 890 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 860 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 890 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 860 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 790 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 760 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 760 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 890 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 860 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 790 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 760 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 990 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 960 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 990 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 960 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 990 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 960 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 1170 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 1200 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1170 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1200 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1170 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1200 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1170 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1200 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 1170 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 1200 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1360 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1490 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1460 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1360 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1490 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1460 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1360 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1490 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1460 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1390 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1360 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 1770 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 1800 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1770 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1800 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1770 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1800 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1770 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1800 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 1770 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 1800 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1770 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1800 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1960 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2090 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2060 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1960 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 2090 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 2060 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1960 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2090 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2060 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1990 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1960 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 100 130 0 0 {name=l111 sig_type=std_logic lab=CKB}
C {devices/lab_wire.sym} -20 80 3 0 {name=l112 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 160 0 0 {name=l113 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l114 sig_type=std_logic lab=CK1}
C {devices/lab_wire.sym} 300 130 0 0 {name=l115 sig_type=std_logic lab=CK1}
C {devices/lab_wire.sym} 420 80 3 0 {name=l116 sig_type=std_logic lab=CKQ}
C {devices/lab_wire.sym} 700 130 0 0 {name=l117 sig_type=std_logic lab=DL1}
C {devices/lab_wire.sym} 900 130 0 0 {name=l118 sig_type=std_logic lab=DL2}
C {devices/lab_wire.sym} 1100 130 0 0 {name=l119 sig_type=std_logic lab=DL3}
C {devices/lab_wire.sym} 1220 80 3 0 {name=l120 sig_type=std_logic lab=CK2}
C {devices/lab_wire.sym} 20 650 3 0 {name=l121 sig_type=std_logic lab=4_p1}
C {devices/lab_pin.sym} -20 860 0 0 {name=l122 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l123 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 580 960 0 0 {name=l124 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l125 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l126 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l127 sig_type=std_logic lab=CK1}
C {devices/lab_wire.sym} 270 760 0 0 {name=l128 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 120 860 0 0 {name=l129 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 580 700 0 0 {name=l130 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 720 960 0 0 {name=l131 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l132 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l133 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l134 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 860 960 0 0 {name=l135 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 500 730 0 0 {name=l136 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 1470 630 0 0 {name=l137 sig_type=std_logic lab=N_DUMP}
C {devices/lab_wire.sym} 1220 810 3 0 {name=l138 sig_type=std_logic lab=6_n1}
C {devices/lab_wire.sym} 1620 680 3 0 {name=l139 sig_type=std_logic lab=P_DUMP}
C {devices/lab_wire.sym} 620 650 3 0 {name=l140 sig_type=std_logic lab=8_p1}
C {devices/lab_wire.sym} 620 750 3 0 {name=l141 sig_type=std_logic lab=8_p2}
C {devices/lab_wire.sym} 690 930 0 0 {name=l142 sig_type=std_logic lab=EN}
C {devices/lab_wire.sym} 320 1230 0 0 {name=l143 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} -20 1280 3 0 {name=l144 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l145 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l146 sig_type=std_logic lab=EN}
C {devices/lab_wire.sym} 20 1410 3 0 {name=l147 sig_type=std_logic lab=9_n1}
C {devices/lab_wire.sym} 320 1830 0 0 {name=l148 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} -20 1880 3 0 {name=l149 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l150 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l151 sig_type=std_logic lab=EN}
C {devices/lab_wire.sym} 20 2010 3 0 {name=l152 sig_type=std_logic lab=10_n1}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l153 sig_type=std_logic lab=BIT}
C {devices/lab_wire.sym} 820 1460 0 0 {name=l154 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 480 1460 0 0 {name=l155 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l156 sig_type=std_logic lab=BITB}
C {devices/lab_wire.sym} 520 1410 3 0 {name=l157 sig_type=std_logic lab=11_n1}
C {devices/lab_pin.sym} 1120 1800 0 0 {name=l158 sig_type=std_logic lab=BITB}
C {devices/lab_wire.sym} 820 2060 0 0 {name=l159 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 480 2060 0 0 {name=l160 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l161 sig_type=std_logic lab=BIT}
C {devices/lab_wire.sym} 520 2010 3 0 {name=l162 sig_type=std_logic lab=12_n1}
C {devices/lab_wire.sym} 1270 1230 0 0 {name=l163 sig_type=std_logic lab=P_ONE}
C {devices/lab_wire.sym} 980 1280 3 0 {name=l164 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 1020 1410 3 0 {name=l165 sig_type=std_logic lab=13_n1}
C {devices/lab_wire.sym} 1270 1830 0 0 {name=l166 sig_type=std_logic lab=P_ZERO}
C {devices/lab_wire.sym} 980 1880 3 0 {name=l167 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 1020 2010 3 0 {name=l168 sig_type=std_logic lab=14_n1}
C {devices/lab_wire.sym} 1420 1280 3 0 {name=l169 sig_type=std_logic lab=N_ONE}
C {devices/lab_wire.sym} 1420 1880 3 0 {name=l170 sig_type=std_logic lab=N_ZERO}
