Own cells
=========

justa_sc__addrsel5_1
--------------------

The address-selection gate of a 5-to-32 decoder, after Fig. 1(b) of "Reliability and Variability
Analyses in SRAM Decoder", which its Section II.A describes. Five PFETs in parallel pull node X up, five
NFETs in series pull it down, and an inverter drives the wordline, so WL rises when S0 to S4 are all high
(the gate that selects word 31). The netlist is ``cells/justa_sc__addrsel5_1.spice`` and the Verilog
model ``cells/justa_sc__addrsel5_1.v``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - S0 to S4
     - input
     - select lines; S0 drives the NFET at node X, S4 the NFET at ground
   * - WL
     - output
     - ``S0&S1&S2&S3&S4``
   * - VPWR, VPB, VGND, VNB
     - supply
     - as the kit's cells

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
   * - XP0 to XP4, pull-up
     - pfet_01v8
     - 0.42
     - 0.15
   * - XN0 to XN4, series pull-down
     - nfet_01v8
     - 0.65
     - 0.15
   * - XPW, wordline inverter
     - pfet_01v8
     - 1.00
     - 0.15
   * - XNW, wordline inverter
     - nfet_01v8
     - 0.65
     - 0.15

The wordline inverter has the widths of the output stage of sky130_fd_sc_hd__and4_1, so the gate takes
that cell's index grid. The series NFETs are wider than and4_1's 0.42 um because the stack is one device
longer, and the parallel PFETs keep the minimum width of the kit's input stages. The area of 10.0096 um2
is eight sites of the hd row (0.46 um by 2.72 um); the cell is not drawn.

Because the top NFET (XN0) conducts only when every NFET below it is on, it is stressed only while S1 to
S4 are high, and the NFETs higher in the stack age less than XN4 at ground.

justa_sc__salatch_1
-------------------

The standard latch-type sense amplifier of Fig. 2 of "Integral Impact of BTI and Voltage Temperature
Variation on SRAM Sense Amplifier", which its Section II.A describes. While SAE is low the PMOS pass
devices connect BL to node S and BLB to node SB, and the latch is off. When SAE rises, the pass devices
open, Mbottom and Mtop (through the enable inverter) switch on, and the cross-coupled pair pulls the
lower node to ground. Each latch node drives two inverters in series, so OUT follows S and OUTB follows
SB: a read 0 lowers BL by 100 mV and OUT falls, a read 1 lowers BLB and OUTB falls, as the paper's Out
and Outbar do. The netlist is ``cells/justa_sc__salatch_1.spice`` and the Verilog model
``cells/justa_sc__salatch_1.v``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - BL, BLB
     - input
     - bitlines at VDD, the read one 100 mV lower; never both low (``legal = "BL ^ BLB"``)
   * - SAE
     - input, clock
     - sense enable; samples the read on its rising edge
   * - OUT
     - output
     - ``IQ | !SAE``, with ``ff (IQ, IQN)`` clocked on SAE and ``next_state : "BL"``
   * - OUTB
     - output
     - ``IQN | !SAE``
   * - VPWR, VPB, VGND, VNB
     - supply
     - as the kit's cells

Both outputs are high while SAE is low and after it falls again, and the Liberty function and the
Verilog model say so. Each output has two timing groups from SAE, both taken at the fixed 100 mV read: a
``rising_edge`` group with ``cell_fall`` and ``fall_transition`` (the sensing delay), and a
``combinational_rise`` group, ``negative_unate``, with ``cell_rise`` and ``rise_transition`` for the
output's return when SAE falls. BL and BLB have no setup or hold.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W (um)
     - L (um)
   * - XMpass, XMpassBar, pass devices
     - pfet_01v8
     - 0.42
     - 0.15
   * - XMup, XMupBar, latch pull-up
     - pfet_01v8
     - 0.42
     - 0.15
   * - XMdown, XMdownBar, latch pull-down
     - nfet_01v8
     - 1.00
     - 0.15
   * - XMtop, head
     - pfet_01v8
     - 0.84
     - 0.15
   * - XMbottom, foot
     - nfet_01v8
     - 1.00
     - 0.15
   * - XMenP, XMenN, enable inverter for XMtop
     - pfet_01v8, nfet_01v8
     - 0.84, 0.42
     - 0.15
   * - XMs1P, XMs1N, XMb1P, XMb1N, first buffer inverters
     - pfet_01v8, nfet_01v8
     - 0.42, 0.42
     - 0.15
   * - XMs2P, XMs2N, XMb2P, XMb2N, output inverters
     - pfet_01v8, nfet_01v8
     - 1.00, 0.65
     - 0.15

The decision is made by the NMOS pair, so XMdown and XMdownBar are the widest devices, and the foot is as
wide as one of them so that the pair and not the foot limits the first current. The pass devices and the
PMOS pair keep the minimum width, because they only equalise and restore the nodes, and every extra
micron on the pass devices is bitline load. The first buffer inverters are minimum and equal on both
nodes, so that the latch sees two small equal loads whatever hangs on OUT and OUTB. With the outputs on
the bare latch nodes, 0.7 fF on OUT alone flipped a read 0 in the probe of the design review (its first
finding). The output inverters have the widths of
sky130_fd_sc_hd__inv_1, close to the output stage of sky130_fd_sc_hd__buf_1, whose index grid the cell
takes. The area of 12.512 um2 is ten sites of the hd row; the cell is not drawn.

The deck test ``[sensing]`` "the aged latch resolves 100 mV to 5 mV at its largest load" runs the aged
netlist of age1e8_worst_398K_1v62 with the grid's largest load (0.130 pF) on OUT alone and the slowest
enable (1.5 ns) in a deck of its own. It requires both reads to resolve at 100, 50, 20, 10 and 5 mV. They
do, because R0 and R1 alternate and age the two halves of the latch almost alike: XMdown and XMdownBar
shift by 36.5 and 36.3 mV at age1e8_worst_398K_1v80. No device mismatch is modelled, so this margin says
nothing of offset. The test ``[sensing]`` "a flipped read fails the point" runs the balanced cell and
``tests/cases/salatch_unbalanced.spice``, in which XMdownBar is ten times as wide as XMdown, through the
same call. The unbalanced deck must fail at the first measure of its drive probe (``probe_up_lo``, OUT
falling after SAE rises) instead of giving a delay.
