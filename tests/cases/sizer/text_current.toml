# Designer choices of the chaos core, read by the trim-reach study and by the sizer
# (python3 -m skyspiral.sizer), which copies them into design/sizes.toml with the
# sizes that follow from them.

[design_point]
u_v = 0.14
u_reason = "the v2_swing row needs 1.24 U of at least 150 mV, so U of at least 0.121 V; 0.14 V takes 20 mV off the worst excursion of the OTAs' outputs at 1.08 V and keeps 16% over the swing row"
f0_mhz = 1.9
f0_reason = "about 9% from each end of the 1.4 to 2.6 MHz row once omega0 tracks 1/(RC)"
c_pf = 1.5
c_reason = "every gm, step and shift current scales with C, and 1.5 pF takes a quarter off them against 2 pF, for the supply row at sf_hot; the pin and wiring capacitance on each node is counted inside C"
shift = -0.2

[ota_lin]
topology = "rppd-degenerated NMOS pair with split tails, PMOS mirror load, output on the INN side"
topology_reason = "split tails leave no DC drop across the degeneration, which the tail needs at 1.08 V; a single tail at the middle of the rppd chain would cancel the tails' mismatch but put I R/2 (about 60 to 90 mV with constant-gm currents at 125 C) under the tail, which then leaves saturation at ff, 1.08 V, 125 C"
current_per_gm_v = "0.15"
current_reason = "I/Gm sets how far the input can swing before one side starves; at 0.15 V the gm stays within about 5% over +/-110 mV at every 1.08 V crossing with V_S at 0.30 V, leaving room for the cold corners where a constant-gm tail runs lower"
pair_l = 8.0
pair_gm_id = 11.0
pair_units = 2
pair_reason = "moderate inversion so that VGS - vdsat of the INN-side device covers the output swing below VR at 125 C on fast NMOS; 8 um for channel-length modulation and for the pair's share of the offset, while the gate area stays small enough for the pin capacitance"
tail_l = 8.0
tail_gm_id = 16.0
tail_units = 2
tail_reason = "near weak inversion so that vdsat stays under the 0.1 V left between the 0.2 V source-node rule and the lowest source voltage at 125 C; the longest tabled length for the area that current matching needs"
mirror_l = 2.0
mirror_gm_id = 17.0
mirror_units = 2
mirror_reason = "weak inversion keeps VSG low for the diode-side input device at the top of the input span at -40 C; 2 um keeps the gate capacitance on the diode node, and with it the excess phase at f0, small"
deg_w = 0.5
deg_segments = 8
deg_reason = "0.5 um rppd folded into eight equal segments, the form the layout draws"
source_v = 0.30
source_reason = "the pair's source nodes sit at V_S at balance; 0.30 V keeps them above the 0.2 V rule with the input 110 mV below VR and leaves the diode-side input device saturated with the input 110 mV above VR at 1.08 V"
