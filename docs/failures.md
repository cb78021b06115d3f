# Design failures

Each entry is a failure met while building the first-cut loop, with its cause and the fix that
went in. Entries are grouped by block, in the order they were met.

## DCO

- **Binary fine weights all came out as one unit.** `m=` on an instance of our own subcircuit
  was not passed to the kit device inside, and ngspice gave no warning. The unit count is now a
  `units` parameter that sets `m` and `mult` on the kit device itself.
- **Ring drew 17.6 mA and did not run.** Internal nets `foot` and `head` matched the ports
  `FOOT` and `HEAD`, because SPICE names ignore case, so the stacks were shorted. The nets were
  renamed.
- **Band switch too weak.** A varactor switched through its source and drain gave only about
  3:1 on/off, below the 3.5:1 tuning ratio the bands need. The band unit is now an nfet pass
  switch into a PMOS gate capacitor (14:1).
- **Fine code not monotonic.** Code 16 was 0.33 ps faster than code 15, because the
  thermometer line's driver was weaker per unit than the binary drivers. Each driver is now
  scaled with its units.
- **Fine LSB 0.72 MHz at slow.** A PMOS varactor fine bank grew 1.7 times at slow against 1.2
  times for the band step. The fine bank is now an nfet_01v8_lvt varactor behind one inverter
  and the ring is 1.3 times wider; the varactor was then widened to 0.47 um and the band unit
  cut by 8 % to bring the overlap back from 29.7 % to 40 % at tt.
- **Bench too slow.** Kit inverters on the 19 static fine-code pins doubled the run time. Those
  pins are now set by a source through 1 kohm, with the figures unchanged.

- **SPEED's driver drove its own pin.** The internal net `speed` was the port `SPEED` (SPICE
  names ignore case), so SPEED high gave wrong frequencies. The nets are now `sfoot`, `sfoot1`
  and `shead`.
- **Wire estimates from the floor plan cost the top at slow.** With 12 to 17 fF on each ring
  node (each runs a band row, and ring1 the fine bank too) the first cut lost 1.0 GHz at slow.
  A SPEED bit switches a second foot and head in parallel, at no ring-node load; in stage 1 it
  is gated by EN, or the ring would run on in standby.
- **Balancing rise and fall raised the bottom at fast.** A ring pfet at 4.1 times the nfet moves
  the trip point up, and the band capacitor counts only while the node is below about
  VDD - Vtn, so the first SPEED cut's slowest code at fast was 0.546 GHz and its top at slow only
  1.199 GHz. SPEED low is now starved harder (foot 0.85 times the ring nfet), the band capacitor
  is 2.6 um2 and the ring pair 1.18 times wider: 0.472 GHz at fast, 1.291 GHz at slow.
- **Bench timed by the corner's name.** Each transient was sized from a period guess scaled by
  a table keyed on the corner, so at fast, 125 C and 1.71 V the bench stopped with 6 edges where
  it needed 9. Each point now runs to a count of edges, with its time step taken from a period
  measured earlier in the same bench.
- **The edge counter over-counted.** A capacitor driven from an ideal copy of OUT rang under
  trapezoidal steps, so the probe stopped before its second edge. A 50 ohm series resistor
  (50 ps) damps it.
- **False non-monotonic fine code at slow, -40 C** (-0.05 MHz from code 128 to 129). The codes of
  one band shared a fixed time step, so each code's edges fell at a different place in the
  grid. Each code's step now comes from its period, interpolated between the band's measured
  ends.
- **dco bench at 10.9 CPU-minutes at fast,** with a probe a point and two fine curves. Probes
  only where the next point can be faster, band ends over 3 periods, one fine curve and runs
  that stop half a swing after their last needed edge bring it to 5.8.

## Divider, counter and buffers

- **Divider stopped dividing at 1.6 GHz (tt).** The terminal-count decode feeding a heavily
  loaded load select settled 590 ps after the clock, later than a 625 ps period. The count
  before the last is now registered, so the load select comes straight from a flop.
- **Divider clock buffer drove its own input.** An internal net `clk` was the port `CLK`. It was
  renamed `clock`.
- **TSPC outputs dip after every rising edge.** A TSPC flop holding 1 with D = 0 falls to about
  0.5 V for 50 ps, so sampling it on that edge is a race. DIV and CNT are now taken by static
  master-slave flops on the falling edge.
- **Counter never captured at 1.6 GHz.** The capture enable drives 12 mux inputs and arrived
  330 ps after the edge, later than the falling capture edge. Larger enable drivers bring it to
  140 ps.
- **Runt check miscounted at slow.** An edge cut off by the end of the run counted as a runt,
  and the power-up flush of the enable flops as a gap. Pulses are now judged only when whole,
  from 3 ns on.
- **`meas ... deriv ... when` fails in ngspice 45.** The slope is taken with `let` and read with
  `find ... when`.

- **Divider restart raced the DCO.** DIV_RSTB fed the load gate directly, so a release near a
  DCO edge freed counter bits on different edges; released 80 to 170 ps before an edge, the
  first DIV edge came one or two DCO cycles early (1.95 ns at tt in a core deck), which is why
  the ten-cycle run started outside the window. REF is now retimed by two flops into a
  registered run flag, load and loadb come from one flop, the first stretch is N/2 - 3 to
  absorb the retiming (N/2 - 2 since, below), and N is latched only while the divider is held.
- **A DIV retimed on the falling edge comes too late.** It arrives half a DCO period plus
  358 ps after the rise (1.8 GHz, tt), beyond one DCO period at some release phases. DIV is now
  retimed on the rising edge from the half flag's next value.
- **Release taken by the REF rise before DIV_RSTB.** In a bench draft DIV_RSTB rose 1.3 DCO
  periods after a REF rise, inside that rise's retiming, and the divider started from it (first
  count 8 for N = 12). DIV_RSTB must rise at least 3 DCO periods after a REF rise; the logic
  raises it at a REF fall.
- **Counter missed a whole REF period at 1.8 GHz (tt).** Its capture enable settled 0.38 ns
  after the rising edge, later than the falling edge that sampled it. The second synchroniser
  flop now passes a falling-edge static flop that clocks six static capture flops half a cycle
  away from any counter change. The old bench never saw it: it stopped at 1.6 GHz, and its REF
  period held whole DCO periods.
- **Release near REF's sampling instant at slow, -40 C (open).** With REF 131 ps after a DCO
  rise at N = 18 and 1.65 GHz, the run flop caught the release but the load flop, two gates
  further on, missed it, so the first DIV rise came 5 DCO periods early. Eight other phases
  pass there, and all nine at tt, slow and fast. A third synchroniser flop with the release
  registered, or a resolving static first flop, is the fix to try.
- **The first DIV rise came more than one DCO period early of lock.** With a first stretch of
  N/2 - 3 the first rise came N - 1 cycles after the DCO edge that took REF: in the loop's
  placing run at tt, 0.44 ns before the next REF point against a locked place of +0.875 ns, and
  no release phase could reach the lock window. The stretch is now N/2 - 2: the first rise comes
  N cycles after that edge, +0.34 to +1.39 ns from the next REF point at tt, within 0.54 of a
  period of lock at every phase (0.81 at slow and 0.63 at fast by the div, ref_buf and coarse
  benches' delays).
- **A load gated by the run flag made slow and -40 C worse.** A nand2 of the load flop and the
  run flag in place of the load inverter, so that one clock rise takes the release in both,
  gave wrong counts from the first run at 1.918 GHz. Reverted.
- **The divider doesn't count at slow and -40 C at the bench's clock (open).** At 1.918 GHz
  (1.1 times the DCO's 1.744 GHz top there) the divider miscounts in all nine runs, with the
  first stretch of N/2 - 3 and of N/2 - 2 alike, and odd N gives no second rise: the counter
  runs out of speed there (the earlier note on one release phase was written at 1.65 GHz). The
  counter's path needs speeding up before the release race can be judged there.
- **The counter doesn't count at slow and -40 C at the bench's top clock either (open).** `make
  crossings` (revision 0e1e76e): at 1.918 GHz dco_count's differences read 55, 7, 56, 7 where
  39 or 40 were due; at the DCO's bottom there (0.350 GHz) it counts right. At fast, 125 C and
  1.71 V both the divider (every release within one DCO period, duty 50.3 to 54.3 %) and the
  counter (1.709 GHz and 0.312 GHz) pass. Both TSPC counters run out of speed between the
  DCO's top there (1.744 GHz) and 1.1 times it; the band search must not rely on CNT in the top
  bands at slow and cold until they are sped up.

## Coarse TDC

- **Trim capacitors switched through their own channel left too much load** (94 to 157 ps a
  stage at mid code). Gate capacitors are now switched through transmission gates, so the off
  load is only the switch's diffusion.
- **The last stage ran 12 ps fast,** because node 8 had no next stage. A dummy stage loads it.
- **The START splitter skewed the two lines,** the one-inverter side leading by 5 ps. An
  always-on gate on the short side brings it within 0.5 ps.
- **8 to 10 ps between the lines' rising and falling edges** with a p/n ratio of 2.2; it is
  now 2.8.
- **The half stage did not track Tc over the corners** as a plain MOS capacitor on a small
  inverter (+5.6 / -4.4 ps). It is built from the trim's gate-and-capacitor units.
- **Tap times wrong by up to 6 ps with 100 ps steps.** The coarse bench keeps the maximum
  step at 10 ps.
- **A falling DIV edge in the middle of a bin was misread in some draws.** DIVB was DIV through
  one small inverter and lagged it, so on a falling DIV the samplers' inputs crossed near 0.11 V
  with both input devices off; in a nominal bisection at tt the falling edge's decision sat 77 ps
  from the rising edge's, and the coarse bench stopped in 13 of 24 draws. DIV now enters through
  a matched splitter like START's (DIVP through two inverters, DIVN through the shared first
  inverter and an always-on gate), crossing at 0.83 and 0.86 V. The two edges sit 6 ps apart and
  24 of 24 draws pass.
- **Coarse bench at 3.6 CPU-minutes a sample.** Two ngspice runs a sample, 6 ns cycles, 64 kit
  inverters on static trim bits and the sparse solver. One run with two transients (sources
  altered between them), 4.5 ns cycles, ideal trim sources and KLU (identical tap times and
  words on a slow deck) bring it to 1.3 to 1.5. A 40 ps maximum step moved stage delays by up to
  5.4 ps and was not kept.
- **Falling case placed with the rising driver delay.** DIV landed 0.22 to 0.27 bins late; the
  DIV driver is now timed on both edges.
- **Coarse bench at 1.6 to 2.2 CPU-minutes a sample on a loaded machine.** Every step sat at the
  10 ps maximum over 25.7 ns of transient, about half of it idle, after about 40 s of expansion
  and parsing. 3.5 ns cycles in the sample deck, bypass=1 and only the read nets saved bring
  the time points from 2721 to about 2330, 18 to 22 % less CPU in paired runs; stage delays
  move by 0.035 ps at most, and the calibration's trim word moved in 4 of 24 draws that sat on
  a deadband edge (dnl_cal within 0.005 of before).
- **One reading "just before the next cycle" checked late samplers before they precharged.**
  With shorter cycles it would come before TAP5..8 fell at slow; each TCi is now read 0.1 ns
  before its own tap rises again.
- **A coarser step moved the stage delays.** trtol 1 with a 20 to 200 ps maximum step put the
  taps 1.6 to 2.4 ps off; a 15 ps fixed step moved stage delays by 0.49 ps. Not kept.
- **Stage 8 reads long with the loads as built.** TAP8 drives the CLKR predriver (2.94 um of
  gate) where TAP0..7 drive a selector input (1.42 um), so stage 8 calibrates to trim 6 or 7 in
  every draw. Open: a matching dummy load on TAP0..7, or a CLKR input as small as a selector
  input.

## Fine TDC

- **Arbiter offset larger than estimated.** The hand estimate from the kit's threshold mismatch
  was about 20 mV; simulation gave an effective 68 mV, so the planned 3 to 5 ns ramps made the
  threshold spread 3 to 4 times too wide. A stronger ramp pull-up (W = 6, L = 0.6) gives ramps of
  0.45 to 0.9 ns over the slope codes.
- **Slope range too narrow.** 1.5 um load capacitors gave a code-7 to code-0 span ratio of 1.7.
  5 um by 0.8 um PMOS capacitors give about 3.
- **A retiming flop lost its value on a slow CLKR edge,** but only with 1 ns maximum steps and
  the default trtol. The bench uses trtol = 1 and checks every TF word against the arbiters at
  CLKR and before the next REFF, so a wrong capture fails the run.
- **Thresholds centred away from the bin's middle.** The centre is set by the arbiters' own
  mean offset (sd about 0.18 Tc over draws), which no sizing removes because the span is
  normalised. tap_sel now carries a centring trim (sign and 4 bits of a unit of about 0.06 Tc on
  both paths, so off-state loads cancel), set by balancing hits with 0 < TF < 16 in bin s - 1
  against bin s + 1. A first unit of 0.42 um gave 3.5 ps and reached only 0.65 Tc; 0.64 um
  reaches 0.80 to 0.85 Tc.
- **CLKRB lagged CLKR by 150 ps at slow** into transmission-gate flops. CLKR and CLKRB now come
  from a matched splitter; a first one at minimum size still spread to 30 ps over draws at slow,
  and one at twice the size keeps the skew within 10 ps.
- **The fine bench missed the selector's share of the centre.** It drove REFF and DIVF directly.
  It now drives the stage through tdc_coarse's taps, tap_sel and its half stage. Its first sweep
  placed DIV 108 ps late, because DIV went through buf_2 and buf_4 where the tap went through
  the line's own tap buffer; both now go through the tap buffer.
- **Full conversion's CLKR fall landed in the next conversion** with a 12.5 ns period; the full
  conversion is 18 ns.
- **Negative decision margin.** The arbiters' outputs move when DIVF falls, and the window ran to
  the tap's fall; it now ends at DIV's fall.
- **A sweep of +/-1.7 Tc left an arbiter outside** at tt (sample 5); the sweep is +/-1.9 Tc.
- **Slope code chosen from a prediction alone took code 4 at 1.13 Tc** (tt, sample 6); the
  measured span of a second sweep now decides.
- **`m=` without `mult=` drew single-device mismatch.** In an operating-point deck with 60
  pfets of 5 by 0.8 um, `m=4` alone gave 0.89 of a single device's spread where 0.5 is right;
  with `mult=4` it gave 0.47. Every multi-unit device now has both.

## Logic

- **The one-cycle loop path missed the slow corner by 17 ns.** The path is now 1.5 cycles: raw
  words at REF's fall, decode and filter through gain tables over a full cycle, codes at the next
  fall. `make -C rtl timing` closes at ss_100C_1v60 with a 5 % derate (loop +1.66 ns, TDC inputs
  to SEL +0.40 ns, hold +0.37 ns).
- **ABC's default script turned Yosys's Brent-Kung adders into ripple carries.** A 35-bit add
  took 13.1 ns against 4.1 ns. The script now runs strash, dch, map, buffer and sizing without
  dc2 or scorr.
- **Unbuffered nets of fanout 196 to 301 took 23 to 27 ns** (first estimate: -41 ns). ABC now
  buffers to a fanout of 8.
- **The CNT difference sat on the half-cycle input path** (-0.37 ns). The raw CNT is registered
  and the difference taken a cycle later.
- **The TC to SEL path was mapped at minimum sizes** (-0.08 ns). `tap_select` keeps its own level
  and is mapped for its 2.7 ns.
- **ABC and dfflibmap picked lpflow isolation cells.** They are now left out.
- **Holding the dithered fine LSB during a table refill drifted DIV by 5.5 ps a cycle** (2.2 Tc
  over the 32-cycle fill at N = 20). The sigma-delta now runs on the held code.
- **lock_detect relocked one sample after a saturation loss.** A loss now empties the window.
- **A load with the wide gear lost its integrator** to the bumpless shift. A load-set gear now
  skips the shift.
- **The table registers took every fall.** Vectorless flop power was 5.3 mW at tt; they now sit
  on a gated clock.
- **The loop bench's logic needs 33 falls after reset to fill its tables.** A 40-pulse bench
  clock (PRE) fills them before REF's first edge.
- **A tracking-state load was taken as lock at once.** The sequencer read the loop path's LOCK
  from before the load, which reaches the loop path a cycle later; with the DCO loaded at twice
  N fref, LOCK and CLK_EN stood for 17 cycles. The sequencer now takes LOCK only after the shift
  to normal gear, well after the load (below).
- **Trims random-walked.** Two-sweep passes with a 1/64 dead band never settled, and a stage
  ended 5.3 % off: the first-order sigma-delta keeps DIV within N fine steps (about 0.09 Tc) of
  its ramp, so a pass scatters by about 5 %. The 16-sweep weight pass now re-trims past 1/32;
  the worst stage is 0.4 to 3.1 % off.
- **The logic bench expected the slow stage at trim 0;** the balanced-mean counters meet it
  halfway. The case now checks that it is trimmed fastest.
- **The register case counted earlier cases' unlocked cycles.** It now counts its own.
- **The plant took 266 us a step** through `np.interp` for each stage; cached, 66 us.
- **Lock dropped for 85 cycles after the shift to normal gear** (cold starts, slow stage, N
  change), once the logic bench ran the loop path itself in place of the stand-in it was
  written against: a gear shift refills the loop path's tables and clears its LOCK a few cycles
  later, and the sequencer took the LOCK from before the shift, then fell into relock. It now
  takes lock only 8 cycles after the shift. The wake after a 20 C drift then took 209 cycles
  against 200; the wide gear now lasts 48 cycles (190 cycles).
- **A wake with a band hop didn't lock: the frequency watch's first block summed 15 counts.**
  A DCO on N fref read 15 N there, exactly on the 1/16 limit. The wake after a 40 C fall at
  fast, pulling in from a -16 Tc restart phase with the DCO 0.4 % slow, read one count short,
  the band search restarted and the wake ended at band 16, 1.7 % slow, with no lock in 600
  cycles; the loop path's band hop never fired. Every block now sums 16 counts
  (`frequency_watch`, with its unit bench): the wake locks in 277 cycles.
- **A wake spent 32 cycles on a table refill twice.** The load's shift to the wide gear and the
  shift back each held the codes, and in the second hold an unsettled loop's phase walked up to
  7 Tc. The wide gear's tables now refill while asleep, and the shift to normal gear comes with
  the wide gear's lock (48 cycles at most): 246 cycles.
- **A frequency correction took a 32-step division.** It is now 13 steps from the remainder,
  with an immediate hop where the correction exceeds a band: 52 cycles a correction, 230 cycles
  for the wake with a band hop.
- **A wake with a band hop misses the 200-cycle budget (open, 230 cycles)** after the three
  attempts above. What remains is the 32-cycle hold at the shift to normal gear: rescaling the
  tables at once (a trial branch) reached 193 cycles, but there the 2 Tc step stayed under the
  loss limit at the bench's seed (0.737 Tc).
- **The documents claimed the 4 us relock where a 20 C fall misses it.** The logic bench's
  standby case moves the plant's DCO only upward at tt, by a tempco typed in as assumed
  (0.1 %/C), so its wake never needed a band hop. In a run outside the committed benches (the
  logic in Icarus around a plant whose DCO and coarse line were fitted to clock_core's
  transistor runs at 27 and 7 C, tt, N = 20), the DCO's period at 7 C was 3.5 to 3.7 % shorter
  (SPEED 1, bands 14 to 17), about 0.18 %/C; lock at band 13, fine code 176.7, left N fref
  beyond the fine code's reach after a 20 C fall, and the wake hopped to band 14 and reached
  LOCK and CLK_EN in 222 cycles (4.44 us). The README, the pending list, the logic description
  and DR7 now say that the relock row is not met and that a 20 C fall at tt hops a band; the 170
  cycles are tied to the rise. In the same revision the GEAR register's row says that a held
  wide gear can leave the bandwidth and phase-margin rows, and the cold start's cycles are tied
  to the logic bench's plant with the bound the calibration's pass limits set.
- **A 2 Tc step sits on the loss limit (open).** The loop equation at 1.5 cycles of latency
  gives the 16-cycle mean of |e| a peak of 0.747 Tc at alpha 0.15 (0.682 at 0.195, 0.924 at
  0.105) against the 0.75 Tc loss limit, so whether the logic bench's phase_step_2tc flags loss
  turns on the plant's noise draw: flagged at seeds 1, 5 and 6 (peaks 0.745 to 0.775 Tc), missed
  at 2, 3 and 4. A loss limit of 0.5 Tc flagged it at seeds 1 to 4 in a trial, and keeps 0.26 Tc
  above the worst 16-cycle mean under the budgeted jitter at fast (0.236 Tc); it changes the
  architecture's figure and is not made.

## Model bench

- **The fine sweep missed arbiters.** Before the centring trim the thresholds' mean sits 0.41 to
  0.45 Tc early of bin 5's middle, so a +/-1.1 Tc sweep at slope code 3 missed arbiters. The
  bench now sweeps at slope code 1 from -1.5 to +0.5 Tc, with a widening run where one falls
  outside.
- **Two ISF kicks came 1.25 periods apart,** as the phase restarts low on each new node. One
  more cycle now lies between nodes, and a pytest case holds it.
- **The reference buffer's stages sat off their trip points** when held at the transient's
  input level (1.44 V for stage 1, behind the 50 ohm source). A DC sweep now finds each stage's
  trip point before .noise.
- **The first working run took 5.86 CPU-minutes at tt** (36 fine conversions, ISF at reltol
  1e-4). Slope code 1 with 20 conversions and one ramp, 3 band points and reltol 1e-3 (the same
  ISF within 2 % of its peak) bring it to 3.5 to 4.6 CPU-minutes a corner.
- **`make phase-noise-plot` stopped before plotting,** as `signoff sim` exits 1 on the unbuilt
  relock row; the plot now reads the bench's model.json whatever the exit.

## Loop bench

- **Shared deck runner could not read its pipe.** `open |ngspice ... > log` is refused by Tcl
  when the output is redirected. ngspice then wrote its own log with `-o`.
- **Parallel decks ran one after another.** With `-o` the pipe reads EOF at once, and the
  blocking `close` that follows waits in the event loop until that ngspice ends, so the next
  deck could not be launched; the loop bench's ten-cycle run waited 12 minutes for the
  settling run. The runner now reads ngspice's output from the pipe, whose EOF comes at exit,
  and writes the log itself. Two 150 s decks now take 149 s side by side.
- **Logic never left reset.** RESETB started low, so its asynchronous reset saw no falling edge
  and the registers stayed unknown. The bench now drives RESETB high, low, then high.
- **The closed TDC deck ran 45 s per reference cycle.** The XSPICE bridges make ngspice drop
  trtol to 1. With `.option xtrtol=7` and KLU the same TC and TF words come at 12 s a cycle.
- **The fine look-up sent tied thresholds to the ends of the span.** The swept calibration
  gives thresholds on a grid, so some are equal; the look-up treated the count between two
  equal thresholds as never seen and gave it the value beyond the span (about +/-1 Tc). The
  settling run then read +/-1 Tc for DIV inside the bulk of the arbiters and limit-cycled by
  about +/-0.3 Tc. A count between seen counts now stands where its tie is, and the presets
  refuse a look-up that falls with the count.
- **The whole-PLL subcircuit ran unpowered.** ngspice 45 loses the connection of every
  subcircuit port past the hundredth, silently; the PLL's wiring level had 112, so VDD reached
  no block. The wiring level is now two subcircuits, tdc_core (73 ports) and clock_core (43).
- **The ten-cycle run started with DIV early of the window.** The placing run and the
  ten-cycle run used different fine codes (199 against 182, as LOAD floors the fine code), which
  moved the DCO's start by about 40 ps and flipped the divider's restart race (see the divider's
  notes). The two runs now share every code, the DCO's start and the divider's release; only REF
  and the controls timed from it move. The run now starts 0.19 to 0.20 Tc late of lock.
- **TDC readings off the waveform by 0.19 to 0.23 Tc rms in the settling run.** The loop decks
  ran at `xtrtol = 7`; the sweep's counts rose and fell along a rising offset (8, 7, 4, 4, 5, 9,
  12, 5, 13) where each arbiter must flip once. At xtrtol 1 each flips once, and the readings
  follow the waveform within 0.022 Tc rms at tt and 0.053 Tc at slow. The run takes about twice
  as long.
- **A loop deck read a header being rewritten.** Each deck with a mismatch seed rewrote the
  run's copy of the corner header, so once decks ran side by side a later deck could truncate
  the file under an ngspice still reading it ("too few nodes" in the kit's cells, no simulation
  run); that is the likeliest cause of one run of the loop bench at tt that stopped in its
  stage-delay decks. The copy is now written once a run, through a temporary file and a
  rename, and the next run passed those decks with the same trims as before.
- **ngspice ran two threads a deck.** Its default is two, and `set num_threads=1` inside a
  `.control` block comes too late. ngspice now starts in the deck's folder, where a `.spiceinit`
  sets one thread.
- **The settling run stopped inside a wide fine step** (tt). Near lock the look-up steps from
  -0.13 Tc (count 6) to +0.09 Tc (count 7); the readings sat at -0.13 Tc while the waveform's
  error was -0.18 to -0.29 Tc, and the rule of 20 readings within 0.25 Tc stopped the run one
  cycle after the waveform entered the window. The run then stopped on the mean of the last 20
  readings' size and their signed mean, which waits too long (below); it now stops on a window
  of readings set from the calibration.
- **A straight-line oscillator fit left 0.58 ps at its points.** The fit is now a quadratic
  through four codes, taken by its tangent at N * Tref (0.12 ps).
- **Deck load time grows faster than the device count** (300 transistors 4.9 s, 1200 transistors
  41 s); a core deck takes 2.5 to 5.7 minutes and 2.8 GB before its first time point.
- **At slow the ten-cycle run's CLK_OUT period drifted after the DCO's start** (+0.10 to
  +0.21 ps above 1 ns, against 999.97 ps in the placing run), hiding a correction of about
  0.1 ps, so the waveform's sign check failed. Open: a longer warm-up before the placing run, or
  a period check against the logic's codes.
- **The closed-loop runs cost 45 to 55 minutes and 100 to 112 CPU-minutes a corner** (at slow:
  settling 38.5, ten-cycle 28.5, placing 8.0, narrow sweeps 15.4, fit 5.6, wide sweeps 8.3, trims
  5.7, ramps and band 2.1). The sign-off run holds them to tt; make loop-corners runs slow and
  fast.
- **Every deck paid minutes before its first time point.** ngspice's expansion of the kit's FET
  subcircuits (each instance copies the binned model cards) grows faster than the device count:
  6 s for 400 FETs, 24 s for 800, 80 s for 1600, 94 to 110 s for the TDC decks' 1900 devices,
  and parsing adds a quarter again; the TDC decks' operating point then failed gmin stepping
  (4500 iterations, a minute) before source stepping converged. The calibration now runs in two
  sessions (one ngspice process each, the deck loaded once, the sweeps run one after another
  with the code pins and the swept phase altered between them), the fit and the placing run share
  one, and the settling deck goes straight to source stepping (gminsteps=0).
- **gminsteps=0 stalled the core decks.** Their source stepping fails too, and ngspice's last
  fallback (a transient from zero) ran 17 CPU-minutes without reaching the placing run's first
  time point; the core decks keep ngspice's own order (true gmin stepping converges).
- **A session's second sweep stalled in its operating point.** The calibration deck's source
  stepping converged at trims 0 and failed at the calibrated trims, and the fallback took
  minutes a run. The calibration runs now start from power-up (uic): the supplies at their
  level, the nodes at 0 V, 2 ns before REF's first rise; TAP4 at that rise came within 0.2 ps of
  the run from the operating point.
- **The logic can't run twice in one ngspice process.** A second analysis with d_cosim did not
  restart Icarus (its initial block ran once, the outputs stayed at 0) and quit then hung, so
  the calibration sessions drop the logic: SEL is held by a source, TC and TF keep the logic's
  input cells, and the words are read from the waveform at REF's fall, where loop_core
  registers them. The settling and ten-cycle runs keep the logic, one deck each.
- **Bypass and HSPICE mode did not pay.** With bypass=1 the TDC deck's source stepping failed,
  and its transient was no faster; `ngbehavior=hsa` prunes the unused model cards (expansion
  eight times faster) but deals the mismatch draws to other devices, ran the transient 1.7
  times slower, and its operating point failed on the TDC deck.
- **The settling run's stop rule waited for a balanced mean.** From a 3 Tc step the model's
  error undershoots to -0.41 Tc and returns with the integrator's slow tail (-0.25 Tc at cycle
  44), so a signed mean within 0.0625 Tc over 20 cycles comes near cycle 90, 25 cycles after the
  errors hold the lock window. The run now stops after 20 readings in a row within a window set
  from the calibration: one 64th of Tc below the smallest reading of any count whose share of
  the sweep reaches outside +/- 0.25 Tc, so a reading within it comes from a count held inside
  the lock window (14 64ths at tt, seed 11).
- **The divider's new restart put DIV 1.33 ns before its locked place** (tt, seed 11: the first
  DIV rise 0.44 ns before the REF source's next 50 % point, lock at +0.875 ns). Released by REF
  retimed by two flops with its first count N - 1 cycles from the capturing DCO rise, the first
  DIV rise lies p + 0.49 ns - T after the REF edge (p the capture phase, T = 1 ns), -0.51 to
  +0.49 ns over release phases: the lock window (-4.5 to +3.5 Tc about lock) is out of reach by
  moving REF, and the placing run's tooth check stops the ten-cycle run. Open: a first count one
  cycle longer (+0.49 to +1.49 ns) holds the locked place at every release phase (design review
  P2). With it the placing run puts DIV 337 ps early of its aim, and REF's move leaves 0.34 of a
  period of margin.
- **The fit and the placing run ran at trtol 7.** Their deck has no XSPICE device, so
  `xtrtol=1` set nothing there and ngspice kept its default trtol of 7, while the ten-cycle
  run's deck, with the logic's bridges, ran at 1. Both are now given. At tt the fit moved from
  fine code 170.00 to 171.20, but the ten-cycle run still started 0.889 Tc early of lock (make
  loop, revision 7a61808): trtol was not what moved it (next note).
- **The ten-cycle run started 0.9 to 1.0 Tc early of where its placing run put it** (tt). The
  ten-cycle run's DCO made its first edge after EN 75 ps earlier than the placing run's. In the
  ten-cycle run the logic's outputs are low at the operating point, take the reset codes when
  RESETB falls and the loaded band and fine code at REF's first rise, 4 ns before EN; the
  placing run held the loaded codes from the start. A band unit switched in, and each fine line,
  kicks ring1, which the stopped ring holds only through one small pfet, and the node recovers
  over many nanoseconds: in a deck of the DCO alone at tt, the same history moved the first
  edge after EN by 86 ps with EN 4 ns after the load and by 24 ps with EN 15 ns after it. The
  placing run now drives the code pins and CLK_EN through the ten-cycle run's history, and the
  DCO starts 15 ns after REF's first edge in both runs. In the product the codes are kept
  through standby, so the wake sees no such load.
- **The loop bench waited for ever with two parallel decks.** Run with ADPLL_JOBS=2, the two
  calibration sessions held both places and the band search waited behind them. The bench now
  stops at once below 3.
- **With the 1.5-cycle logic, both closed runs stopped one measurement short** (make loop at
  tt, revision 10a5abf). The settling run's stop rule held 20 readings within its window, but
  the waveform held 19 cycles (the first of the readings came from an error just past 0.25 Tc),
  so the run was judged not settled; and the ten-cycle run's deck ended before its tenth
  measurement reached the log, which lags a measurement by two rises. The settling run now
  takes two readings more, and the ten-cycle deck one cycle more. Over its 9 measurements the
  ten-cycle run counted 20 each cycle, started 0.285 Tc late and corrected with the right sign
  in the logic and the waveform.
- **Four loop benches side by side ran out of memory.** Twelve ngspice processes (a core deck
  takes 2.6 GB, a TDC deck about 2 GB) filled the machine's 23 GB, and the kernel killed the
  oscillator session of the seed-5 run. Two loop benches at once fit.
- **A power-up flick read as a REF edge** (slow). The calibration runs start from power-up
  (uic), and TAP7 rose and fell between 0.18 and 0.22 ns, before REF's first edge, so the stage
  delays found one edge more on one tap and the bench stopped. Rises before REF's first edge are
  now left out.

- **The settling run could not show lock by construction.** The logic's LOCK needs CNT to sum
  to 16 N +/- 1, and the settling run tied CNT to 0, so LOCK stayed low whatever the phase
  (tt, cycle 60, readings at -8/64 Tc for 10 cycles). A behavioural counter now gives CNT from
  the fitted oscillator's whole cycles.
- **The counter's bits doubled the settling run's cost.** Each bit followed the count and drove
  the logic's input cell, which switched every nanosecond: about 45 s a reference cycle at tt
  against 24 to 37 s before. A sample-and-hold of the count at REF's rise stopped at its first
  window with a time step too small (44 cycles into 1 pF through 1 S). The bits now drive the
  logic's bridge alone: 432 against 389 CPU-s for ten cycles beside the same deck with CNT
  tied, side by side.
- **ngspice's hs mode slowed the settling run.** Side by side on the same ten cycles, its TDC
  deck loaded in 7 s against 90 s but its transient took 404 against 333 s (5038 and 5063
  accepted time points), so the bench's decks stay in the default mode. Its memory is 2.19 GB
  a TDC deck and 2.64 to 2.95 GB a core deck there, against 1.77 and 2.4 GB in hs mode.
- **The ten-cycle run's start in the fit's session failed at slow.** A second analysis in the
  session found its operating point by gmin stepping from the fit's last state and stopped at
  17 ns with a time step too small on vss; at tt it ran. The start runs as a deck of its own.
- **The ten-cycle run walked with a clamped fraction** (tt, revision under test). The start run
  at whole code 79 gave 999.17 ps, which asks for code 81.6, but the preset's fraction is held
  within the loaded code's LSB, so the period stayed 0.53 ps short: DIV walked from +0.48 to
  -0.75 Tc over the ten cycles and both sign checks failed. The start runs again at the code
  that its period asks for, at most twice, as the placing run did. The run started 0.48 Tc
  late by the waveform (the logic read 0.39 Tc) against 0.4 aimed; the start runs have come
  0.01 to 0.09 Tc late of their aim at every revision, so the aim is now 0.33 Tc.
- **An uncentred fine stage reads a dead zone.** With the centring trim at zero (the loop bench
  ties it) seed 11's fine stage covers -0.40 to +1.08 Tc about bin 5's middle at tt, so a DIV
  between -0.5 and -0.40 Tc reads TF = 0 in bin 5 and decodes as 0. The ten-cycle run above
  read 0 twice while its phase passed through there. Open: the loop bench's calibration does
  not set CTRIM yet (pending list).
- **The load moved the locked phase** (tt, seed 11). The load applies the whole fine code, and
  the sigma-delta dithers the fraction (0.92 there) only from the next fall, so in the first
  cycle DIV came 0.08 Tc early and the loop pulled it back through the 8 locked cycles: the
  locked phase spread over 0.126 Tc, and the last 16 cycles lay up to 0.151 Tc from its mean
  though the loop had come back to the threshold it holds. The settling run's oscillator now
  counts its phase from the fall where the sigma-delta starts, and DIV is loaded where the loop
  holds it after the step: at fast the look-up's count 5 reads 0 over 0.27 Tc, and after the
  undershoot the readings toggled between -9 and 0 at that share's lower bound for the last 30
  cycles, so DIV is loaded at the bound below the first count that reads 0 or more. The same run read the TDC's gain as 0.83 (readings in bins 6 and 7 up to 0.56 Tc
  low), and its tail lagged the model's: the run length now takes the model to 0.06 Tc, not
  0.075 (83 cycles after the step, not 78).
- **The sign-off run ran out of memory.** ngspice keeps every node of a deck through its
  transient unless told which to save. In the CI run of revision 0e14b3f the ten-cycle core
  decks grew from 2.9 to 4.4 GB and the settling decks from 2.0 to 3.5 GB over their long
  transients, past the weights of the run-wide places, and the kernel killed the tt corner's
  ten-cycle run (signal 9, 4.4 GB) after 30 minutes, which stopped that corner's loop bench.
  The settling and ten-cycle decks now save only the vectors they write; a node inside a
  subcircuit can't be named in .save, so the ten-cycle run writes no DCO node (its figures never
  used it) and the short start run keeps every node.
- **A coarse sample failed on the places' lock.** In the same run a bench held the run-wide
  places' lock for over 30 s, the limit then, while the machine was out of memory (23.5 GB
  used at the peak), and the coarse bench's fast sample 2 stopped with no place. The limit is
  now ten minutes and the places hold 18 GB, not 19.
- **The ten-cycle run's correction stalled in the look-up's dead zone** (fast, seed 11). Started
  0.369 Tc late (sign-off run of 0e14b3f), DIV - REF fell only to 0.246 Tc and the CLK_OUT
  period came out 0.0008 ps from the preset period, so the waveform sign check failed; the model
  corrects 0.335 Tc over the same ten cycles, the run 0.123 Tc. In `make loop CORNER=fast` at
  d30a0a0 the logic read 13/64 Tc, then 0, 0, 9 and 0. The narrow sweep's grid is 8.4 ps
  against fine steps of about 9 ps there, so the look-up gives count 5 (which reads 0) a share
  of 16.9 ps, 0.27 Tc, and count 4 none: the loop holds DIV at that share's lower bound
  (zero_offset) only when it comes from early DIV, as after the settling run's undershoot, and
  from late DIV it stops at the upper bound. The first guess, that the core deck's divider puts
  the TDC's zero elsewhere than the calibration deck's ideal DIV, was measured and dropped: a
  copy of the start run's deck, run on to the REF fall after DIV with REF moved by -326 ps to put
  DIV in the fine stage, read count 7 in bin 5 and put the zero 0.05 Tc from the calibration's,
  within that count's half share of 0.07 Tc.
  The ten-cycle run now starts early of lock (aimed at -0.42 Tc, as starts aimed at 0.33 Tc
  came out 0.04 to 0.1 Tc later): `make loop` at 976ad22 started -0.376, -0.386 and -0.349 Tc
  from lock at tt, slow and fast and passed at each. At fast the first reading was -0.81 Tc for
  -0.35 Tc (the look-up's count 1 owns 51 ps), so the run corrected 0.64 Tc against the model's
  0.32 Tc and ended 0.29 Tc late, on count 5's upper bound. A finer calibration sweep would
  narrow these shares; open (it adds sweep cycles to the bench's longest path).
- **The settling run's cost a cycle is the TDC's time points.** ngspice's own accounting of
  a copy of the settling deck at fast (seed 11, beside one loop bench): about 370 accepted time
  points a reference cycle (a fifth more are rejected), half at REF's rise and half at its
  fall, at 55 ms a point (4.3 iterations, three quarters of it device loads), about 25 s a
  cycle; the logic's table fill before REF's first edge takes 1740 accepted points, about 2
  minutes. Without the counter bits the run took 11 % less time at the same time points. trtol
  7 takes 37 % fewer points but moves the arbiters' thresholds (B5), and bypass=1 fails the
  operating point, so neither is used.
- **The start run at seed 17 logged no REF edge** (tt, `make loop-seeds SEEDS=17` at edadeaf,
  beside seed 5). It calibrated and its settling run ran, but its start run's logic log stayed
  empty for 37 minutes, where the other start runs take about 10, and it was stopped
  unfinished; the cause was not looked for. Open.
- **The core decks' 20 ps step limit is not what makes them slow.** A copy of the start run's
  deck at fast took 654 CPU-s with tmax 20 ps and 605 CPU-s with tmax 1 ns (7 % less), though
  the DCO stays stopped for its first 70 ns: the ring, divider and counter set the steps once
  it runs. The limit is kept.
- **The 2 Tc step's tail is longer than planned.** The z-domain model at alpha 0.15 and 1.5
  cycles of latency undershoots to -0.30 Tc and comes back within 0.075 Tc only 62 cycles
  after the step, so with the 16 held cycles and the 8 locked ones before it the settling run
  is 86 cycles (91 with the margin above), not about 50. At 25 to 38 CPU-s a cycle it costs 38
  to 58 minutes at tt alone.
- **The oscillator fit's first code had not settled.** In the sign-off run of aee086c the ring's
  periods at code 40, the first held after its enable, fell from 962.6 to 957.0 ps over six
  periods at tt (972.8 to 959.8 ps at slow), so the quadratic through the four codes missed by
  up to 0.77 ps and put N * Tref 1.3 codes off at slow; the start run there and at fast asked
  for another whole code and ran again, 12 minutes each. The first code now holds eight more
  periods before its own are counted, and the quadratic's worst residual fell to 0.02 ps; the
  start runs then asked for codes 0.21 and 0.11 below the fit's at tt and fast and 0.60 above it
  at slow (a trial of this bench, `make loop` at the three corners side by side). A start run is
  repeated only where the code it asks for lies more than a quarter code outside the loaded
  code's reach, so each corner ran one.
- **ngspice's hs mode, measured again side by side.** The settling deck's first twelve
  cycles and the start run's deck (tt, seed 11, from the sign-off run of aee086c), each mode
  beside the other, four runs (a fifth for part of the time) on eight cores: settling 457 s in
  the default mode against 451 s in hs mode, peak 1.89 against 1.47 GB; start run 571 against
  522 s, peak 3.23 against 2.68 GB. The earlier 21 % slower transient came from a busy machine.
  hs mode would save about 50 s a core deck and bring a corner's three decks from 6.85 to 6.2
  GB, under the 6.5 GB of the simulation budget, but it deals the mismatch to the instances in
  another order, so seed 11 becomes another die with every preset and figure of the loop bench
  redrawn. The bench stays in the default mode; its 6.85 GB is over that budget.
- **A fit that waited for its place held back its corner's calibration.** With the fit's session
  opened beside the wide sweep (a trial of this bench, `make loop` at the three corners side by
  side), the fast corner's fit waited for a run-wide place while the other corners' decks held
  all eight, and the bench waited with it: the wide sweep, sent at 3.9 minutes, was read only at
  10.9 (at tt and slow at 4.3 and 4.8). A session is now asked for with `spice::session_later`,
  which opens it when its place is free while the bench goes on.
- **The settling run ran on after it had locked.** At fast in the sign-off run of aee086c the
  last 16 cycles passed the lock check from cycle 57 (recomputed on the run's waves cut short),
  and the run went on to its 99th cycle, 16 more minutes. The run now goes in a session that
  stops every 4 cycles, judges the waves as the run's end would, and ends at the second check
  in a row that passes. Stopped twice and resumed, a 200 ns copy of the deck (tt) put DIV's
  ideal edges within 0.04 ps and the phase within 2e-6 cycles of the same deck run straight
  through, with 15 more time points.

## Fine TDC bench

- **The fast corner's loop bench was the run's last, 75.7 minutes in** (the CI run of f3d8077,
  78.0 minutes in all, against 61.9 at tt and 64.6 at slow). Three things held it: its band
  search and fit came last to the run-wide places, and its fit, which must wait for another
  corner's to end (three corners' calibration sessions and fits hold more than the places'
  18 GB), began only when the tt fit ended, 12 minutes in, and ended at 20.8; the narrow sweep's
  widening waited behind that fit, since the bench read the fit first; and its settling run,
  locked at cycle 65 at 57.9 minutes, held its session and place until the ten-cycle run ended at
  75.7. The fast corner's decks now ask for places before the others', the fit and the start
  run after it go from the event loop while the bench reads the narrow sweep, and the settling
  session closes as soon as its segments end.
- **The settling run's stops ended it early** (a trial of this bench, `make loop` at the three
  corners side by side). The first version polled the session inside a Tcl `catch`, where a
  `return` counts as an exception, so the first poll that found the segment still running marked
  the run done. Its stops went on, but the bench closed the session once the ten-cycle run had
  ended, at cycle 73 of 104 at slow, and judged the cut run: locked 0 (final deviation 0.30 Tc).
  The stops now run in the shared library's `spice::segments`, tested with a stand-in ngspice,
  and on a 200 ns copy of the settling deck.
- **A run without the full conversion was another die.** It drove TAP8 from an ideal source, so
  it had one instance fewer, and the kit draws mismatch in netlist order: every later device got
  another draw (the DIVF path 27 ps slower, other arbiters flipping first). Every run of a
  sample now has the same instances.
- **Refine offsets written in the wrong coordinates.** They came back as fitted, measured
  offsets but were used as planned ones, about 15 ps off; they are mapped back through the fit.
- **"Arbiter 13 does not flip inside the sweep"** (tt, sample 5). The survey predicted other
  codes from code 3 before code 3 bracketed every arbiter; code 3 now widens first.
- **Chasing predicted codes cascaded** to 7 runs (tt sample 1 went to codes 3, 4 and 6). Two
  codes now, and one neighbour at most.
- **Over 2 CPU-minutes a sample where a second slope code is needed.** A short conversion costs
  4 to 5 CPU-s (about 130 accepted and 40 rejected time points at trtol 1), and a sample that
  resolves two codes costs 2 to 4 minutes. A sample's stage runs now share one ngspice session
  (the netlist expanded once, the sources altered between runs; every wave byte-identical to
  the deck-a-run bench's over the 24 draws), 1.5 to 3.1 CPU-minutes a sample. Open.
- **bypass=1 moved the fine stage's edges** by up to 2.1 ps, flipped one arbiter bit at slow
  sample 2 and moved its span from 1.0981 to 1.0940 Tc. Not used.
- **CPU minutes depend on the machine's load.** The same Tc deck took 28 to 44 CPU-s, and one
  analysis 12.6 s in one run and 22 s in another, with 5 to 10 runs on 8 cores; costs are
  compared in runs started side by side.
- **The span stops following the ramp on one die** (slow, sample 7): 1.00, 1.14 and 1.13 Tc at
  slope codes 3, 6 and 7, though the ramp triples from code 0 to 7. Open (pending list).
