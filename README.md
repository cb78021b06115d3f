# humfabricpll: fabric clock ADPLL in SKY130

humfabricpll is a 0.6 to 1.0 GHz all-digital PLL for the network-on-chip fabric of a switch
chip. It runs from a 50 MHz reference at integer ratios N = 12 to 20, on 1.8 V ±5 % from -40
to 125 °C, and drives a 1 pF clock spine. Its phase detector is a two-step TDC: an 8-stage
coarse delay line gives a saturating window around lock, and a stochastic fine stage of 16
arbiters resolves within one coarse step through latch mismatch. One code-density calibration
sets both the coarse bin weights and the fine stage's scale. Between traffic bursts the IP
sleeps with its codes kept; the specification's relock within 4 us of wake is not met yet.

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

Each figure is the worst over the runs named. The figures come from one
`signoff run signoff/adpll.toml` (`make test`, by `bash .ci/run` on a clean clone of revision
59e865f with an empty HOME, 8 cores), unless a row names another run. Schematic means the hand-written netlists with junction areas
and estimated wire loads; no block is drawn yet, so nothing is from an extracted layout. Model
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
| relock | at most 4 us | pending: the model's relock run is not built; the logic bench's wakes lock in 170 cycles (3.4 us) after a 20 C rise of the plant's DCO at tt, with the plant's assumed tempco, and 230 cycles (4.6 us) after a 40 C fall that hops a band at fast; a 20 C fall at tt, with the DCO's transistor tempco, puts N fref beyond the fine code's reach, so that wake hops a band and fails the 4 us | model | `logic` bench |
| lock_tt | locked | 1: LOCK from 22 cycles after the step, the run stopped at cycle 93 with the last 16 cycles within 0.074 Tc of the locked phase; ten-cycle start -0.376 Tc, both signs right, counts 20 (loop table, run (e)) | settling run: schematic TDC, reference buffer and logic, fitted DCO, divider and counter; ten-cycle run: all schematic | `loop` bench, tt, seed 11 |
| lock | locked at every corner | 1 at tt, slow and fast (loop table, run (e)) | as lock_tt | `loop` bench, tt, slow, fast, seed 11 |
| agreement | at most 20 % | 15.19 % (tt); 15.12 % (fast), 12.32 % (slow) | model against the settling run | `loop` bench, tt, slow, fast |
| tdc_error (project) | at most 0.1 Tc rms, readings' gain fitted over the whole settling run | 0.0876 Tc (slow, gain 0.82); 0.0831 Tc (tt, gain 0.84), 0.0672 Tc (fast, gain 0.90) | schematic TDC in the settling run | `loop` bench, tt, slow, fast |
| power | at most 20 mW (stretch 14) | 10.38 mW (tt): 8.88 mW of transistors at 1.0 GHz into 1 pF plus 1.50 mW of logic | schematic transistors; logic from OpenSTA's report_power on the timing estimate's netlist with the ten-cycle run's activity | `loop` bench, tt |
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

The loop bench (seed 11) at each run below. Its settling run is locked when the logic's LOCK
holds over the last 16 cycles, DIV - REF lies within 0.1 Tc of the locked phase (the mean over
the 8 cycles before the step) at each of them, and their counts are 20; the ten-cycle run must
count 20 each cycle, start 0.3 to 0.5 Tc and two fine steps or more from lock, and correct with
the right sign in the logic and the waveform. LOCK and phase give the first cycle after the step
from which each holds to the end of the run.

| run | corner | cycles after the step | LOCK, phase from | last 16 cycles from the locked phase | TDC gain, error | agreement | ten-cycle start, signs, count | correction (waveform, model) | power (transistors + logic) | locked | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| (a) | tt | 78 | 21, 76 | 0.151 Tc | 0.83, 0.088 Tc | 19.7 % | +0.255 Tc (under 0.3), right, right, 20 | 0.129, 0.232 Tc | 8.88 + 1.63 = 10.51 mW | 0 (phase, start) | 56.8 min |
| (a) | fast | 78 | 22, 77 | 0.161 Tc | 0.88, 0.061 Tc | 8.9 % | +0.177 Tc (under 0.3, read 0), wrong, wrong, 20 | -0.011, 0.161 Tc | 10.73 mW + not taken | 0 (phase, start, sign) | 73.8 min |
| (b) | slow | 83 | 21, 72 | 0.143 Tc | 0.81, 0.1009 Tc | 12.7 % | +0.375 Tc, right, right, 20 | 0.272, 0.341 Tc | 7.45 mW + not taken | 0 (phase) | 69.1 min |
| (b) | fast | 83 | 22, 31 | 0.086 Tc | 0.89, 0.077 Tc | 16.5 % | +0.369 Tc, right, wrong (period +0.0008 ps), 20 | 0.123, 0.335 Tc | 10.73 mW + not taken | 0 (waveform sign) | 88.1 min |
| (c) | tt | 91 | 22, 60 | 0.095 Tc | 0.84, 0.089 Tc | 13.5 % | +0.425 Tc, right, right, 20 | 0.353, 0.387 Tc | 8.88 + 1.68 = 10.57 mW | 1 | 53.1 min |
| (d) | tt | 91 | 22, 60 | 0.095 Tc | 0.84, 0.0885 Tc | 13.5 % | -0.376 Tc, right, right, 20 | -0.361, -0.342 Tc | 8.88 + 1.50 = 10.38 mW | 1 | 60.4 min |
| (d) | slow | 91 | 21, 72 | 0.038 Tc | 0.81, 0.0988 Tc | 12.7 % | -0.386 Tc, right, right, 20 | -0.399, -0.351 Tc | 7.44 mW + not taken | 1 | 58.5 min |
| (d) | fast | 91 | 22, 31 | 0.088 Tc | 0.89, 0.0767 Tc | 16.5 % | -0.349 Tc, right, right, 20 | -0.640, -0.317 Tc | 10.73 mW + not taken | 1 | 81.2 min |
| (e) | tt | 85 (stopped) | 22, 62 | 0.074 Tc | 0.84, 0.0831 Tc | 15.2 % | -0.376 Tc, right, right, 20 | -0.352, -0.342 Tc | 8.88 + 1.50 = 10.38 mW | 1 | 65.4 min |
| (e) | slow | 96 (its longest) | 22, 74 | 0.067 Tc | 0.82, 0.0876 Tc | 12.3 % | -0.400 Tc, right, right, 20 | -0.366, -0.364 Tc | 7.44 mW + not taken | 1 | 62.9 min |
| (e) | fast | 57 (stopped) | 21, 34 | 0.048 Tc | 0.90, 0.0672 Tc | 15.1 % | -0.440 Tc, right, right, 20 | -0.666, -0.400 Tc | 10.73 mW + not taken | 1 | 65.3 min |

Runs: (a) `signoff sim ... loop` before revision 92d2b7d (the start run without the logic, the
load counted from REF's first fall, DIV loaded on bin 5's middle); (b) the sign-off run of
revision 0e14b3f; (c) `signoff sim ... loop` at revision 2f46f17, alone on the machine; (d) the
sign-off run of revision aee086c, the ten-cycle run started early of lock (`make loop` at
976ad22, the same code, gave the same figures at each corner); (e) the sign-off run of revision
59e865f, the settling run judged every 4 cycles and stopped at the second check in a row that
found it locked, at most 96 cycles after the step (the model at 0.7 alpha). The tt corner of (b) stopped when
the kernel killed its ten-cycle run at 4.4 GB (failure notes, loop bench), three cycles before
its settling run's end. In (d) at fast the first reading was -0.81 Tc for a start of -0.35 Tc
(the look-up's count 1 owns 51 ps of the sweep), so the run corrected twice the model's 0.32 Tc
and ended 0.29 Tc late (failure notes, loop bench); in (e) its start was -0.44 Tc, its first
reading again -0.81 Tc, and it ended 0.23 Tc late. In (e) the oscillator fit changed (its
first code now warmed up), so the settling runs' DCO and presets are not (d)'s: tt settled 2
cycles later, and slow's last 16 cycles first came within 0.1 Tc of the locked phase at cycle
97 (0.098 Tc, recomputed from its waves cut there), so it did not pass two checks in a row
before its longest length, 104 cycles, where (d) ran 99.

`make loop-seeds` at revision edadeaf, run as `make loop-seeds SEEDS=5` and `SEEDS=17` side by
side (seed 29 not run):
- seed 5, tt: locked = 1. Slope code 1, fine span 1.31 Tc; LOCK from 23 cycles after the step,
  phase from 46, the last 16 cycles within 0.095 Tc; TDC gain 1.02, tdc_error 0.067 Tc;
  agreement 8.2 %; ten-cycle start -0.362 Tc, both signs right, counts 20, correction -0.466 Tc
  against the model's -0.329 Tc; 8.87 + 1.72 = 10.59 mW; 47.5 minutes. With a span inside the
  target the readings' gain is 1.02, against 0.81 to 0.89 at seed 11, whose slope code sits at
  its rail with spans of 2.0 to 2.4 Tc.
- seed 17, tt: not finished. Calibrated (fine code 170.01, the loop holding DIV -0.060 Tc from
  bin 5's middle) and ran its settling run, but its start run logged no REF edge in 37 minutes
  and was stopped with the session, so it has no verdict.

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
locked phase, and then steps REF 2 Tc earlier, onto bin 7's middle. It runs in an ngspice
session that stops every 4 cycles from the step's 20th, judges the waves as the run's end
would, and ends at the second check in a row that finds it locked; at most it runs as long as
the z-domain model at 0.7 of alpha (the readings' gain came out 0.81 to 0.90) takes to come
back within 0.06 Tc, and 16 cycles more: 96 cycles after the step. Its oscillator, divider and
counter are behavioural, fitted on clock_core, so the logic's own lock detector sees CNT as in
the product. Locked needs the logic's LOCK over the last 16 cycles, DIV - REF within 0.1 Tc of
the locked phase at each of them and their counts at N. The ten-cycle run is the whole PLL on
transistors, started 0.3 to 0.5 Tc early of lock (aimed at -0.42 Tc) as a start run, the same
deck with the whole fine code loaded and cut short after DIV's first rise, shows. It starts early
because the loop holds DIV at the zero bound of the look-up only when it comes from early DIV:
the count that reads 0 can own 0.27 Tc of the sweep (fast), and a late start stops at its upper
bound (failure notes, loop bench). It must count N each cycle and correct with the right sign in the logic and in the waveform, and it gives the analog
power. The logic's power comes from OpenSTA's report_power on the timing estimate's netlist,
replayed on that run's logic log (model/adpll/logicpower.py).

## Plots

Each is generated by the make target named, and committed with its generator.

- [docs/plots/dco_tuning.png](docs/plots/dco_tuning.png): the DCO's tuning curves over every
  band word (both SPEED ranges) and the fine code at tt, slow and fast, from the schematic
  (`make dco-plot`, the `dco` bench).
- [docs/plots/lock_tt.png](docs/plots/lock_tt.png): the settling run's phase error per
  reference cycle after a 2 Tc step, beside the TDC's own readings and the z-domain
  model's step response (`make lock-plot LOCK_RUN=build/signoff/adpll/spec/loop/tt`, drawn
  from the settling run of the CI run of revision 59e865f at tt, seed 11: 8 locked cycles, then
  a 2 Tc step, stopped at cycle 93 once judged locked). The TDC, the reference buffer and the logic are the schematic; the DCO, divider
  and counter are behavioural, fitted on clock_core in the same bench.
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
| `make test` | the test command: pytest over every measurement, model and logic bench, beside `signoff run signoff/adpll.toml` whole (both start at once; pytest's report is printed when both have ended, and the command fails if either fails) |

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
(benches/lib/places.tcl): 18 GB of estimated deck memory and one process a core, the loop
bench's decks first, the fast corner's before the others'. It holds no results.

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

The CI run of revision cd7aba0 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores,
`signoff run -j 8`, nothing else on the machine) took 65.0 minutes and exited 0 with SIGNOFF
OPEN: the specification's rows 62.7 minutes and the three faults 2.1, with pytest's 435 cases
(7.5 minutes) beside the run's start. The machine's memory in use peaked at 16.7 GB (16.2 GB of
it ngspice), sampled by .ci/peak_memory.sh. The table is that run's, from
`python3 -m adpll.runcost build/signoff/adpll`, which reads the GNU time line of every ngspice
log: 421 ngspice CPU-minutes in all. Wall minutes of a run count from its first file to its
log's end, waits for a place included. Each row's figure that run printed, read against the
results table (from the run of 59e865f), is the same to the digits the table gives.

| bench | runs | ngspice processes | CPU minutes | wall minutes a run | peak GB of one process |
|---|---|---|---|---|---|
| loop | 3 corners | 24 | 324.2 | 55.3 (tt), 61.6 (fast), 62.7 (slow) | 3.13 |
| fine_tdc | 24 (8 samples at 3 corners) | 48 | 48.2 | 2.0 to 13.9 | 0.91 |
| coarse_tdc | 24 | 24 | 30.9 | 1.8 to 4.4 | 1.04 |
| model | 3 corners | 36 | 9.4 | 4.4 to 5.0 | 0.91 |
| dco | 3 corners | 15 | 8.2 | 14.0 to 14.6 | 0.30 |
| logic | 1 (cocotb on Icarus, 14 cases, and the reset test) | 0 | not counted (no ngspice) | 1.1 | - |

A loop bench's decks in that run, CPU-minutes (wall minutes of the process), from their logs:

| deck | tt | slow | fast | peak GB |
|---|---|---|---|---|
| two calibration sessions | 18.5 (11.1) | 15.1 (9.5) | 22.3 (13.6) | 1.82 |
| band search and ramps | 1.6 (1.8) | 1.5 (1.5) | 2.3 (2.5) | 0.68 |
| oscillator fit on clock_core | 7.2 (7.6) | 6.6 (6.7) | 7.9 (8.3) | 2.79 |
| start run (the ten-cycle run's deck cut short), once each | 9.8 (9.9) | 9.1 (9.2) | 10.8 (10.9) | 3.13 |
| settling run (93, 104 and 65 cycles) | 41.6 (42.7) | 44.4 (45.5) | 32.5 (33.2) | 1.81 |
| ten-cycle run | 30.7 (31.2) | 25.4 (25.9) | 37.0 (37.5) | 2.63 |
| sum | 109.4 | 102.1 | 112.7 | |

The same decks cost more CPU in a full run than alone (the ten-cycle run at fast 37.0
CPU-minutes here against 34.2 in the run of aee086c), as the eight processes share the
machine's caches and memory.

Against the budgets:
- The specification's aim of 30 minutes for the whole run is missed (65.0 minutes): one
  corner's settling run alone takes 33 to 46 minutes on transistors, 65 to 104 reference cycles
  at about 370 accepted time points a cycle and 55 ms a point (failure notes, loop bench).
- The architecture's 45 minutes wall and 90 CPU-minutes a corner are missed (55.3 to 62.7
  minutes, 102 to 113 CPU-minutes): after the calibration's 9 to 14 minutes, the settling run
  (33 to 46 minutes: the readings' gain of 0.82 to 0.90 makes the 2 Tc step's tail last 57 to 96
  cycles) and the ten-cycle path (the fit, the start run and the ten-cycle run, 41 to 56
  CPU-minutes) run side by side. Its 3 ngspice processes a corner hold; its 6.5 GB a corner is missed: two
  calibration sessions and the start run beside them hold 6.8 GB in ngspice's default mode
  (hs mode would hold about 6.2 but draws another die; failure notes).
- The whole run's 70 minutes holds (62.7 minutes of rows, 65.0 in all); CI's bound of 120
  minutes holds, and the places keep the decks under 18 GB of estimated memory at once
  whatever `-j`.

## References

- A digital PLL with a calibrated coarse TDC and a stochastic fine TDC, IEEE Journal of
  Solid-State Circuits, vol. 48, no. 8, Aug. 2013: section II (coarse and stochastic fine TDC),
  section III (code-density calibration with balanced-mean counters), section IV (z-domain
  loop model).
- J. Zhao and Y.-B. Kim, An All-Digital Phase-Locked Loop with Fast Acquisition and Low Jitter:
  TDC-measured frequency acquisition in a few reference cycles.
