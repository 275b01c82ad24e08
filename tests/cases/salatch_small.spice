* A latch-type sense amplifier cut to its pass devices, latch and foot, for stress deck tests
.subckt test_salatch_1 BL BLB OUT OUTB SAE VGND VNB VPB VPWR
XMpass OUT SAE BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpassBar OUTB SAE BLB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMdown OUT OUTB B VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMdownBar OUTB OUT B VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMbottom B SAE VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
