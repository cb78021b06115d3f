Design review
=============

The plan was reviewed before circuit work, and the design again after the first loop was
built. The reviewers saw only the requirements and the plan (or, for the built loop, its
netlists, benches, logic and waveforms), and reported faults that they could show with a
failing case. This is the one table of their findings: DR1 to DR12 from the first review of the
plan, R1 to R4 from the second, B1 to B18 from the review of the built loop, P1 to P6 from the
review of the revised plan, C1 to C17 from the review of the landed logic, model and repairs,
and Q1 to Q5 from the review of the plan revised after it. Each row names the test or run that
shows its fix, or says "open" with the part of the work that will show it.

Severity is high where the fault stops lock or a row, medium where it costs margin or run
time, and low where it only misleads a reader.

Plan, first review
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Nominal runs have no mismatch, so the 16 arbiters flip together and the loop runs
       coarse-only with a dead zone of +/-Tc/2.
     - high
     - The loop bench switches the kit's mismatch on at one named seed (11) in its own copy
       of the header, and takes every preset from decks with the same devices in the same
       order, so the presets come from the same draw as the run.
     - ``loop`` bench: figures ``seed`` and ``fine_span_tc`` (the span of its own draw).
   * - DR2
     - The TDC word is read and SEL moved on the REF edge that starts the next measurement.
     - high
     - TC, TF and CNT are read and SEL is registered on REF's falling edge.
     - ``tests/test_rtl_core.py`` (SEL changes only while REF is low). The flow's
       half-cycle constraints are open (flow script).
   * - DR3
     - XSPICE bridge defaults (1.0 V high, thresholds not at VDD/2, 1 ns edges) break the
       co-simulated loop.
     - high
     - Bridges at the corner's VDD, thresholds at VDD/2, 20 ps edges; every logic output
       drives its analog input through an sc_hd buf_2, and static codes come from sc_hd
       conb_1 tie cells.
     - ``benches/lib/loop_decks.tcl``, used by every loop deck.
   * - DR4
     - TF is retimed before the arbiters decide.
     - high
     - CLKR is TAP8 through a replica slope buffer at the slowest code and a delay chain.
     - ``fine_tdc`` bench: every conversion checks TF against the arbiters at CLKR and before
       the next REFF (figure ``clkr_margin_ns``).
   * - DR5
     - The transistor loop has no entry state and no run that fits 30 minutes.
     - high
     - loop_core's LOAD command loads a tracking state; the specification's two-run form.
     - ``loop`` bench, its figures named by run in its notes.
   * - DR6
     - The fine zero sits on a tap, not mid-bin, and the loop equation had the wrong sign.
     - high
     - Half a stage after the selector on the REF side; e = (s - 5) Tc + r, DIV late gives
       e > 0 and lowers the fine code.
     - ``tests/test_rtl_decode.py``, ``tests/test_tdc.py``, ``tests/test_rtl_filter.py``
       (sign in both orders). The stage's own centre offset is B13.
   * - DR7
     - After standby with a 20 C move the loop cannot get back into the window.
     - high
     - dco_count (built); a frequency loop on CNT, the divider's restart from retimed REF
       (B1), wide gear.
     - open: the model's relock run. The ``logic`` bench's wake after a 20 C rise at tt (the
       plant's assumed tempco) locks in 170 cycles; a 20 C fall with the DCO's transistor tempco
       hops a band and misses 4 us.
   * - DR8
     - No counter for band search and gain; harmonic false lock.
     - high
     - dco_count gives a 6-bit count latched at retimed REF.
     - ``count`` bench; the ten-cycle run checks CNT differences against N. ``logic`` bench,
       case twice_target_refused (slow, N = 12): held at 2 N fref for 51 cycles with no LOCK
       or CLK_EN, then relocked at N; band search counts CNT and never takes 2 N.
   * - DR9
     - Tc from the hit rate is wrong (7 bins bounded, falling edges counted).
     - high
     - Nine SAFFs on taps 0..8; only rising patterns are codes.
     - ``tests/test_coarse.py`` (Tc at 40 % and 60 % DIV duty), ``tests/test_tdc.py``.
   * - DR10
     - A gain change rescales the stored integral.
     - high
     - Integrator in fine-code units; gear scales both gains without touching it.
     - ``tests/test_rtl_filter.py`` (a gear change moves the code by less than one LSB).
   * - DR11
     - The fine stage's gain at lock differs from what kp assumes.
     - medium
     - 17-entry look-up from the thresholds (gain 1 at every code).
     - ``tests/test_fine.py`` (look-up of a known Gaussian threshold set). Bandwidth and
       phase margin over the 8 samples are open (model bench).
   * - DR12
     - DCO fine quantisation over its jitter budget; a proportional dead zone.
     - medium
     - First-order sigma-delta on 4 fractional bits into the fine LSB.
     - ``tests/test_rtl_filter.py`` (the mean equals the fractional code). Jitter by source
       is open (model bench).

Plan, second review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The lock window of +/-0.25 Tc is 2.3 sigma of the budgeted 8.7 ps rms at tt and
       1.6 sigma at fast, so 16 good cycles in a row come with a chance of about 70 % and
       14 %. Noiseless runs hide it.
     - high
     - The lock detector judges the mean of abs(e) over 16 cycles, with its own wider limit
       for loss of lock.
     - ``tests/test_rtl_lock.py`` (budgeted jitter holds lock); ``logic`` bench, case
       jitter_budget_r1 (8.7 ps rms at fast, Tc 55 ps): LOCK held 3000 of 3000 cycles.
   * - R2
     - A few percent of mismatch between the REFF and DIVF slope buffers shifts all 16
       thresholds together; the span and step rows cannot see it.
     - high
     - The centring trim of B13, set by calibration.
     - Project rows ``fine_cover_low`` and ``fine_cover_high`` (every corner, 8 samples).
   * - R3
     - The error formula added the current coarse bin to a residue measured from the previous
       cycle's tap, so a bin crossing gave the wrong sign.
     - high
     - e = (s - 5) Tc + r with s the bin that SEL held; the coarse code alone when the fine
       word saturates or the coarse bin is more than one bin from s.
     - ``tests/test_rtl_decode.py`` and ``tests/test_tdc.py``: crossings 6 to 5, 5 to 6,
       4 to 5 and 5 to 4.
   * - R4
     - REF sits at a fixed phase against the DCO edges that retime it for the counter, so a
       16-cycle sum can read 16 N +/- 1 while locked, and LOCK is refused.
     - medium
     - The lock detector accepts 16 N +/- 1.
     - ``tests/test_rtl_lock.py`` (counts within one of 16 N) and ``tests/test_rtl_core.py``
       (counter on its retiming edge keeps lock); ``logic`` bench, case counter_edge_r4: 370
       of 999 counts off N, LOCK held every cycle.

Built loop
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - DIV_RSTB is not retimed; released 80 to 170 ps before a divider clock edge, the first
       DIV edge comes one or two DCO cycles early (1.95 ns at tt).
     - high
     - REF retimed into the DCO domain by two flops sets a registered run flag; load and loadb
       come from one flop; the first stretch is N/2 - 2, so the first DIV rise comes N DCO
       periods after the rise that took REF (P2); N is latched only while the divider is held.
     - ``div`` bench: nine releases, N = 12 to 20, REF's phase stepped over one DCO cycle with
       one lead in the old window; every first count is N + 1 from the rise that took REF, and
       that rise lies -0.19 to +0.70 (tt), -0.23 to +0.66 (slow) and -0.25 to +0.64 (fast)
       periods after the REF rise; ``tests/test_edges.py`` (restart cases). Open at slow and
       -40 C: the counter miscounts at the bench's 1.918 GHz in all nine runs (failure notes).
   * - B2
     - The ten-cycle run used another fine code than its placing run (199 against 182), which
       moved the DCO's start by 40 ps and flipped the divider's race.
     - high
     - The placing run and the ten-cycle run share every code, the DCO's start and the
       divider's release; only REF and the controls timed from it move. The run starts
       about 0.2 Tc off lock and prints ``start_error_tc``.
     - ``loop`` bench outside CI, before the divider's new restart reached the loop decks: the ten-cycle run started 0.19 Tc (tt) and 0.20 Tc (slow) late of lock;
       ``tests/test_loopbench.py`` (``place``, ``shift``, ``tooth_margin``). With the
       restart released by retimed REF, DIV moves with REF unless the releasing REF edge
       crosses a DCO rise: the placing run prints the capture phase and the ten-cycle run
       needs 0.15 of a period of margin. With the divider's first count lengthened (P2) the
       sign-off run's placing run moves REF 337 ps with 0.34 of a period of margin (tt).
       make loop at tt then started 0.889 Tc early (revision 7a61808): a band load while the
       ring was stopped moved the DCO's first edge by 75 ps, as the placing run held its codes
       from the start. With the placing run driving the logic's code history (revision
       7be3885) it started 0.010 Tc from lock, 15 ps short of its aim. The placing run is
       now a deck with the logic, as the ten-cycle run's (failure notes); open until a
       make loop with it.
   * - B3
     - The deck runner's close blocked on an ngspice started with ``-o``, so parallel decks
       ran one after another (12 minutes lost in the loop bench).
     - medium
     - The runner reads ngspice's output from its pipe to EOF, which comes at exit, and writes
       the log itself.
     - Two decks of 150 s each ran side by side in 149 s through ``spice::run``; the run-cost
       table of the README.
   * - B4
     - fine_tdc 191 CPU-min, coarse_tdc 87, loop 44 min at tt alone; CI 118.6 of 120 min.
     - high
     - Deck runner fixed (B3); coarse bench in one ngspice run a sample; fine bench resolves
       only the lowest and highest thresholds, adding conversions where they are not yet
       bracketed, in one ngspice session a sample; the loop bench's calibration in two
       sessions from power-up, its fit and placing run in a third, its settling run stopped
       after 20 readings in a row within a window set from the calibration. A session loads
       the deck once: the kit's FET expansion costs 20 s for 800 devices and 100 s for 1900.
     - The run-cost table of the README. Open: the whole loop (calibration about 10 minutes,
       a settling cycle about 24 s, 65 cycles or more to show lock, the ten-cycle run about 20
       minutes) does not fit the 45-minute run, so the sign-off run gives the settling run 26
       cycles and leaves the ten-cycle run to ``make loop``; the fine bench at 1.5 to 3.1
       CPU-minutes a sample.
   * - B5
     - In the noiseless settling run the TDC's readings differ from the waveform's DIV - REF
       by 0.19 to 0.23 Tc rms over the locked cycles.
     - medium
     - The loop decks ran at ``xtrtol = 7``, under which an arbiter could flip more than once
       along a rising offset. The narrow sweep that sets the look-up and the settling
       run now run at xtrtol 1.
     - Project row ``tdc_error``: 0.022 Tc at tt and 0.053 Tc at slow (``loop`` bench outside CI, seed 11, before the divider's new restart reached the loop decks); pending.
   * - B6
     - The DCO reaches 1.156 GHz at slow with 4 to 5 fF of wire on ring nodes that run along
       a 255-unit bank; foot and head at minimum length; rise 1.3 to 1.4 times fall.
     - high
     - Wire estimates of 12 to 17 fF a ring node from the floor plan; a SPEED bit switches a
       second foot and head (stage 1's gated by EN); feet and heads at twice the least
       length; rise and fall within 0.89 to 1.05 of each other at tt.
     - ``dco`` bench: 1.291 GHz at slow, 0.472 GHz at fast, overlap 49.5 % at worst over the
       three corners and 42.3 % at slow and -40 C.
   * - B7
     - The divider and counter benches stop below the DCO's top, never release reset across
       the clock edge, never count at the bottom, and load with ideal capacitors.
     - medium
     - The div bench releases the divider at nine REF phases over one DCO cycle at 1.1 times
       the DCO's top measured in the same bench; the count bench runs at 1.1 times the
       top and at the bottom; loads are the next stage's inputs as built.
     - ``div`` and ``count`` benches at tt, slow and fast (make bench-div, make bench-count).
   * - B8
     - The settling run's oscillator is fitted on another draw and load (0.66 % period error
       at tt), and its divider is ideal.
     - medium
     - The oscillator is fitted on clock_core's own deck (same draw and load as the loop's
       transistor decks), through four codes with a quadratic's tangent at N * fref; the
       settling run's divider adds the measured divider delay.
     - ``loop`` bench notes: fit residual 0.12 to 0.14 ps at tt and slow.
   * - B9
     - Bridged logic inputs are unloaded.
     - low
     - One sc_hd inv_1 on every net that a bridge reads.
     - ``benches/lib/loop_decks.tcl``.
   * - B10
     - Transistor runs at about 30 points a DCO cycle; the noiseless CLK_OUT period scatters
       from 993 to 1013 ps.
     - medium
     - Core decks at a 20 ps largest step (57 to 60 points a DCO cycle), trtol 1.
     - ``loop`` bench outside CI: the ten-cycle run's CLK_OUT at 1.000 GHz (tt).
   * - B11
     - The lock decision and placement code have no tests; ``count_ok`` would read N with the
       loop open and ``sign_ok`` reads only the logic's words.
     - high
     - Tests for ``transistors``, ``place``, ``taps``, ``stage_delays`` and the oscillator fit;
       counts from CNT and from CLK_OUT; the sign judged in the logic and in the
       waveform (DIV - REF toward the middle, CLK_OUT period against the error).
     - ``tests/test_loopbench.py``, ``tests/test_lockcheck.py``, ``tests/test_presets.py``.
   * - B12
     - DIVB lags DIV by about one Tc, so a falling DIV is read 47 to 73 ps late and the
       coarse bench stops in 13 of 24 draws.
     - high
     - DIV enters through a matched splitter like START's (two inverters, and the shared first
       inverter with an always-on gate); the two edges' decision points sit 6 ps apart.
     - ``coarse_tdc`` bench: 24 of 24 draws pass, calibrated DNL at most 0.0205 Tc.
   * - B13
     - The fine thresholds' centre is set by the arbiters' own mean offset (sd 0.175 Tc); 14 %
       of draws fail a cover row even with a perfect path.
     - high
     - A centring trim in tap_sel (sign and 4 bits of about 0.06 Tc, on both paths, reaching
       0.80 to 0.85 Tc), set by balancing hits with 0 < TF < 16 in bin s - 1 against bin
       s + 1; the fine bench drives the stage through the taps, the selector and the
       half stage.
     - ``fine_tdc`` bench: cover rows met at every corner over 8 samples;
       ``tests/test_fine.py`` (the calibration). Open: the loop bench ties the trim to
       zero.
   * - B14
     - CLKRB lags CLKR by about 150 ps at slow into transmission-gate flops.
     - medium
     - CLKR and CLKRB from a matched splitter at twice the least size.
     - ``fine_tdc`` bench figure ``clkr_skew_ps``: 1.5 to 14.7 ps at slow and 0.4 to 5.7 ps at
       fast over 8 samples.
   * - B15
     - The fine bench's Tc reads 4.5 % high; the coarse bench loads every tap with an inv_1.
     - medium
     - The fine bench measures Tc with every tap loaded by what it drives, at a 10 ps largest
       step; the coarse bench loads TAP0..7 with the selector's inputs and TAP8 with the
       CLKR replica, taken from the netlists.
     - ``fine_tdc`` and ``coarse_tdc`` benches; ``tests/test_coarse_bench.py`` (port mapping).
   * - B16
     - ``m=`` without ``mult=`` draws single-device mismatch for multi-unit devices.
     - medium
     - ``mult=`` beside ``m=`` on every multi-unit device of tdc_coarse, tap_sel and tdc_fine.
     - An operating-point deck of 60 pfets: ``m=4`` alone gave 0.89 of a single device's
       spread, ``m=4 mult=4`` 0.47 (0.5 expected); the deck was run once and is not
       kept.
   * - B17
     - Benches sized their transients from a table keyed on the corner's name and stopped at
       the crossings (6 edges where 9 are needed at fast, 125 C, 1.71 V).
     - medium
     - Benches run to a count of edges, each run's step from a period measured earlier in the
       same bench; no table keyed on the corner's name is left.
     - ``dco`` bench at slow and -40 C and at fast, 125 C and 1.71 V (both pass); ``count`` at
       fast, 125 C and 1.71 V passes. Open: div and count at slow and -40 C (pending
       list, crossings).
   * - B18
     - At another seed, and at slow with seed 11, the loop bench's narrow fine sweep misses
       the thresholds and the bench stops.
     - high
     - The loop bench's sweeps widen on the short side until the fine word runs from 0 to 16,
       at most three times, then stop with a message.
     - ``loop`` bench at fast: the wide sweep widened once and calibrated. At tt, revision
       490b96c, seeds 17 and 29 calibrated (slope codes 1 and 0, spans 1.31 and 1.89 Tc)
       and their runs were stopped in the settling run to free the machine; open: at seed 5
       the calibration finished (slope code 1, span 1.31 Tc) but no count of the look-up
       qualified for the settling run's stop window, and the bench stopped in its presets.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With CLKR up to 7 ns after REF at slow, a half-cycle decode has 2.5 ns, and a 16-bit
       popcount alone takes 4 to 5 ns at the slow library corner.
     - high
     - Raw TC, TF and CNT registered on REF's fall; decode and filter in a full cycle; codes
       on the next fall: latency 1.5 cycles (PM 58.3 to 61.9 deg over alpha 0.105 to 0.195).
     - ``make -C rtl timing`` (Yosys and OpenSTA at ss_100C_1v60, 5 % derate): loop +1.66 ns,
       TDC inputs to SEL +0.40 ns, hold +0.37 ns; ``tests/test_rtl_core.py`` (codes on the
       second fall, response against zloop at latency 1.5); ``model`` bench PM 61.0 to
       61.1 deg at the three corners. The flow script's slack is open.
   * - P2
     - A divider restart through a synchroniser puts the first DIV rise 12 to 14 DCO cycles
       late, 90 to 130 Tc from lock; relock at fast takes up to 5.3 us.
     - high
     - The first high stretch loads N/2 - 2, so the first DIV rise comes N DCO periods after
       the rise that took REF: within one DCO period of its locked place at every release
       phase. With N/2 - 3 (the first build of B1's fix) the loop bench's placing run at tt
       found DIV 1.33 ns before its locked place, out of reach of any shift of REF.
     - ``div`` bench, as B1; with the div, ref_buf and coarse benches' delays the first DIV rise
       lies within 0.54 (tt), 0.81 (slow) and 0.63 (fast) of a period of its locked place at
       every phase (1.5 to 1.8 before). The loop bench's placing run prints it with the tooth
       margin (``tests/test_loopbench.py``: ``place``, ``tooth_margin``).
   * - P3
     - A signed 16-cycle mean crosses zero mid-transient (cycle 20 of a 3 Tc step, e =
       -0.38 Tc) and flags lock early.
     - high
     - Lock on the mean of abs(e) over 16 cycles at most 0.25 Tc; loss on its mean above
       0.75 Tc or 4 saturated cycles.
     - ``tests/test_rtl_lock.py`` (a step's undershoot is not lock) and
       ``tests/test_rtl_core.py`` (lock comes after the undershoot); ``logic`` bench, case
       phase_step_2tc, whose 2 Tc step peaks on the 0.75 Tc loss limit (failure notes).
   * - P4
     - A SPEED foot beside the EN foot conducts in standby, so the ring never stops at slow
       where 1.0 GHz needs SPEED.
     - high
     - Stage 1's SPEED foot is driven by SPEED and EN through a local NAND and inverter.
     - ``dco`` bench: with SPEED high, no crossing from 3 periods after EN falls, at every
       corner and crossing (6.5 to 38 uA left).
   * - P5
     - Balancing TF = 0 against TF = 16 hits within SEL's bin has a dead band as wide as the
       span's excess over one Tc.
     - medium
     - The calibration balances hits with 0 < TF < 16 in bin s - 1 against bin s + 1,
       interpolated between the trims that bracket the balance.
     - ``tests/test_fine.py`` (known answer, both orders, garbled input); ``fine_tdc`` bench;
       the logic's ``tdc_cal`` binary search on the same balance: the ``logic`` bench's cold
       starts centre the span within +0.039 to +0.057 Tc at tt, slow and fast.
   * - P6
     - The simulation budget summed to 258 CPU-min, not the 252 stated, with the dco bench
       below its measured cost.
     - low
     - Restated at 252 CPU-min with the dco bench at its measured cost plus SPEED.
     - The run-cost table of the README, from the CI run.

Landed logic, model and repairs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The sign-off run gave the loop bench 26 settling cycles and no ten-cycle run at tt and
       stopped it at once at slow and fast, so ``locked`` was 0 there by construction; the loop's
       rows came last.
     - high
     - The loop bench runs in full at every corner by one code path (no switch of what it
       measures); the closed-loop rows come first in the locked file; its decks take run-wide
       ngspice places by memory and count (benches/lib/places.tcl), the loop's first and the
       fast corner's before the others'. The settling run stops at the second check in a row
       (every 4 cycles) that judges it locked; the fit and the start run go beside the narrow
       sweep, and a start run is repeated only where the code it asks for lies outside the
       loaded code's reach. The CI run of 59e865f took 68.4 minutes (rows 65.4) against 89.4
       (rows 81.2) before. The 45-minute, 90 CPU-minute and 6.5 GB corner budget is not met:
       62.9 to 65.4 minutes and 109 to 118 CPU-minutes a corner, 6.8 GB for three decks in
       ngspice's default mode, since the 2 Tc step's tail needs 57 to 96 settling cycles at
       28 to 30 CPU-s each (README, run cost; failure notes, loop bench).
     - The sign-off run's ``loop`` figures at tt, slow and fast (README, results and run cost);
       ``tests/test_places.py`` (places, ``spice::session_later`` and ``spice::segments``).
   * - C2
     - tdc_error removed the mean over locked cycles, where the error barely moves: a TDC reading
       twice the true error scored about 0.05 Tc, a one-cycle misalignment 0.127 Tc.
     - high
     - Judged over the whole settling run, step included: gain and offset fitted over the fine
       readings with the gain held within 10 % of 1, coarse-only readings counted beyond their
       bin.
     - ``tests/test_loopbench.py``: a 2x scale and a shift of one cycle either way fail the
       row's 0.1 Tc; a gain of 1.05 passes, 1.5 and 0.5 fail; coarse readings within and outside
       their bin. The 0.125 Tc of the earlier sign-off run came from cycles still in the step's
       tail over which the mean was removed (README, loop bench).
   * - C3 to C16
     - Band hop at mid code, gear change opening the loop, typed-in tempco, the standby
       handshake, coherent flicker, the half stage, logic-driven ring lines, floating TSPC nodes,
       the slope code at its rail, weak logic cases, unapplied trims in the cover rows, the
       fine-LSB fault, the wide gear's margin and out_buf's fanout.
     - high to low
     - Open: the review repairs.
     - Open.
   * - C17
     - A ten-cycle run started within one fine step of lock (fast, 0.211 Tc) read 0 and moved the
       period by 0.006 ps, so its waveform sign check failed.
     - high
     - The run starts 0.3 to 0.5 Tc and at least two fine steps from lock, inside the lock
       window, placed from a start run of the same deck cut short; its correction is printed
       beside the model's for the same start. It starts with DIV early (aimed at -0.42 Tc):
       the look-up's count that reads 0 can own 0.27 Tc (fast), and from late DIV the loop
       stops at that share's upper bound, so a start 0.37 Tc late read 0.2 Tc and then 0
       (failure notes, loop bench).
     - ``tests/test_loopbench.py`` (starts of 0.2 and 0.6 Tc either way fail, 0.35 and -0.45 Tc
       pass, two fine steps of 0.25 Tc refuse a 0.4 Tc start); the sign-off run's
       ``start_error_tc``, ``start_ok``, ``correction_tc`` and ``model_correction_tc``.

Plan revised after the landed logic
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1 to Q3
     - A band step counted too coarsely for a continuing hop, a divider restart alone leaving
       the wake up to 12 Tc out, and a wide gear of a plain shift.
     - high
     - Open: the review repairs.
     - Open.
   * - Q4
     - LOCK rises mid-undershoot of a 2 Tc step (cycle 22 to 24), and a waveform check against
       its own mean passes a standing offset.
     - high
     - Eight locked cycles before the step give the locked phase; locked needs LOCK over the
       run's last 16 cycles, DIV - REF within 0.1 Tc of the locked phase at each of them and
       their counts at N. The run is judged so every 4 cycles from the step's 20th and stops at
       the second check in a row that passes; its longest length comes from the model at 0.7
       alpha (104 cycles), below the readings' gain of 0.81 to 0.89. The settling run's
       behavioural counter gives CNT from the fitted DCO's phase, so the logic's own count check
       works there.
     - ``tests/test_lockcheck.py`` and ``tests/test_loopbench.py``: never locked, LOCK lost two
       cycles before the end, a standing offset of 0.15 Tc either way with LOCK held, a run cut
       36 cycles after the step, a lone count of 19 or 21 (a 19 then 21 passes);
       ``tests/test_places.py``: the segments' stops, resumes and the judge's end; the sign-off
       run's ``lock_cycle``, ``phase_cycle``, ``final_deviation_tc`` and
       ``settling_cycles_run``.
   * - Q5
     - A 1.5 Tc step puts the first coarse-only reading on the bin 6/7 tap, 0.5 Tc off: 0.081 Tc
       of the 0.1 limit over 38 cycles.
     - medium
     - A 2 Tc step, onto bin 7's middle; readings decoded from the coarse bin alone are judged
       by their bin.
     - ``tests/test_loopbench.py`` (coarse readings 0.4 Tc off pass, 0.7 Tc off count by their
       excess); the sign-off run's ``step_tc`` and ``tdc_bin_misses``.
