import random
import shutil
import subprocess
from pathlib import Path

import pytest

from adpll import tdc

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = [64] * 8
STEP = 80e-12
THRESHOLDS = [(-0.7 + 1.4 * i / 15) * STEP for i in range(16)]
LOOKUP = tdc.lookup_from_thresholds(THRESHOLDS, STEP)
TAPS = [i * STEP for i in range(9)]


def run_bench(tmp_path, vectors, indices=False):
    """Decodes (tc, tf, selected, weights, lookup) tuples in Icarus; returns the decoded tuples
    and, with indices, the (middle index, fine count) that the filter's tables are read at."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    lines = []
    for tc, tf, selected, weights, lookup in vectors:
        packed_offsets = tdc.pack(tdc.offsets(weights), 15)
        packed_lookup = tdc.pack(lookup, 8)
        lines.append(f"{tdc.to_int(tc):x} {tdc.to_int(tf):x} {selected} "
                     f"{packed_offsets:x} {packed_lookup:x}")
    path = tmp_path / "vectors.txt"
    path.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/tdc_decode_bench.sv"), str(ROOT / "rtl/tdc_decode.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"],
                            check=True, capture_output=True, text=True)
    out = result.stdout.split("\n")
    decoded = [tuple(int(x) for x in line.split()[1:]) for line in out if line.startswith("decoded")]
    assert "done" in out and len(decoded) == len(vectors), result.stdout + result.stderr
    if indices:
        return [tdc.Decoded(e, k, bool(v), bool(f), n) for e, k, v, f, n, _, _ in decoded], \
            [(m, c) for *_, m, c in decoded]
    return [tdc.Decoded(e, k, bool(v), bool(f), n) for e, k, v, f, n, _, _ in decoded]


def measurement(delay, selected, weights=NOMINAL, lookup=LOOKUP):
    """TDC word for DIV rising delay seconds after REF, the fine zero in the middle of bin selected."""
    zero = (selected - 0.5) * STEP
    return (tdc.coarse_levels(delay, TAPS), tdc.fine_levels(delay - zero, THRESHOLDS),
            selected, weights, lookup)


def unit(seconds):
    return seconds / (STEP / 64)


def test_sign_early_and_late_both_orders(tmp_path):
    late = measurement(4.8 * STEP, 5)
    early = measurement(4.2 * STEP, 5)
    got = run_bench(tmp_path, [late, early, early, late])
    assert [d.error for d in got] == [18, -18, -18, 18]
    assert all(d.fine_used for d in got)
    assert got[0].error == pytest.approx(unit(0.3 * STEP), abs=4)


def test_bin_crossings_keep_the_sign(tmp_path):
    # DIV moves out of the bin that SEL chose: the residue is measured from the old bin's middle.
    six_to_five = measurement(4.9 * STEP, 6)
    five_to_six = measurement(5.1 * STEP, 5)
    four_to_five = measurement(4.1 * STEP, 4)
    five_to_four = measurement(3.9 * STEP, 5)
    got = run_bench(tmp_path, [six_to_five, five_to_six, four_to_five, five_to_four])
    assert [d.coarse_bin for d in got] == [5, 6, 5, 4]
    # true errors 25.6, 38.4, -25.6, -38.4 units, quantised by fine steps of 6
    assert [d.error for d in got] == [28, 36, -28, -36]
    assert [d.next_bin for d in got] == [5, 6, 5, 4]
    assert got[0].error > 0 and got[2].error < 0


def test_saturated_and_falling_patterns(tmp_path):
    fine = [0] * 16
    cases = [
        ([1] * 9, 5),                            # DIV before tap 0
        ([0] * 9, 5),                            # DIV after tap 8
        ([1, 1, 1, 0, 0, 0, 0, 0, 0], 5),        # falling edge, 3 ones
        ([1, 1, 1, 1, 1, 0, 0, 0, 0], 5),        # falling edge, 5 ones
        ([0, 0, 0, 0, 1, 0, 1, 1, 1], 3),        # bubble, 4 ones
        ([0, 0, 0, 1, 0, 1, 1, 1, 1], 3),        # bubble, 5 ones
    ]
    got = run_bench(tmp_path, [(tc, fine, s, NOMINAL, LOOKUP) for tc, s in cases])
    assert [d.error for d in got] == [-320, 256, 256, -320, 256, -320]
    assert [d.coarse_bin for d in got] == [0, 9, 9, 0, 9, 0]
    assert [d.valid for d in got] == [True, True, False, False, False, False]
    assert [d.next_bin for d in got] == [1, 8, 5, 5, 3, 3]


def test_fine_saturation_uses_the_coarse_bin(tmp_path):
    weights = [60, 70, 64, 58, 66, 72, 61, 65]
    full = measurement(6.3 * STEP, 6, weights)
    far = measurement(7.5 * STEP, 6, weights)
    got = run_bench(tmp_path, [full, far])
    assert not got[0].fine_used and got[0].coarse_bin == 7
    # middle of bin 7 after the middle of bin 5: 66/2 + 72 + 61/2 = 135.5, rounded up
    assert got[0].error == 136
    assert got[1].coarse_bin == 8 and not got[1].fine_used
    assert got[1].error == 136 + (61 + 65 + 1) // 2


def test_random_words_match_the_model(tmp_path):
    generator = random.Random(7)
    vectors = []
    for _ in range(300):
        weights = [generator.randint(40, 90) for _ in range(8)]
        lookup = sorted(generator.randint(-70, 70) for _ in range(17))
        k = generator.randint(0, 9)
        tc = [0] * k + [1] * (9 - k)
        if generator.random() < 0.2:
            tc = [generator.randint(0, 1) for _ in range(9)]
        tf = [generator.randint(0, 1) for _ in range(16)]
        if generator.random() < 0.2:
            tf = [generator.choice([0, 1])] * 16
        vectors.append((tc, tf, generator.randint(1, 8), weights, lookup))
    got, indices = run_bench(tmp_path, vectors, indices=True)
    expected = [tdc.decode(*vector) for vector in vectors]
    assert got == expected
    assert any(d.fine_used for d in got) and any(not d.valid for d in got)
    # the tables are read at bin s with the fine count where the residue is used, else at bin k
    for (tc, tf, selected, _, _), d, (middle, count) in zip(vectors, got, indices):
        assert count == sum(tf)
        assert middle == (selected if d.fine_used else d.coarse_bin)


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("1ff 0 5 nonsense\n")
    binary = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests/rtl/tdc_decode_bench.sv"), str(ROOT / "rtl/tdc_decode.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vectors={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr
