* test_inv_1 with its gate-series sources, in the form that justa netlist writes
.subckt test_inv_1 Y A VPWR VGND VNB VPB
XP0 Y bti_XP0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vbti_XP0 bti_XP0 A 0.0315
XN0 Y bti_XN0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Vbti_XN0 bti_XN0 A -0.0158
.ends
