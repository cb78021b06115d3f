# Review table

The first design review of the plan reported twelve findings, DR1 to DR12. Each row names
the test or run that shows its fix, or says "open" with the part of the work that will show
it. The second review's cases are in doc/design_review.rst.

| # | finding | fix in the design | shown by |
|---|---|---|---|
| DR1 | Nominal runs have no mismatch, so the fine stage is inert in the loop | The loop bench switches the kit's mismatch on at one named seed (11) in its own copy of the header. Its calibration, settling and ten-cycle decks list the reference buffer and the TDC first and in the same order, and ngspice draws mismatch in netlist order, so the presets come from the same draw as the run | `loop` bench: figures `seed` and `fine_span_tc` (the span of its own draw). The DCO fit comes from the DCO's own deck at the same seed, a different draw of the oscillator only |
| DR2 | TDC word read and SEL moved on the edge that starts the next measurement | TC, TF and CNT are read and SEL is registered on REF's falling edge; DCO codes change on the rising edge | `tests/test_rtl_core.py` (SEL changes only while REF is low, FT/FB only while it is high). The flow's half-cycle constraints are open (logic flow, next work) |
| DR3 | XSPICE bridge defaults break the co-simulated loop | Bridges at the corner's VDD, thresholds at VDD/2, 20 ps edges; every logic output drives its analog input through an sc_hd buf_2, and static codes come from sc_hd conb_1 tie cells | `benches/lib/loop_decks.tcl`, used by every loop deck |
| DR4 | TF retimed before the arbiters decide | CLKR is TAP8 through a replica slope buffer at the slowest code and a delay chain | `fine_tdc` bench: every conversion checks TF against the arbiters at CLKR and before the next REFF; figure `clkr_margin_ns` |
| DR5 | No entry state, and no transistor run that fits 30 minutes | loop_core's LOAD command loads a tracking state; the two-run form (settling run with a fitted oscillator and divider, ten cycles on transistors) | `loop` bench, its figures named by run in its notes |
| DR6 | Fine zero on a tap, and the wrong loop sign | Half a stage after the selector on the REF side; e = (s - 5) Tc + r, DIV late gives e > 0 and lowers the fine code | `tests/test_rtl_decode.py`, `tests/test_tdc.py`, `tests/test_rtl_filter.py` (sign in both orders). The fine stage's centre is still offset (+0.3 Tc in the fine-TDC bench): open, see R2 in doc/design_review.rst |
| DR7 | No way back into the window after standby with a 20 C move | dco_count (built); frequency loop on CNT, divider restart from retimed REF, wide gear | open: standby controller and the model's relock run |
| DR8 | No counter for band search and gain; harmonic false lock | dco_count gives a 6-bit count latched at retimed REF | `count` bench (`count_ok`); the ten-cycle run checks CNT differences equal N. The logic case at twice the frequency is open (band search and lock detector) |
| DR9 | Tc from the hit rate is wrong | Nine SAFFs on taps 0..8; only rising patterns are codes | `tests/test_coarse.py` (Tc from the hit rate at 40 % and 60 % DIV duty), `tests/test_tdc.py` (falling patterns saturate) |
| DR10 | A gain change rescales the stored integral | Integrator in fine-code units; gear scales both gains without touching it | `tests/test_rtl_filter.py` (a gear change moves the code by less than one LSB) |
| DR11 | Fine gain at lock differs from what kp assumes | 17-entry look-up from the thresholds (gain 1 at every code) | `tests/test_fine.py` (look-up of a known Gaussian threshold set). Bandwidth and phase margin over the 8 samples are open (model bench) |
| DR12 | DCO fine quantisation over budget; proportional dead zone | First-order sigma-delta on 4 fractional bits into the fine LSB | `tests/test_rtl_filter.py` (the mean equals the fractional code). Jitter by source is open (model bench) |
