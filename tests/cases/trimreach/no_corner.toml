# a short trim-reach study for tests/test_trimreach.py: one corner with equal delays, two offsets

[offset]
xl_mv = [-2, 2]
source = "architecture, Benches: X_L offsets from -8 to +8 mV in the trim-reach study"

[ratio]
a2 = -1.35
error_percent = 1.0
source = "Current Based VLSI Degree-Two Chaos Generator, eq. (10.3.25); 1% on the F1/F2 ratio, architecture, Benches"

[nodes]
gamma = 0.02
source = "spread of G_nodes of 2% of g, architecture, From the equations to currents (design review R20)"

[probe_lead]
c_ns = 11.0
source = "a short test lead, 1.1 times the delay"

[lead_sweep]
first_ns = 11.0
step_ns = 1.0
count = 2
source = "two short test leads"

[chatter]
c_omega0 = 0.25
source = "the bound of the design, architecture, Circuit"

[lead_rule]
delay_ratio = 1.1
corner = "tt"
source = "c about 1.1 times the measured delay, design review R23"

[residual]
delay_ns = 0.5
source = "residual delay after the lead compensation, architecture, Benches"

[trim]
margin = 0.01
codes = 16
code_centre = 8
source = "4-bit binary G6 tail trim with code 8 nominal, architecture, Benches; margin of one LSB of the plan's trim at each end"

[fault]
doubled_g6_jump = 0.05
source = "planted fault G6 width doubled: the jump must stay above 5% of X_max at the lowest code, architecture, Benches"

[plan]
range_low = -0.30
range_high = -0.14
centre = -0.22
lsb = 0.01
budget_mv = 4.5
doubled_sigma = -0.28
doubled_jump_low = 8.6
doubled_jump_high = 10.7
source = "trim table of architecture, Benches, and design review R21"

[[check]]
name = "no delay, no lead"
plan = "-0.2"
source = "architecture, The system"
