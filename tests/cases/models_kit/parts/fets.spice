* Devices for the model subset tests
.option scale=1.0u
.param sw_vth0_fet_n=0.01
+ sw_vth0_fet_p=-0.02

.subckt kit_fet_n d g s b mult=1
.param swx_vth={sw_vth0_fet_n}
Mkit_fet_n d g s b n_model l={l} w={w}
Dleak b d kit_diode
.model n_model.1 nmos level=54
+ vth0='0.4+swx_vth'
.ends kit_fet_n

.subckt kit_fet_p d g s b mult=1
Xcore d g s b kit_core
.ends kit_fet_p

.subckt kit_core d g s b
.model p_model.1 pmos level=54
Mcore d g s b p_model.1 l=0.15 w=1
.ends kit_core

.subckt kit_fet_unused d g s b
.model u_model.1 nmos level=54
.ends kit_fet_unused

.model kit_diode d is=1e-15
.model kit_diode_unused d is=2e-15
