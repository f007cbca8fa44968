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

