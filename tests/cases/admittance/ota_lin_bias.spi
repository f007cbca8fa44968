* stand-in for benches/ota_lin_bias.spi in the form of the include after VR became a node
.param itail=4u dc_span=0.25 dc_step=0.001

.subckt ota_lin_bias vbn supply vss
ibias supply vbn {itail}
xunit1 vbn vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
xunit2 vbn vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
.ends

* an ideal source in place of the kit-device VR and its buffer
.subckt ota_lin_vr vr supply vss
vvr vr vss 0.6
.ends
