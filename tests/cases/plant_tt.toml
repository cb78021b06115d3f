# Phase-domain plant figures at the tt corner (tt, 1.8 V, 27 C).
# Typed in from the project's own runs and notes, as each entry says; "assumed" marks a figure that
# no bench has measured yet.
corner = "tt"
temperature_c = 27.0

[reference]
period_ps = 20000.0
jitter_ps = 0.0            # white, on the edge that the TDC and counter see; cases set their own

[dco]
# Period = speed * (period + band * band_step + code * fine_step) * (1 + tempco * (T - temperature_c)).
# DCO figures: 1.82 GHz at SPEED high, band 0, fine code 0 and 0.61 GHz at band 31's last code, read off the DCO tuning plot at tt
# (make dco-plot, schematic with wire estimates), with the band step 0.36 of the fine range (README:
# 0.35 to 0.37), which gives the band step and fine step below.
period_ps = 549.5
band_step_ps = 32.3
fine_step_ps = 0.3515
speed_low_ratio = 1.583    # SPEED low's top is 1.15 GHz against SPEED high's 1.82 GHz on the plot
tempco_per_c = 0.001       # assumed: the DCO bench has no tempco figure yet

[tdc]
# Coarse step: 80 ps at tt, the coarse step the README and the loop bench use.
coarse_step_ps = 80.0
# Stage delays at trims 0, 8 and 15 (rows), stages 1 to 8: the draw of tests/cases/coarse_delays.csv,
# scaled so that the mean stage at trim 8 is the coarse step above.
trim_codes = [0, 8, 15]
stage_delays_ps = [
    [60.1, 57.3, 56.7, 54.4, 56.6, 59.5, 57.1, 57.0],
    [82.8, 79.6, 79.8, 76.5, 79.7, 82.3, 79.7, 79.7],
    [103.7, 100.7, 101.1, 97.6, 101.2, 104.4, 101.2, 101.3],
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
restart_lead = 0.54

[counter]
# Where the counter's retimed REF falls within a DCO period, counted from the edge that DIV
# takes at lock; R4 puts it on that edge.
phase = 0.5
