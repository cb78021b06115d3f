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
- **A falling DIV edge in the middle of a bin is misread in some draws.** The coarse_tdc bench
  checks that a falling edge reads as the right pattern; in 5 of 8 mismatch draws at tt and
  all 8 at slow, TC2 read 0 where DIV was still high (TC0..8 = 1 1 0 0 0 0 0 0 0 for
  1 1 1 0 0 0 0 0 0). The sampling point of a falling edge sits 20 to 50 ps later than a
  rising edge's, near mid-bin. Not fixed; the coarse DNL row stays pending.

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
- **Thresholds centred about +23 ps (0.3 Tc) in every draw.** Not fixed; the lowest threshold
  reaches only -0.23 to -0.38 Tc. It stays open in the pending list (fine coverage rows).

## Logic

- **The one-cycle loop path misses the slow corner.** In a trial synthesis and placement at
  ss, 100 C, 1.60 V with a 5 % derate, the path from the phase-error register through the
  16 x 12 multiplies and wide adders to the fine-code registers had -17 ns of slack in its 10 ns
  half cycle. Not fixed; the flow rows are pending until the filter is restructured (tables of
  kp times bin middle and look-up entry, prefix adders).
- **`$isunknown` on a concatenation reads true in Icarus 13** although `$display` shows 0. The
  reset test compares `(^{...}) === 1'bx` instead.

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
- **The ten-cycle run started with DIV early of the window.** The short placing run gives
  the first DIV edge and the loaded DCO's period; the bench then moves the fine code to
  N * Tref and the DCO's start so that DIV lands one Tc after lock. DIV came more than 0.6 ns
  earlier than placed, so every reading saturated early. The count was 20 in every cycle and
  the code moved the right way, but the error could not shrink within ten cycles. Not found
  yet; lock_tt stays pending.
