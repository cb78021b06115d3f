# Phase-domain plant figures at the slow corner (ss, 1.71 V, 125 C).
# Typed in from the project's own runs and notes, as each entry says; "assumed" marks a figure that
# no bench has measured yet.
corner = "slow"
temperature_c = 125.0

[reference]
period_ps = 20000.0
jitter_ps = 0.0            # white, on the edge that the TDC and counter see; cases set their own

[dco]
# Period = speed * (period + band * band_step + code * fine_step) * (1 + tempco * (T - temperature_c)).
# DCO figures: the tt figures times 1.82 / 1.29, the ratio of the SPEED-high tops at tt and slow on the DCO tuning plot
# (make dco-plot, schematic with wire estimates), with the band step 0.36 of the fine range (README:
# 0.35 to 0.37), which gives the band step and fine step below.
period_ps = 775.26
band_step_ps = 45.571
fine_step_ps = 0.4959
speed_low_ratio = 1.583    # SPEED low's top is 1.15 GHz against SPEED high's 1.82 GHz on the plot
tempco_per_c = 0.001       # assumed: the DCO bench has no tempco figure yet

[tdc]
# Coarse step: 120 ps, the TDC budget's slow bound, which the fine bench's 12.02 ps mean step over a span of about 1.5 Tc at slow also gives.
coarse_step_ps = 120.0
# Stage delays at trims 0, 8 and 15 (rows), stages 1 to 8: the draw of tests/cases/coarse_delays.csv,
# scaled so that the mean stage at trim 8 is the coarse step above.
trim_codes = [0, 8, 15]
stage_delays_ps = [
    [90.2, 85.9, 85.0, 81.6, 84.9, 89.2, 85.6, 85.5],
    [124.2, 119.4, 119.6, 114.8, 119.5, 123.5, 119.5, 119.5],
    [155.6, 151.0, 151.6, 146.4, 151.7, 156.6, 151.7, 151.9],
]
# Arbiter offsets in units of their spread: a fixed draw (seed 7) of 16 normal values with mean 0
# and sd 1, plus the arbiters' own mean offset of 0.4 spreads (0.17 Tc at the calibrated slope,
# the sd over draws in the failure notes is 0.18 Tc).
arbiter_offsets = [0.136, 0.614, -0.306, -1.297, -0.597, -1.46, 0.231, 2.289, -0.657, -0.863, 0.922, 0.708, 0.304, -1.362, 0.087, 1.252]
arbiter_mean = 0.4
slope_spread_tc = [0.30, 0.70]   # spread at slope codes 0 and 7 (architecture, TDC budget)
centring_unit_tc = 0.06          # CTRIM unit (README)
arbiter_noise_tc = 0.02          # assumed, rms of each decision's offset
half_stage_tc = 0.5              # the selector's half stage puts the fine zero mid-bin

[divider]
# The first DIV rise after a restart lands within this share of a DCO period early of lock, at
# any release phase (failure notes, divider: 0.54 at tt, 0.81 at slow, 0.63 at fast).
restart_lead = 0.81

[counter]
# Where the counter's retimed REF falls within a DCO period, counted from the edge that DIV
# takes at lock; R4 puts it on that edge.
phase = 0.5
