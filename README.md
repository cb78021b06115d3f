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
[signoff/pending](signoff/pending) with its reason.

```
 REF_IN -50R-> ref_buf --REF_CLK-----------------------------------> logic (REF_CLK, both edges)
                 |                                                   ^ TC[9] TF[16] CNT[6]
                 v START                                             | (read at REF fall)
   tdc_coarse: 8 stages, taps 0..8 --> tap_sel --> half stage --> slope_buf --> 16 arbiters --> retime
        | 9 SAFFs sample DIV           ^ SEL (REF fall)                  ^             ^ CLKR (TAP8 +
        |                              |                                 |               replica slope)
        |                  DIV --> tap_sel replica --------------> slope_buf
        |                              ^
 logic -BAND[5] FT[15] FB[4] EN-> dco -+--> div_tspc (/N, 40-60 % duty) --> DIV
        (REF rise)                     +--> dco_count (6-bit, latched at retimed REF) --> CNT
                                       +--> out_buf (CLK_EN gate, tapered) --> CLK_OUT (1 pF)
```

## Results

RESULTS_TABLE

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

RUN_COST

## References

- A digital PLL with a calibrated coarse TDC and a stochastic fine TDC, IEEE Journal of
  Solid-State Circuits, vol. 48, no. 8, Aug. 2013: section II (coarse and stochastic fine TDC),
  section III (code-density calibration with balanced-mean counters), section IV (z-domain
  loop model).
- J. Zhao and Y.-B. Kim, An All-Digital Phase-Locked Loop with Fast Acquisition and Low Jitter:
  TDC-measured frequency acquisition in a few reference cycles.
