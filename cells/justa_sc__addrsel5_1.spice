* Address selection of a 5-to-32 decoder, after Fig. 1(b) of "Reliability and Variability Analyses in SRAM Decoder".
* Node X falls and WL rises when S0..S4 = 11111.

.subckt justa_sc__addrsel5_1 S0 S1 S2 S3 S4 VGND VNB VPB VPWR WL
* PULL-UP
XP0 X S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 X S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 X S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 X S3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 X S4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* PULL-DOWN, S0 at node X
XN0 X S0 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 N1 S1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N2 S2 N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 N3 S3 N4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 N4 S4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* WORDLINE INVERTER
XPW WL X VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNW WL X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
