* Harquen top level: the leaf cells, and integrator 1 with its input resistors and capacitors
* Wire loads are the separate subcircuit harquen_wire_loads (spice/wire_loads.spice).

.subckt harquen INP INN VREF CLK DOUT VDD VSS

* bias, integrators, quantizer
XBIAS VREF VBP VBN VDUMP1 SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VDD VSS harquen_bias
XINT1 INP INN VGP VGN X1P X1N VREF VBP VBN VDD VSS harquen_int1
XINT2 X1P X1N X2P X2N DLP DLN DHP DHN VREF VBP VBN VDD VSS harquen_int2
XQUANT X2P X2N CKQ DOUT QB VDD VSS harquen_quantizer

* return-to-zero DACs and their driver
XDRV CLK DOUT QB CKQ P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VDD VSS harquen_dacdrv
XDAC1 VGP VGN VDUMP1 P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE
+ VDD VSS harquen_dac1
XDAC2 DLP DLN DHP DHN P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO VBP VBN VDD VSS harquen_dac2

XWIRES VGP VGN X1P X1N X2P X2N DLP DLN DHP DHN VBP VBN VDUMP1 CLK DOUT QB CKQ
+ P_DUMP P_ONE P_ZERO N_DUMP N_ONE N_ZERO SOURCE_GATE SOURCE_CASCODE SINK_GATE SINK_CASCODE VSS harquen_wire_loads
.ends

* Integrator 1: input resistors, capacitors and OTA1
.subckt harquen_int1 INP INN VGP VGN X1P X1N VREF VBP VBN VDD VSS

* input resistors, 200k rppd, the width of R_ref's units so that the gain tracks
XR1P INP VGP VSS rppd w=0.5u l=393.5u m=1 b=0
XR1N INN VGN VSS rppd w=0.5u l=393.5u m=1 b=0

* 12p cmim per side, crossed for negative feedback
XC1P VGP X1N cap_cmim w=89.4u l=89.4u m=1
XC1N VGN X1P cap_cmim w=89.4u l=89.4u m=1

XOTA VGP VGN X1P X1N VREF VBP VBN VDD VSS harquen_ota
.ends
