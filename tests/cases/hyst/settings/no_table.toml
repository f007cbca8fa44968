[hysteresis]
# IN from VR: every run starts at low_v (for a switch up) or high_v (down), outside the band, where the
# operating point holds the only state
low_v = -0.1
high_v = 0.16
# a triangle at fast_mv_per_ns finds both thresholds, then a run for each slower slope passes up and
# down through windows that begin their margin short of the last reading and end window_end_mv past
# it; each run starts start_below_mv under the last X_L, and the last two readings are extrapolated
# to zero slope
fast_mv_per_ns = 0.2
window_mv_per_ns = [0.008, 0.002, 0.0005]
window_margin_mv = [8.0, 2.5, 1.0]
# IN is held before each window for this long, so that VBH, which recovers in about 200 ns, settles
# from the fast approach
window_hold_ns = [0, 1200, 1200]
window_end_mv = 0.2
start_below_mv = 10
lag_exponent = 0.6667
settle_ns = 300
# an output may cross half its step again within edge_ns of a switch; a later crossing is chatter
edge_ns = 3
retries = 2
slow_step_ns = 10
# the triangle holds high this long, for the high state's currents
top_hold_ns = 50
# each delay ramp begins ramp_lead_ns of its own slope before the threshold, or at low_v or high_v
# where that is nearer, and runs on ramp_after_ns past it; the slopes of the two delay figures take
# the finer time step
ramp_mv_per_ns = [0.05, 0.2, 0.6, 2.6]
ramp_step_ns = [0.5, 0.5, 0.2, 0.2]
delay_up_mv_per_ns = 0.6
delay_down_mv_per_ns = 2.6
approach_mv_per_ns = 1.0
ramp_lead_ns = 400
ramp_after_ns = 100
# G2's slope about INN = VR, and G1's INN about VR for V1_eq
gm_span_v = 0.003
gm_step_v = 0.001
v1_span_v = 0.03
v1_step_v = 0.0005
