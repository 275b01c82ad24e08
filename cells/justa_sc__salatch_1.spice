* Standard latch-type sense amplifier after Fig. 2 of "Integral Impact of BTI and Voltage Temperature
* Variation on SRAM Sense Amplifier" (Section II.A), with an enable inverter for Mtop and two inverters
* on each latch node. OUT follows S and OUTB follows SB, so the output of the lower bitline falls on a read.
* doc/cells.rst gives the widths and the deck that shows the aged latch still resolves 100 mV.

.subckt justa_sc__salatch_1 BL BLB OUT OUTB SAE VGND VNB VPB VPWR
* PASS DEVICES, on while SAE is low
XMpass S SAE BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpassBar SB SAE BLB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CROSS-COUPLED PAIR
XMup S SB T VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMupBar SB S T VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMdown S SB B VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMdownBar SB S B VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ENABLE
XMtop T SAEN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMbottom B SAE VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMenP SAEN SAE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMenN SAEN SAE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT BUFFERS, equal loads on S and SB
XMs1P NS S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMs1N NS S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMs2P OUT NS VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMs2N OUT NS VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMb1P NSB SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMb1N NSB SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMb2P OUTB NSB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMb2N OUTB NSB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
