# humfabricpll: fabric clock ADPLL in SKY130

humfabricpll is a 0.6 to 1.0 GHz all-digital PLL for the network-on-chip fabric of a switch
chip. It runs from a 50 MHz reference at integer ratios N = 12 to 20, on 1.8 V ±5 % from -40
to 125 °C, and drives a 1 pF clock spine. Its phase detector is a two-step TDC: an 8-stage
coarse delay line gives a saturating window around lock, and a stochastic fine stage of 16
arbiters resolves within one coarse step through latch mismatch. One code-density calibration
sets both the coarse bin weights and the fine stage's scale. Between traffic bursts the IP
sleeps with its codes kept and relocks within 4 us.

The analog blocks are hand-written SPICE on the SKY130 kit, the loop-path logic is
SystemVerilog for sky130_fd_sc_hd, and the phase-domain model is Python (NumPy, SciPy).

The sign-off tool `signoff` is needed to run the project's checks; it is part of the machine
image, not of this repository. Only its last line `SIGNOFF PASS` means signed off. Today the
run ends `SIGNOFF OPEN`: every row, cell and fault not yet met or built is listed in
[signoff/pending](signoff/pending) with its reason, and CI prints that list.

```
 REF_IN -50R-> ref_buf --REF_CLK-----------------------------------> logic (REF_CLK, both edges)
                 |                                                   ^ TC[9] TF[16] CNT[6]
                 v START                                             | (read at REF fall)
   tdc_coarse: 8 stages, taps 0..8 --> tap_sel --> half stage --> slope_buf --> 16 arbiters --> retime
        | 9 SAFFs sample DIV           ^ SEL, CTRIM                      ^             ^ CLKR, CLKRB (TAP8 +
        | (matched DIV splitter)       |                                 |               replica slope, splitter)
        |                  DIV --> tap_sel replica --------------> slope_buf
        |                              ^
 logic -SPEED BAND[5] FT[15] FB[4] EN-> dco -+--> div_tspc (/N, restart from REF retimed) --> DIV
                                             +--> dco_count (6-bit, latched at retimed REF) --> CNT
                                             +--> out_buf (CLK_EN gate, tapered) --> CLK_OUT (1 pF)
```

## Results

Each figure is the worst over the runs named. The figures of the sign-off run come from one
`signoff run signoff/adpll.toml` (`make test`, by `bash .ci/run` on a clean clone of revision
52f5d8d with an empty HOME; later revisions change the docs, the pending list and the loop
bench's stop rule for a look-up with no count inside the lock window, which seed 11 does not
meet). Figures marked make loop come from the whole loop bench outside CI, at the revision
named (table below). Schematic means the hand-written netlists with junction areas and
estimated wire loads; no block is drawn yet, so nothing is from an extracted layout. Model
means the phase-domain model fed by schematic runs made in the same bench. Rows marked pending
are listed in signoff/pending with their reason.

| row | limit | figure | source | run |
|---|---|---|---|---|
| range_low | f_min at most 0.6 GHz | 0.472 GHz (fast) | schematic | `dco` bench, tt, slow, fast |
| range_high | f_max at least 1.0 GHz | 1.291 GHz (slow) | schematic | `dco` bench, tt, slow, fast |
| band_overlap | at least 30 % | 49.9 % (tt) | schematic | `dco` bench, tt, slow, fast |
| fine_step | at most 15 ps | 12.02 ps (slow, sample 7) | schematic | `fine_tdc` bench, 8 samples at each corner |
| fine_span | at least 1.2 Tc | pending: 1.098 Tc (slow, sample 2); the other 23 draws 1.29 Tc or more | schematic | `fine_tdc` bench, 8 samples at each corner |
| coarse_dnl | at most 0.2 Tc | 0.021 Tc (slow, sample 7) | model on schematic stage delays | `coarse_tdc` bench, 8 samples at each corner |
| coarse_dnl_raw | reported | 0.027 to 0.097 Tc | model on schematic stage delays | `coarse_tdc` bench, 8 samples at each corner |
| bandwidth | 1 to 4 MHz | 2.16 MHz (tt) to 2.19 MHz (fast), alpha 0.149 to 0.150 | model, latency 1.5 cycles | `model` bench, tt, slow, fast, seed 11 |
| phase_margin | at least 50 deg | 61.0 deg (fast) | model, latency 1.5 cycles | `model` bench, tt, slow, fast, seed 11 |
| jitter | at most 15 ps rms (stretch 11) | 3.73 ps (slow), 2.73 ps (tt); an estimate from simulated sensitivities and device noise, not a noisy transient | model: ring ISF from charge kicks, .noise at its bias points, sigma-delta, measured TDC thresholds, reference buffer | `model` bench, tt and slow, seed 11 |
| relock | at most 4 us | pending: the model's relock run is not built; the logic bench's wakes lock in 170 cycles (3.4 us) after a 20 C drift at tt and 230 cycles (4.6 us) after a 40 C fall that hops a band at fast | model | `logic` bench |
| lock_tt | locked | pending, out of reach within the run's budget (three recorded attempts): the sign-off run gives the settling run 26 cycles (step 2.96 Tc, every count 20, not yet in the lock window). make loop at tt: the ten-cycle run counted 20 each cycle at every revision run; at 10a5abf it started 0.285 Tc late and corrected with the right sign over 9 measurements, with both runs one measurement short of the judgement (table below) | settling run: schematic TDC, reference buffer and logic, fitted DCO and divider; ten-cycle run: all schematic | `loop` bench, tt, seed 11; make loop |
| lock | locked at every corner | pending: held to tt in the sign-off run; make loop-corners settled and held at slow and fast, the ten-cycle runs missed their sign checks (table below) | as lock_tt | make loop-corners |
| agreement | at most 20 % | pending (slow and fast held out): 8.7 % at tt over the sign-off run's settling cycles; make loop 5.1 to 10.1 % at every corner | model against the settling run | `loop` bench, tt; make loop |
| tdc_error (project) | at most 0.1 Tc rms | pending: 0.125 Tc at tt over the sign-off run's settling cycles, still in the step's tail; make loop over locked cycles 0.031 (tt), 0.076 (slow), 0.047 Tc (fast) | schematic TDC in the settling run | `loop` bench, tt; make loop |
| power | at most 20 mW | pending: 8.88 mW from the transistors of make loop's ten-cycle run at 1.0 GHz into 1 pF (`power_analog_mw`, tt); the logic's share from the flow is not built | schematic | make loop, tt |
| logic_bench | 0 failures | 0 of 14 cases (phase_step_2tc's loss of lock rests on the plant's noise draw: flagged at its seed 1, missed at seeds 2 to 4) | RTL in Icarus around the phase-domain plant | `logic` bench |
| logic_cases | at least 8 | 14 | RTL in Icarus around the plant | `logic` bench |
| logic_reset | 0 unknowns | 0 | RTL in Icarus | `logic` bench |
| route, setup/hold slow and fast | 0 violations, slack at least 0 | pending: flow script not built; the loop path's Yosys and OpenSTA estimate closes at ss_100C_1v60 with a 5 % derate (setup +0.40 ns, hold +0.37 ns) | - | `make -C rtl timing` |
| fine_cover_low (project) | at most -0.5 Tc | -0.524 Tc (slow, sample 2) | schematic | `fine_tdc` bench, 8 samples at each corner |
| fine_cover_high (project) | at least 0.5 Tc | 0.574 Tc (slow, sample 2) | schematic | `fine_tdc` bench, 8 samples at each corner |

The three faults are caught in the sign-off run: div_ratio (a divider decode), balanced_mean (the
calibration's balanced-mean counters with their signs swapped, caught by the logic bench's cold
start and slow-stage cases) and fine_lsb_varactor (the fine LSB's varactor drawn at a
thermometer unit's size: the model's random jitter rose to 22.3 ps at tt in a run of that fault
alone).

The loop bench outside CI (`make loop`, `make loop-corners`; seed 11; settling run to 110 cycles
and the ten-cycle run). Settled means 20 cycles in a row within 0.25 Tc and every count 20; the
ten-cycle run must count 20 each cycle, start within 0.5 Tc of lock and correct with the right
sign in the logic and in the waveform. The one-cycle logic was the loop path then.

| corner | revision | settled at, cycles run | tdc_error (Tc) | agreement | ten-cycle run: start, signs (logic, waveform) | locked | power | wall |
|---|---|---|---|---|---|---|---|---|
| tt | 7a61808 | 45, 65 | 0.032 | 7.2 % | -0.889 Tc, right, right | 0 (start) | 8.88 mW | 49.5 min |
| tt | 7be3885 | 40, 60 | 0.031 | 10.1 % | +0.010 Tc (0.2 aimed), right, wrong (0.010 to 0.077 Tc) | 0 (sign) | 8.88 mW | 45.7 min |
| slow | 0e1e76e | 56, 109 | 0.076 | 8.4 % | -0.361 Tc, wrong, wrong (period 0.65 ps long) | 0 (sign) | 7.44 mW | 61.4 min |
| fast | 7a61808 | 45, 76 | 0.047 | 5.1 % | -0.063 Tc, reads 0 for nine cycles | 0 (sign) | 10.72 mW | 58.5 min |
| tt | 10a5abf | 37, 56: 19 held at the stop | 0.033 | 8.7 % | +0.285 Tc, right, right over 9 measurements (10 needed) | 0 (lengths) | 8.88 mW | 54.9 min |

The last row has the 1.5-cycle logic and the placing run as a deck with the logic, as the
ten-cycle run's; its figures over 9 measurements come from the bench's own measurement run by
hand with `--cycles 9`. Both runs now go on two readings and one cycle longer, and make loop has
not been run with that. A run at seed 5 (revision 490b96c) stopped in its presets (no count of
the look-up held inside the lock window; the settling run now goes to its limit there), and at
revision 10a5abf the seed-5 run lost its oscillator session to the machine's memory, the seed-29
run was stopped to free it, and the seed-17 run calibrated (slope code 1, span 1.31 Tc) and was
then stopped by signoff's time-out in its settling run: `make loop-seeds` has no complete run.

The DCO's two SPEED ranges overlap by 60.7 % at worst (slow), and the band step is 0.35 to 0.37
of the fine range. The CLKR to CLKRB skew is at most 14.7 ps (slow, sample 7). The div bench
(`make bench-div`, outside CI) gives a first count of N + 1 from the rise that took REF at
every release phase at tt, slow and fast. `make crossings` (revision 0e1e76e): the dco bench
passes at slow and -40 C (overlap 42.7 %) and at fast, 125 C and 1.71 V (52.4 %); the div and
count benches pass at fast, 125 C and 1.71 V, and at slow and -40 C both counters miscount at
the bench's 1.918 GHz, 1.1 times the DCO's top there (signoff/pending, crossings).

## How the loop works

REF_CLK starts a measurement on its rising edge. Its edge runs down the coarse line, and nine
sense-amplifier flip-flops on taps 0 to 8 sample DIV, which enters the line through a matched
splitter like START's; only rising patterns are codes. Lock sits in the middle of bin 5, with
DIV 4.5 coarse steps (Tc, 80 ps at tt) after REF. The tap selector picks the tap at the start of
the bin that the previous code predicted and adds half a stage, so the 16 arbiters of the fine
stage measure a residue about the middle of that bin; a centring trim on both selector paths
(CTRIM, sign and 4 bits of about 0.06 Tc) moves the arbiters' centre onto it. The logic takes
TC, TF and CNT and moves SEL on REF's falling edge, decodes and filters over the next full cycle
through tables of the gains times each bin's offset and look-up entry, and changes the DCO codes
on the following fall: 1.5 reference cycles of latency. The error is e = (s - 5) Tc + r, with s the bin that SEL held during
the measurement and r the fine residue from a 17-entry look-up; DIV late gives e > 0, which
lowers the DCO's fine load. The loop filter is proportional-integral with its integrator in
fine-code units, and a first-order sigma-delta dithers the 4 fractional bits into the fine LSB.
Lock is the mean of |e| over 16 cycles within 0.25 Tc with the counts summing to 16 N +/- 1; loss
of lock is that mean above 0.75 Tc or 4 saturated readings in a row.

Around the loop path the logic (rtl/, described in [docs/logic.md](docs/logic.md)) sequences the
start-up: the DCO's enable, a band search on CNT that refuses harmonic and sub-harmonic lock,
the code-density calibration with balanced-mean counters (stage trims and bin weights, the slope
code, the 17-entry look-up and the centring trim, or CAL_FAIL with a safe state), the gain
normalised from N and the period step counted by CNT, a wide then a normal gear, and lock. Its
standby keeps every code, trim and gain, and its wake runs a frequency loop on CNT, restarts the
divider from retimed REF and raises CLK_EN at lock. A register block holds N, the gains, gear,
overrides and status, and refuses or clamps illegal writes.

The DCO has two ranges: SPEED high switches a second foot and head into each stage, and its
range holds 1.0 GHz at every corner; SPEED low reaches the bottom at fast. The divider restarts
from REF retimed into the DCO domain by two flops, and its first DIV edge comes N DCO periods
after the rise that took REF: within one DCO period of its locked place, whatever the phase.

The fine stage works only through mismatch. The loop bench therefore switches the kit's
mismatch on at one named seed (11), and runs the code-density calibration in the same netlist
as the loop: DIV steps through the window with SEL held on bin 5, the stage delays set the trims
and bin weights, and the histogram of fine counts gives the look-up. The oscillator is fitted
on clock_core's own deck, so its draw and load are the loop's. The calibration runs in two
ngspice sessions side by side (each loads the TDC's deck once and runs sweep after sweep), and
the fit in a third.

The settling run loads the tracking state at N = 20 with DIV where the loop holds it (the bound
below the first look-up count that reads 0 or more), holds it for 8 cycles, which give the
locked phase, and then steps REF 2 Tc earlier, onto bin 7's middle.
It runs as long as the z-domain model at alpha takes to come back within 0.06 Tc, and 16 cycles
more: 83 cycles after the step at alpha 0.15. Its oscillator, divider and counter are
behavioural, fitted on clock_core, so the logic's own lock detector sees CNT as in the product.
Locked needs the logic's LOCK over the last 16 cycles, DIV - REF within 0.1 Tc of the locked
phase at each of them and their counts at N. The ten-cycle run is the whole PLL on transistors,
started 0.3 to 0.5 Tc from lock (aimed at 0.33 Tc) by a start run of the fit's own deck with the
ten-cycle run's timing; it must count N each cycle and correct with the right sign in the logic
and in the waveform, and it gives the analog power. The logic's power comes from OpenSTA's
report_power on the timing estimate's netlist, replayed on that run's logic log
(model/adpll/logicpower.py).

## Plots

Each is generated by the make target named, and committed with its generator.

- [docs/plots/dco_tuning.png](docs/plots/dco_tuning.png): the DCO's tuning curves over every
  band word (both SPEED ranges) and the fine code at tt, slow and fast, from the schematic
  (`make dco-plot`, the `dco` bench).
- [docs/plots/lock_tt.png](docs/plots/lock_tt.png): the settling run's phase error per
  reference cycle after a step of about 3 Tc, beside the TDC's own readings and the z-domain
  model's step response (`make lock-plot`, the `loop` bench at tt, seed 11). It was drawn from
  the first loop's settling run and not redrawn since. The TDC, the reference buffer and the
  logic are the schematic; the DCO and divider were fitted to the DCO bench.
- [docs/plots/phase_noise_tt.png](docs/plots/phase_noise_tt.png): the locked loop's phase noise
  at 1.0 GHz by source (ring device noise through its ISF, sigma-delta, TDC quantisation,
  reference buffer) from the model, fed by the `model` bench's schematic runs at tt, seed 11
  (`make phase-noise-plot`, revision e4222ac). It is an estimate from simulated sensitivities and
  device noise, not from a noisy transient.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools of the image
(ngspice 45, Icarus Verilog, Verilator, Yosys, Tcl and signoff):

| command | what it does |
|---|---|
| `make` | compiles and lints the logic, then runs the main job: the loop bench at the typical corner as the sign-off run runs it (`signoff sim signoff/adpll.toml loop --corner tt`), showing its notes with elapsed minutes while it runs and its figures at the end |
| `make test` | the test command: pytest over every measurement, model and logic bench, then `signoff run signoff/adpll.toml` whole |

`.ci/run` installs the Python packages of `requirements.txt` and the Debian packages it uses,
runs `make test` with the run's peak memory sampled beside it, and prints each bench's
CPU-minutes, wall time and peak memory from the ngspice logs (`python3 -m adpll.runcost
build/signoff/adpll`). `make bench-NAME CORNER=slow` runs one block bench at one corner. Longer
runs, outside CI, with their results recorded here:

| command | what it runs |
|---|---|
| `make loop CORNER=slow` | the loop bench at one corner alone |
| `make loop-seeds` | the loop bench at tt at mismatch seeds 5, 17 and 29 |
| `make crossings` | the dco, div and count benches at slow and -40 C and at fast, 125 C and 1.71 V |
| `make div-ratio` | the div bench at tt over N = 20 and 15 (the div_ratio fault's command) |
| `make logic-calibration` | the logic bench's cold start at tt and its slow-stage case, failing on a miss (the balanced_mean fault's command) |
| `make -C rtl timing` | the loop path through Yosys to sky130_fd_sc_hd and OpenSTA at ss_100C_1v60 with a 5 % derate (about 3 CPU-minutes) |
| `make dco-plot`, `make lock-plot`, `make phase-noise-plot` | the tuning, lock and phase-noise plots (`make lock-plot LOCK_RUN=build/signoff/adpll/spec/loop/tt` draws from the sign-off run's settling run) |

Every ngspice process of a bench takes a place from one pool shared by the machine's benches
(benches/lib/places.tcl): 19 GB of estimated deck memory and one process a core, the loop
bench's decks first. It holds no results.

The logic bench (`logic`, in the sign-off run) is cocotb 2.1.0 from PyPI on Icarus Verilog 13.0
through `cocotb_tools.runner`, under Python 3.11; it closes the logic's loops around the
phase-domain plant (model/adpll/plant.py, figures typed into tests/cases/plant_*.toml) and runs
the whole logic's reset test in plain Icarus. The logic is linted with Verilator 5.046 and
Yosys's `read_slang` (`make -C rtl lint`).

## Layout

| folder | contents |
|---|---|
| analog/ | one block a file: ref_buf, dco, div_tspc, dco_count, tdc_coarse, tap_sel, tdc_fine, out_buf, and adpll_core (wiring only) |
| rtl/ | the logic (SystemVerilog): the loop path (loop_core with tap_select, tdc_decode, loop_tables, loop_filter, lock_detect, clock_gate), the sequencer, band search, frequency loop, calibration, standby, registers and the top adpll_logic; the timing estimate's script |
| benches/ | the command benches in Tcl, one a block or row group, and their shared library in benches/lib |
| model/adpll/ | measurements, calibration, decode, the z-domain and two-step loop models, phase noise, the logic bench's plant (Python) |
| tests/ | pytest cases, the logic's unit benches (tests/rtl), planted faults (tests/faults) |
| signoff/ | the locked limits, the configuration with benches and faults, and the pending list |
| docs/ | failures met, the logic's description and plots |
| doc/ | the design review table |

## Run cost

The CI run of revision c74194c (`bash .ci/run` on a clean clone with an empty HOME, 8 cores,
`signoff run -j 8`, nothing else on the machine) took 45.5 minutes, half a minute over the
45-minute budget, and 181.1 CPU-minutes: pytest's 361 cases 1.5 minutes, the loop bench 26.9
minutes at tt and the three faults 3.0 minutes; it ended exit 0, SIGNOFF OPEN, with the logic
bench's 14 cases passing. The table below is from the CI run of revision 52f5d8d (before the
frequency watch's fix and the loop bench's length fixes): 43.8 minutes in all, of which the
installs and pytest (341 cases) 1.8, the specification's rows 39.8 and the three faults 2.3, and
182.8 CPU-minutes (user and system time of the whole run). Wall minutes of a run are from its
first file to its log's end.

| bench | runs | wall minutes a run | sum of wall minutes |
|---|---|---|---|
| fine_tdc | 24 (8 samples at 3 corners), one ngspice session a sample for its stage runs | 2.0 to 4.1 | 68 |
| coarse_tdc | 24 (8 samples at 3 corners), one ngspice run a sample | 1.5 to 2.2 | 41 |
| dco | 3 corners | 2.5 to 4.1 | 9 |
| model | 3 corners, 2 ngspice processes at once (4.6 to 5.0 minutes of ngspice time a corner) | 3.1 to 3.4 | 10 |
| loop at tt | 1, up to 3 ngspice processes: calibration in two sessions (11.5 minutes), the fit in a third, 26 settling cycles | 25.1 | 25 |
| loop at slow and fast | stops at once: held to tt | 0 | 0 |
| logic | 1 (cocotb on Icarus, 14 cases, and the reset test) | 1.9 | 2 |
| faults: div_ratio, balanced_mean, fine_lsb_varactor | clean and patched runs side by side | up to 2.3 | 2.3 |

signoff runs the rows in the order of the locked limits, so the loop bench starts only once the
dco, fine, coarse and model runs have been dealt out (14.7 minutes into the rows here) and ends
the rows. A whole loop bench does not fit the 45-minute run: calibration takes 11 to 13
minutes, a settling cycle of the TDC on transistors 24 to 35 s (device evaluation is three
quarters of it, at 4 Newton iterations a time point), the model's response to a 3 Tc step holds
the lock window for 20 cycles only after about 60, and the ten-cycle run takes 20 to 35 minutes
beside it (45.7 to 61.4 minutes a corner in make loop). The sign-off run therefore gives the
settling run 26 cycles and leaves the placing and ten-cycle runs to make loop, and lock_tt,
lock and power stay pending. The fine bench is at 2.0 to 4.1 minutes a sample against 2 asked,
the coarse bench at 1.5 to 2.2 against 1.5, and the model bench at 4.6 to 5.0 against 5 (the CPU
time of the same deck grows by half with the machine's load); each deck's fixed cost is the
kit's FET expansion (about 20 s for 800 devices, 100 s for the TDC's 1900).

## References

- A digital PLL with a calibrated coarse TDC and a stochastic fine TDC, IEEE Journal of
  Solid-State Circuits, vol. 48, no. 8, Aug. 2013: section II (coarse and stochastic fine TDC),
  section III (code-density calibration with balanced-mean counters), section IV (z-domain
  loop model).
- J. Zhao and Y.-B. Kim, An All-Digital Phase-Locked Loop with Fast Acquisition and Low Jitter:
  TDC-measured frequency acquisition in a few reference cycles.
