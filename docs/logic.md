# PLL logic

The logic runs on REF_CLK (50 MHz). It takes TC, TF and CNT on REF's falling edge and puts out
every analog control (BAND, SPEED, FT, FB, DCO_EN, DIV_N, DIV_RSTB, SEL, CTRIM, TRIM, SLOPE,
CLK_EN) on the falling edge too, so nothing moves near the REF rise that the TDC measures. The
loop path (`loop_core`: decode, filter, lock detector) changes its codes on the fall after the
cycle that decoded them, 1.5 reference cycles after the measured edge. The blocks around it are
`seq` (with its `frequency_watch`), `band_search`, `freq_loop`, `tdc_cal`, `standby` and `regs`, under
the top `adpll_logic`.

## Start-up

After RESETB (released through two flops) and ENABLE, the sequencer runs:

| step | block | what it does | cycles (bench) |
|---|---|---|---|
| DCO on | seq | DCO_EN high, divider held | 8 |
| band search | band_search | SPEED high unless its slowest band counts above 16 N; then a binary search on BAND for the slowest band counting at least 16 N over 16 cycles, and the closer of it and its neighbour | about 160 |
| period step | freq_loop | counts over 256 cycles at fine codes 64 and 192: dC | 520 |
| frequency | freq_loop | 32 cycles of count, one fine-code correction of (C - 32 N) 1024 / dC codes (13 division steps); a band hop and a new count when the code runs out | 52 |
| gain | freq_loop | KP = alpha (Tc / Tref) 512 N / dC, KI = KP / 2 | 35 |
| lock, nominal presets | seq, loop_core | divider restart, the loop in the wide gear, then 64 cycles' mean fine code as the code of N fref | 260 |
| calibration | tdc_cal | see below | about 23 000 to 35 000 |
| gain, lock | seq, loop_core | KP from the calibrated Tc; divider restart, wide then normal gear, CLK_EN at LOCK | 100 to 150 |

In the logic bench, whose plant has one set of stage delays a corner (`tests/cases/plant_*.toml`),
the four cold starts (tt at N = 20 and with one stage 30 % slow, slow at N = 12, fast at N = 16)
took 22 000 to 29 000 reference cycles (0.44 to 0.58 ms). The calibration's pass limits bound
its length: at most 117 counted sweeps (1 trial, 8 trim passes of 2, 3 weight passes of 16, 8
slope codes of 2, 5 centring trials of 4 and 16 for the look-up), besides the part-sweeps before
the trial and before the slope passes and 24 divisions of 34 cycles. With the code of N fref
exact and the window as the trial swept it, the step the trial sets (d = W0 / 16 rounded down,
from W0 of 16 to 511 hits) puts 256 to 496 hits in a sweep, a cycle each and a few more at each
turn, so a calibration ends within about 61 000 cycles (1.22 ms) and a cold start within about
62 000 (1.24 ms). Whatever the step, the 2047-cycle time-out ends any sweep.

The band search counts DCO cycles, so a DCO at twice or half the target reads 2 N or N / 2 and
is never taken for it. While tracking, the sequencer's frequency watch also sums the count over 16-cycle blocks,
the first from the cycle the watch starts: a block more than 1/16 away from 16 N (a wrong band,
or DIV held at twice fref by the phase loop) drops CLK_EN and starts the band search again with
the calibration kept.

## Calibration

The DCO runs free at the code of N fref plus or minus d/16 of a fine code, so DIV slides by the
same step every cycle. Once the coarse code stays saturated on the far side for two readings,
the sign of d flips and DIV sweeps back. A sweep counts only when it began outside the window,
so it lays evenly spaced hits over every bin. A pass is a set number of sweeps:

| pass | sweeps | result |
|---|---|---|
| trial | 1 at 1 fine code a cycle | d = W / 16, about 32 hits a bin a sweep |
| stage trims | 2 a pass, until no stage moves (at most 8 passes) | each stage one trim code toward the mean when its bin is more than 1/64 off it |
| weights and Tc | 16 (about 512 hits a bin), repeated at most twice | a stage more than 1/32 off the mean moves one trim code and the pass is repeated; then weight = 512 count / W and Tc / Tref = W d dC / (4 S N) |
| slope code | 2 a code, codes 0 up | the code whose hits with 0 < TF < 16 give a span nearest 1.5 Tc, within 1.2 to 1.8 Tc |
| centring | 4 a trial, binary search over -15 to +15 | the lowest trim whose hits with 0 < TF < 16 in bin 4 are not more than those in bin 6 |
| look-up | 16 | residue of count c: 256 (2 cum(<c) + h(c) - F + reach in bin 6 - reach in bin 4) / W, in Tc / 64 |

The stage trims use balanced-mean counters: a bin's counter rises by 7 on its own hit and falls
by 1 on any other bin's hit, so it holds 8 count - W and its sign says whether the stage is
slower than the mean. The first-order sigma-delta keeps DIV within one fine step of period
times N of its ramp (about 0.09 Tc at 1 GHz), so a bin's count scatters by about 5 % over a
2-sweep pass and 2 % over 16 sweeps; the short passes bring the trims near, and the weight pass
settles them.

When calibration can't succeed, CAL_FAIL rises and the logic holds a safe state: DCO off,
divider held, CLK_EN and LOCK low, CAL_DONE low. It leaves it on ENABLE low or reset.

| cause (STATUS[10:8]) | meaning |
|---|---|
| 1 | a bin, or the whole window, got no hit |
| 2 | no slope code gives a fine span of 1.2 to 1.8 Tc |
| 3 | the centring trim runs out at +15 or -15 |
| 4 | DIV did not cross the window within 2047 cycles |
| 5 | no band reaches N fref, or the DCO does not tune |

## Standby

STBY_REQ is synchronised by two flops and taken only in lock. CLK_EN falls first (the output
buffer's gate in the DCO domain ends the pulse under way), the loop freezes a cycle later, then
the DCO stops and the divider is held, and STBY_ACK rises. Codes, trims, slope, look-up and
gains are kept, and the loop path's tables refill for the wide gear while it sleeps. On wake
STBY_ACK falls, the DCO starts from its kept codes, the frequency loop counts 32 cycles and
corrects the fine code (hopping a band and counting again if it runs out), the divider restarts
from the retimed REF, the loop runs in the wide gear until the loop path locks in it (48 cycles
at most) and then in the normal one, and CLK_EN rises at LOCK. In the logic bench this took 170 cycles (3.4 us) after a 20 C
rise of the plant's DCO at tt, with the plant's assumed tempco. When a fall of 40 C at fast put
N fref out of the fine code's reach, the wake hopped one band and reached LOCK and CLK_EN in 230
cycles. A 20 C fall at tt, with the DCO's transistor tempco, puts N fref beyond the fine code's
reach, so that wake hops a band and fails the 4 us.

## Registers

A write is taken on REF_CLK's rise with REG_WE high; REG_RDATA follows REG_ADDR.

| address | name | access | fields |
|---|---|---|---|
| 0 | CONTROL | rw | [0] ENABLE, [1] RECAL (recalibrates from lock), [2] LOAD (loads the tracking state, only while tracking) |
| 1 | DIVIDE | rw | [4:0] N, 12 to 20 (reset 20); a change while tracking relocks at the new N |
| 2 | ALPHA | rw | [7:0] loop gain in 1/256, 27 to 50 (0.105 to 0.195), reset 38 |
| 3 | GEAR | rw | [1:0] 0 automatic, 1 normal, 2 wide; 2 holds the wide gear (both gains doubled), meant for acquisition; held in lock, the loop can leave the specification's bandwidth and phase-margin rows |
| 4 | OVERRIDE | rw | [5:0] {SPEED, BAND}, [6] DCO on with these codes, only while ENABLE is low |
| 5 | OVERRIDE_FINE | rw | [7:0] fine code, only while ENABLE is low |
| 6 | LOAD_STATE | rw | [5:0] {SPEED, BAND}, [9:6] bin 1 to 8, [11:10] gear, [12] CLK_EN |
| 7 | LOAD_FINE | rw | [11:0] fine code and integrator, 4 fractional bits |
| 8 | STATUS | r | [0] LOCK, [1] CAL_DONE, [2] CAL_FAIL, [3] STBY_ACK, [7:4] state, [10:8] fail cause, [11] an error flag is set |
| 9 | ERRORS | r, write 1 to clear | [0] N refused, [1] alpha clamped, [2] gear refused, [3] write to a read-only register, [4] override refused, [5] no such register, [6] load refused or its bin clamped |
| 10 | KP | r | proportional gain, fine LSB per Tc / 64, 2^-16 |
| 11 | TC_RATIO | r | calibrated Tc / Tref, 2^-20 |
| 12 | PERIOD_STEP | r | dC, counts over 256 cycles for 128 fine codes |
| 13 | CALIBRATION | r | [4:0] sweep step d, [7:5] slope code, [12:8] CTRIM |

A write out of range is refused (N, gear) or clamped (alpha, the load's bin), and flagged in
ERRORS either way.

## Logic bench

`python3 benches/logic.py` (the `logic` bench) builds the logic in Icarus and runs its cases
with cocotb, each reference cycle stepping the phase-domain plant (`model/adpll/plant.py`) with
the codes the logic put out and feeding back TC, TF and CNT. The plant's figures per corner are
in `tests/cases/plant_*.toml`. Every case checks the plant's own figures (phase error, count,
frequency, stage delays, thresholds) against what the logic claims. The bench also runs
`tests/logic/reset_bench.sv` in plain Icarus and counts every output bit unknown after reset.
`make logic-calibration` runs the cold start at tt and the slow-stage case alone and fails on a
miss.
