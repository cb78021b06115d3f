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

Each figure is the worst over the runs named. The dco, fine_tdc and coarse_tdc figures come
from a whole `signoff run signoff/adpll.toml` on a clean clone; the loop figures come from
`signoff sim signoff/adpll.toml loop --corner tt` after the loop bench's last change (the
whole run before it stopped in the loop bench on an unset variable). Schematic means the hand-written
netlists with junction areas and estimated wire loads; no block is drawn yet, so nothing is
from an extracted layout. Rows marked pending are listed in signoff/pending with their reason.

| row | limit | figure | source | run |
|---|---|---|---|---|
| range_low | f_min at most 0.6 GHz | 0.534 GHz (fast) | schematic | `dco` bench, tt, slow, fast |
| range_high | f_max at least 1.0 GHz | 1.156 GHz (slow) | schematic | `dco` bench, tt, slow, fast |
| band_overlap | at least 30 % | 38.4 % (slow) | schematic | `dco` bench, tt, slow, fast |
| fine_step | at most 15 ps | 11.64 ps (slow, sample 5) | schematic | `fine_tdc` bench, 8 samples at each corner |
| fine_span | at least 1.2 Tc | 1.35 Tc (fast, sample 2) | schematic | `fine_tdc` bench, 8 samples at each corner |
| coarse_dnl | at most 0.2 Tc | pending: 0.021 Tc worst of the 11 draws that pass; the bench stops in 13 of 24 draws on a falling-edge misread | model on schematic stage delays | `coarse_tdc` bench, 8 samples at each corner |
| coarse_dnl_raw | reported | 0.052 Tc worst of the draws that pass | model on schematic stage delays | `coarse_tdc` bench |
| bandwidth | 1 to 4 MHz | pending: model bench not built (z-domain model: 1.93 MHz at alpha 0.15) | model | - |
| phase_margin | at least 50 deg | pending: model bench not built (z-domain model: 65.5 deg at alpha 0.15) | model | - |
| jitter | at most 15 ps rms | pending: model bench not built | model | - |
| relock | at most 4 us | pending: standby and relock not built | model | - |
| lock_tt | locked | pending: the settling run locks (settled in 48 cycles from a 2.91 Tc step, the last 20 cycles within 12.7 ps where 0.25 Tc is 20.5 ps, every count 20); the ten-cycle run counts 20 every cycle and moves the fine code the right way, but starts with DIV early of the window and stays saturated, so `loop.locked` is 0 | settling run: schematic TDC, reference buffer and logic, fitted DCO and divider; ten-cycle run: all schematic | `loop` bench, tt, seed 11 |
| lock | locked at every corner | pending: the closed-loop runs are held to tt in this cut | - | - |
| agreement | at most 20 % | 6.9 % at tt; pending for slow and fast | model against the settling run | `loop` bench, tt |
| power | at most 20 mW | pending: 7.78 mW from the transistors of the ten-cycle run at 0.996 GHz into 1 pF (`power_analog_mw`); the logic's share from the flow is not built | schematic | `loop` bench, tt |
| logic_bench, logic_cases, logic_reset | 0 failures, 8 cases, 0 unknowns | pending: not built | - | - |
| route, setup/hold slow and fast | 0 violations, slack at least 0 | pending: flow script not built | - | - |
| fine_cover_low (project) | at most -0.5 Tc | pending: -0.23 Tc (fast, sample 1) | schematic | `fine_tdc` bench |
| fine_cover_high (project) | at least 0.5 Tc | 0.566 Tc (fast, sample 4) | schematic | `fine_tdc` bench |

## How the loop works

REF_CLK starts a measurement on its rising edge. Its edge runs down the coarse line, and nine
sense-amplifier flip-flops on taps 0 to 8 sample DIV; only rising patterns are codes. Lock sits
in the middle of bin 5, with DIV 4.5 coarse steps (Tc, 80 ps at tt) after REF. The tap selector
picks the tap at the start of the bin that the previous code predicted and adds half a stage,
so the 16 arbiters of the fine stage measure a residue about the middle of that bin. The logic
reads TC, TF and CNT and moves SEL on REF's falling edge, and changes the DCO codes on the
rising edge, one reference cycle of latency. The error is e = (s - 5) Tc + r, with s the bin
that SEL held during the measurement and r the fine residue from a 17-entry look-up; DIV late
gives e > 0, which lowers the DCO's fine load. The loop filter is proportional-integral with
its integrator in fine-code units, and a first-order sigma-delta dithers the 4 fractional bits
into the fine LSB.

The fine stage works only through mismatch. The loop bench therefore switches the kit's
mismatch on at one named seed (11), and runs the code-density calibration in the same netlist
as the loop: DIV steps evenly through the window with SEL held on bin 5, the stage delays set
the trims and bin weights, and the histogram of fine counts gives the look-up.

## Plots

Both are generated, by the make targets named, and committed with their generator.

- [docs/plots/dco_tuning.png](docs/plots/dco_tuning.png): the DCO's tuning curves over every
  band and fine code at tt, slow and fast, from the schematic (`make dco-plot`, the `dco` bench).
- [docs/plots/lock_tt.png](docs/plots/lock_tt.png): the settling run's phase error per
  reference cycle after a step of about 3 Tc, beside the TDC's own readings and the z-domain
  model's step response (`make lock-plot`, the `loop` bench at tt, seed 11). The TDC, the
  reference buffer and the logic are the schematic; the DCO and divider are fitted to the DCO
  bench.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools of the image
(ngspice 45, Icarus Verilog, Verilator, Yosys, Tcl and signoff):

| command | what it does |
|---|---|
| `make` | compiles and lints the logic, then runs the main job: the loop bench at the typical corner (`signoff sim signoff/adpll.toml loop --corner tt`), printing its figures |
| `make test` | the test command: pytest over every measurement, model and logic bench, then `signoff run signoff/adpll.toml` whole |

`.ci/run` installs the Python packages of `requirements.txt` and the Debian packages it uses,
then runs `make test`. `make bench-NAME CORNER=slow` runs one block bench at one corner, and
`make dco-plot` redraws the tuning curves.

## Layout

| folder | contents |
|---|---|
| analog/ | one block a file: ref_buf, dco, div_tspc, dco_count, tdc_coarse, tap_sel, tdc_fine, out_buf, and adpll_core (wiring only) |
| rtl/ | tdc_decode, loop_filter and loop_core (SystemVerilog) |
| benches/ | the command benches in Tcl, one a block or row group, and their shared library in benches/lib |
| model/adpll/ | measurements, calibration, decode and z-domain loop model (Python) |
| tests/ | pytest cases, the logic's unit benches (tests/rtl), planted faults (tests/faults) |
| signoff/ | the locked limits, the configuration with benches and faults, and the pending list |
| docs/ | failures met, the review table, plots |
| doc/ | the design review of the plan |

## Run cost

Measured in the CI run of this revision on 8 cores (`signoff run -j 8`), as the wall time of
each bench run; a run uses one ngspice process unless the table says otherwise.

| bench | runs | wall minutes a run | sum of run minutes |
|---|---|---|---|
| dco | 3 corners, 2 ngspice processes each | 2.5 to 3.9 | 9 |
| fine_tdc | 24 (8 samples at 3 corners) | 3.9 to 11.8 | 191 |
| coarse_tdc | 24 (8 samples at 3 corners) | 3.3 to 4.1 | 87 |
| loop | 1 at tt, up to 3 ngspice processes (the settling run beside the ten-cycle runs) | 44 | 44 |
| loop at slow and fast | stops at once: the closed-loop runs are held to tt | 0 | 0 |
| div (the planted fault's own test) | 2 at tt, 2 processes | about 3 | 6 |

The loop bench starts only once a worker is free of the fine and coarse samples, about 30
minutes into the run, so the whole `signoff run` takes about 100 minutes against the
aim of 30 and the bound of 120. The closed-loop runs at slow and fast would add two more
loop benches in parallel; they wait for a cheaper settling run.

## References

- A digital PLL with a calibrated coarse TDC and a stochastic fine TDC, IEEE Journal of
  Solid-State Circuits, vol. 48, no. 8, Aug. 2013: section II (coarse and stochastic fine TDC),
  section III (code-density calibration with balanced-mean counters), section IV (z-domain
  loop model).
- J. Zhao and Y.-B. Kim, An All-Digital Phase-Locked Loop with Fast Acquisition and Low Jitter:
  TDC-measured frequency acquisition in a few reference cycles.
