# Phase-domain plant figures at the fast corner (ff, 1.89 V, -40 C).
# Typed in from the project's own runs and notes, as each entry says; "assumed" marks a figure that
# no bench has measured yet.
corner = "fast"
temperature_c = -40.0

[reference]
period_ps = 20000.0
jitter_ps = 0.0            # white, on the edge that the TDC and counter see; cases set their own

[dco]
# Period = speed * (period + band * band_step + code * fine_step) * (1 + tempco * (T - temperature_c)).
# DCO figures: the tt figures times 1.82 / 2.45, the ratio of the SPEED-high tops at tt and fast on the DCO tuning plot
# (make dco-plot, schematic with wire estimates), with the band step 0.36 of the fine range (README:
# 0.35 to 0.37), which gives the band step and fine step below.
period_ps = 408.2
band_step_ps = 23.994
fine_step_ps = 0.2611
speed_low_ratio = 1.583    # SPEED low's top is 1.15 GHz against SPEED high's 1.82 GHz on the plot
tempco_per_c = 0.001       # assumed: the DCO bench has no tempco figure yet

[tdc]
# Coarse step: 55 ps, the TDC budget's fast bound (no fast figure is in the README).
coarse_step_ps = 55.0
# Stage delays at trims 0, 8 and 15 (rows), stages 1 to 8: the draw of tests/cases/coarse_delays.csv,
# scaled so that the mean stage at trim 8 is the coarse step above.
trim_codes = [0, 8, 15]
stage_delays_ps = [
    [41.3, 39.4, 39.0, 37.4, 38.9, 40.9, 39.2, 39.2],
    [56.9, 54.7, 54.8, 52.6, 54.8, 56.6, 54.8, 54.8],
    [71.3, 69.2, 69.5, 67.1, 69.5, 71.8, 69.5, 69.6],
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
restart_lead = 0.63

[counter]
# Where the counter's retimed REF falls within a DCO period, counted from the edge that DIV
# takes at lock; R4 puts it on that edge.
phase = 0.5
