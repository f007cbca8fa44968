# written by make_cases.py in this folder; times in ns, IN in V from VR, currents in A

[common]
low = {f1 = -2e-13, f2 = -1.5e-13}
high = {f1 = -4.43e-06, f2 = -3.28e-06}
settle_ns = 300
edge_ns = 5
windows = {up = [1000, 3000], down = [4000, 6000]}
ramp = {start = 500, end = 1500, threshold = 0.04, passes = 1000}

[window_good]
moments = [2000.4, 5000.3]
chatter = 0

[window_f2_later]
moments = [2000.4, 5000.3]
chatter = 0

[window_bounce]
moments = [2000.0, 5000.0]
chatter = 0

[window_chatter]
moments = [2000.0, 5000.0]
chatter = 2

[window_chatter_past_edge]
moments = [2000.0, 5000.0]
chatter = 2

[window_settled_just]
moments = [1300.5, 5000.0]
chatter = 0

[window_early_up]
early = "up"

[window_early_down]
early = "down"

[window_before_start]
early = "up"

[window_ends_just]
moments = [2999.5, 5000.0]
chatter = 0

[window_late_up]
fails = "after its window ended"

[window_late_down]
fails = "after its window ended"

[window_never_up]
fails = "did not cross half its step up"

[window_never_down]
fails = "did not cross half its step down"

[window_fell_back]
fails = "fallen back low"

[window_ends_high]
fails = "did not end low"

[ramp_f1_later]
delays = {f1 = 25.0, f2 = 20.0}
chatter = 0

[ramp_f2_later]
delays = {f1 = 20.0, f2 = 25.0}
chatter = 0

[ramp_turn_on_glitch]
delays = {f1 = 20.0, f2 = 20.0}
chatter = 0

[ramp_chatter]
delays = {f1 = 20.0, f2 = 20.0}
chatter = 2

[ramp_ends_just]
delays = {f1 = 499.0, f2 = 499.5}
chatter = 0

[ramp_late]
fails = "after the ramp ended"

[ramp_never]
fails = "did not switch up"

[ramp_high_before]
fails = "before the ramp began"
