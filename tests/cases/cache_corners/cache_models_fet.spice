* Stand-in transistor models
.model sky130_fd_pr__nfet_01v8 nmos level=1 vto='0.45+vth_shift_n' kp=200u
.model sky130_fd_pr__pfet_01v8 pmos level=1 vto='-0.45+vth_shift_p' kp=80u
