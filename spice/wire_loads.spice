* Harquen estimated wire loads, dropped net by net as blocks are drawn and extracted
* Estimates for a core of about 300 um by 300 um at 0.1 to 0.15 fF/um of Metal2 and Metal3.

.subckt harquen_wire_loads VGP VGN X1P X1N X2P X2N DLP DLN DHP DHN VBP VBN VDUMP1 CLK DOUT QB CKQ
+ P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VSS

* virtual grounds, R1 to OTA1 and DAC1
CVGP VGP VSS 30f
CVGN VGN VSS 30f

* integrator outputs across the INT2 input
CX1P X1P VSS 40f
CX1N X1N VSS 40f
CX2P X2P VSS 20f
CX2N X2N VSS 20f

* DAC2 into the INT2 cascode sources
CDLP DLP VSS 15f
CDLN DLN VSS 15f
CDHP DHP VSS 15f
CDHN DHN VSS 15f

* bias lines across the core
CVBP VBP VSS 60f
CVBN VBN VSS 60f
CVDUMP1 VDUMP1 VSS 25f

* DAC1 gate and cascode lines, bias cell to DAC1 only
CSOURCEGATE SOURCE_GATE VSS 15f
CSOURCECASCODE SOURCE_CASCODE VSS 15f
CSINKGATE SINK_GATE VSS 15f
CSINKCASCODE SINK_CASCODE VSS 15f

* clock and bit
CCLK CLK VSS 20f
CQB QB VSS 10f
CCKQ CKQ VSS 15f
CDOUT DOUT VSS 30f

* switch drives, each across both DACs
CPDUMP P_DUMP VSS 25f
CPONE P_ONE VSS 25f
CPZERO P_ZERO VSS 25f
CNDUMP N_DUMP VSS 25f
CNONE N_ONE VSS 25f
CNZERO N_ZERO VSS 25f
.ends
