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
