import random
import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import tdc

ROOT = Path(__file__).resolve().parents[1]
LSB = 16                     # one fine LSB in the 4-fractional-bit code
UNIT = 1 << 21               # one fine LSB in the integrator and the tables
INTEGRATOR_MAX = (1 << 29) - 1
MIDDLE = 128
NOMINAL = tdc.offsets([64] * 8)          # twice the bin middles less bin 5's: -640 .. 512
LOOKUP = [-60, -52, -44, -37, -30, -22, -15, -7, 0, 7, 15, 22, 30, 37, 44, 52, 60]


def tables(kp, ki, offsets=NOMINAL, lookup=LOOKUP):
    """The four tables as loop_tables fills them (kp and ki words, gear included)."""
    clamp = lambda v: max(min(v, 2**31 - 1), -(2**31 - 1))
    return {"code_middle": [clamp((16 * kp + ki) * v) for v in offsets],
            "integral_middle": [ki * v for v in offsets],
            "code_fine": [clamp((16 * kp + ki) * 2 * r) for r in lookup[1:16]],
            "integral_fine": [ki * 2 * r for r in lookup[1:16]]}


def reference(rows, table):
    """The filter's equations, state after each row (band, fine, ft, fb, code, integrator, hop)."""
    band, integrator, code, accumulator, fine, hop = 0, MIDDLE * UNIT, MIDDLE * LSB, 0, MIDDLE, 0
    states = []
    for load, load_band, load_fine, load_integrator, update, shift, index, count, used in rows:
        if load:
            band, integrator, code, accumulator, fine, hop = load_band, load_integrator << 17, load_fine, 0, load_fine >> 4, 0
            states.append([band, fine, (1 << (fine >> 4)) - 1, fine & 15, code, integrator, hop])
            continue
        jumped = False
        if update:
            fine_index = count - 1 if used else 0
            step_i = table["integral_middle"][index] + (table["integral_fine"][fine_index] if used else 0)
            step_c = table["code_middle"][index] + (table["code_fine"][fine_index] if used else 0)
            integral_sum, code_sum = integrator - step_i, integrator - step_c
            down, up = integral_sum < 0 and band != 0, integral_sum > INTEGRATOR_MAX and band != 31
            hop = int(down or up)
            if hop:
                band += -1 if down else 1
                integrator, code, fine = MIDDLE * UNIT, MIDDLE * LSB, MIDDLE
                jumped = True
            else:
                integrator = min(max(integral_sum, 0), INTEGRATOR_MAX)
                code = min(max((code_sum + 65536) >> 17, 0), 4095)
        elif shift:
            integrator = code << 17
        if not jumped:
            # the sigma-delta runs every cycle, on the held code while nothing updates
            fraction = accumulator + (code & 15)
            fine = min((code >> 4) + (fraction >> 4), 255)
            accumulator = fraction & 15
        states.append([band, fine, (1 << (fine >> 4)) - 1, fine & 15, code, integrator, hop])
    return states


def run_bench(tmp_path, rows, table):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path / "vectors.txt"
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    binary = tmp_path / "filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/loop_filter_bench.sv"), str(ROOT / "rtl/loop_filter.sv")],
                   check=True, capture_output=True, text=True)
    words = [f"+{name}={tdc.pack(values, 32):x}" for name, values in table.items()]
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}", *words],
                            check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    assert "done" in out and "unknown" not in out, result.stdout + result.stderr
    states = [[int(x) for x in line.split()[1:]] for line in out if line.startswith("state")]
    reset = [[int(x) for x in line.split()[1:]] for line in out if line.startswith("reset")]
    assert len(states) == len(rows) and len(reset) == 1
    return reset[0], states


def load(fine, integrator, band=9):
    return (1, band, round(fine * LSB), round(integrator * LSB), 0, 0, 0, 0, 0)


def coarse(bin_):
    """An update whose error is bin_'s middle alone (fine word saturated)."""
    return (0, 0, 0, 0, 1, 0, bin_, 16, 0)


def fine(bin_, count):
    return (0, 0, 0, 0, 1, 0, bin_, count, 1)


HOLD = (0, 0, 0, 0, 0, 0, 0, 0, 0)
SHIFT = (0, 0, 0, 0, 0, 1, 0, 0, 0)


def code(state):
    return state[4]


def test_reset_state(tmp_path):
    reset, states = run_bench(tmp_path, [load(10, 10)], tables(0, 0))
    assert reset == [0, MIDDLE, 0xFF, 0, MIDDLE * LSB, MIDDLE * UNIT, 0]
    assert states[0][:5] == [9, 10, 0, 10, 10 * LSB]


def test_late_div_lowers_the_code(tmp_path):
    # kp of a quarter fine LSB per 64th of Tc: bin 6's middle is a whole Tc late, 16 LSB down
    rows = [load(128, 128), coarse(6), coarse(4), coarse(5), HOLD]
    _, states = run_bench(tmp_path, rows, tables(1 << 14, 0))
    assert [code(s) // LSB for s in states] == [128, 112, 144, 128, 128]
    assert [s[1] for s in states] == [128, 112, 144, 128, 128]
    assert all(s[5] == 128 * UNIT for s in states)


def test_fine_residue_adds_to_the_bin(tmp_path):
    # bin 5 with count 12 reads +30 64ths: a quarter LSB per 64th gives 7.5 LSB down
    rows = [load(128, 128), fine(5, 12), fine(4, 12)]
    _, states = run_bench(tmp_path, rows, tables(1 << 14, 0))
    assert [code(s) for s in states] == [128 * LSB, 128 * LSB - 120, 128 * LSB + 136]


def test_integrator_steps_in_code_units(tmp_path):
    ki = 1 << 14  # 1/64 fine LSB per 64th of Tc
    rows = [load(128, 128)] + [coarse(6)] * 3 + [coarse(3), coarse(3)]
    _, states = run_bench(tmp_path, rows, tables(0, ki))
    assert [code(s) // LSB for s in states] == [128, 127, 126, 125, 127, 129]
    assert states[3][5] == 125 * UNIT


def test_sigma_delta_mean_is_the_fraction(tmp_path):
    for fraction in (5, 11):
        rows = [load(100, 100 + fraction / 16)] + [fine(5, 9)] * 64   # count 9 reads 7: kp 0 moves nothing
        _, states = run_bench(tmp_path, rows, tables(0, 0))
        codes = [s[1] for s in states[1:]]
        assert all(code(s) == 100 * LSB + fraction for s in states[1:])
        assert set(codes) == {100, 101}
        for start in range(0, 64, 16):
            assert sum(codes[start:start + 16]) == 16 * 100 + fraction


def test_gear_shift_moves_no_code(tmp_path):
    # a wide-gear kick leaves the code 16 LSB from the integrator; the shift moves that into the
    # integrator, so the next update in the normal gear starts from the code, not from the integrator
    rows = [load(150, 150), coarse(6), SHIFT, coarse(5)]
    _, states = run_bench(tmp_path, rows, tables(1 << 14, 0))
    assert code(states[1]) == 134 * LSB and states[1][5] == 150 * UNIT
    assert code(states[2]) == 134 * LSB and states[2][5] == 134 * UNIT
    assert code(states[3]) == 134 * LSB


def test_hold_keeps_the_code_and_its_mean(tmp_path):
    # while held, the code, integrator and band stay, and the sigma-delta goes on dithering the
    # held code's fraction, so the DCO keeps its mean frequency
    rows = [load(90.25, 91, band=4), coarse(7)] + [HOLD] * 32
    _, states = run_bench(tmp_path, rows, tables(1 << 12, 1 << 10))
    held = states[1]
    assert all(s[0] == held[0] and s[4:] == held[4:] for s in states[1:])
    assert held[4] % LSB != 0
    fines = [s[1] for s in states[2:34]]
    assert set(fines) == {held[4] // LSB, held[4] // LSB + 1}
    assert abs(sum(fines) - 32 * held[4] / LSB) <= 1


def test_band_hops_at_the_fine_ends(tmp_path):
    ki = 1 << 18  # a quarter fine LSB per 64th of Tc: bin 9 (4 Tc late) steps 64 LSB down, bin 0 80 up
    rows = [load(100, 100, band=3), coarse(9), coarse(9), coarse(0), coarse(0), coarse(0)]
    _, states = run_bench(tmp_path, rows, tables(0, ki))
    assert [s[0] for s in states] == [3, 3, 2, 2, 3, 3]
    assert [s[6] for s in states] == [0, 0, 1, 0, 1, 0]
    assert [code(s) // LSB for s in states] == [100, 36, MIDDLE, 208, MIDDLE, 208]
    assert states[2][5] == MIDDLE * UNIT and states[2][1] == MIDDLE


def test_codes_saturate_at_the_band_ends(tmp_path):
    ki = 1 << 20
    rows = [load(20, 20, band=0), coarse(9), coarse(9), load(240, 240, band=31), coarse(0), coarse(0)]
    _, states = run_bench(tmp_path, rows, tables(0xFFFF, ki))
    assert [s[0] for s in states] == [0, 0, 0, 31, 31, 31]
    assert [s[6] for s in states] == [0, 0, 0, 0, 0, 0]
    assert [code(s) for s in states[1:3]] == [0, 0] and states[2][5] == 0
    assert [code(s) for s in states[4:]] == [4095, 4095] and states[5][5] == INTEGRATOR_MAX
    assert [s[1] for s in states[4:]] == [255, 255] and states[5][2] == 0x7FFF


def test_random_sequences_follow_the_equations(tmp_path):
    generator = random.Random(3)
    offsets = tdc.offsets([generator.randint(40, 90) for _ in range(8)])
    lookup = sorted(generator.randint(-70, 70) for _ in range(17))
    table = tables(1117 << generator.randint(0, 1), 20000, offsets, lookup)  # ki large enough to reach the ends
    rows = [load(128.5, 128.5, band=16)]
    for _ in range(600):
        pick = generator.random()
        if pick < 0.02:
            rows.append(load(generator.uniform(0, 255), generator.uniform(0, 255), band=generator.randint(0, 31)))
        elif pick < 0.05:
            rows.append(SHIFT)
        elif pick < 0.1:
            rows.append(HOLD)
        else:
            # the decode uses the residue only for counts 1..15
            count = generator.randint(0, 16)
            used = int(0 < count < 16 and generator.random() < 0.7)
            rows.append((0, 0, 0, 0, 1, 0, generator.randint(0, 9), count, used))
    _, states = run_bench(tmp_path, rows, table)
    assert states == reference(rows, table)
    assert any(s[6] for s in states)


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("0 0 nonsense\n")
    binary = tmp_path / "filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/loop_filter_bench.sv"), str(ROOT / "rtl/loop_filter.sv")],
                   check=True, capture_output=True)
    words = [f"+{name}=0" for name in tables(0, 0)]
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}", *words],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr
