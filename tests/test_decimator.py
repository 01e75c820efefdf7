import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl", "tb"))

import decimator_bench  # noqa: E402
import decimator_cases  # noqa: E402
import sinc3_reference as reference  # noqa: E402

FULL = 2 ** 21


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return str(path)


def test_kernel_is_three_boxcars():
    taps = reference.kernel()
    assert len(taps) == 382
    assert taps.sum() == FULL
    assert list(taps[:3]) == [1, 3, 6]
    # the rising part is (k + 1)(k + 2) / 2, and the kernel is symmetric
    assert taps[127] == 128 * 129 // 2
    assert np.array_equal(taps, taps[::-1])
    assert taps.argmax() in (190, 191)


def test_kernel_response_is_sinc_cubed():
    # |H(f)| = |sin(pi f N) / sin(pi f)|^3 for three boxcars of length N
    taps = reference.kernel()
    for f in (0.3 / 128, 1.5 / 128, 0.2):
        response = abs(np.sum(taps * np.exp(-2j * np.pi * f * np.arange(len(taps)))))
        assert response == pytest.approx(abs(np.sin(np.pi * f * 128) / np.sin(np.pi * f)) ** 3, rel=1e-9)


def test_full_scales():
    # word 0 sees 128 ones, C(130, 3); word 1 misses the last 126 taps, C(128, 3)
    assert reference.words([1] * 640) == [357760, FULL - 341376, FULL, FULL, FULL]
    assert reference.words([0] * 640) == [0] * 5


def test_dc_densities():
    quarter = reference.words(decimator_cases.density(0.25, 1280))
    five_eighths = reference.words(decimator_cases.density(0.625, 1280))
    assert quarter[2:] == [FULL // 4] * 8
    assert five_eighths[2:] == [5 * FULL // 8] * 8
    # a density whose period 128 does not divide lands within one count of p * 2^21
    third = reference.words(decimator_cases.density(1 / 3, 1280))
    assert all(abs(word - FULL / 3) < 1 for word in third[2:])


def test_alignment_of_the_first_words():
    # a lone one at bit 5 after reset: word m is kernel[128 m + 127 - 5]
    taps = reference.kernel()
    bits = [0] * 384
    bits[5] = 1
    assert reference.words(bits) == [taps[122], taps[250], taps[378]]
    assert taps[122] == 123 * 124 // 2
    # one bit later gives other words, so an off-by-one alignment is caught
    later = [0] + bits[:-1]
    assert all(a != b for a, b in zip(reference.words(bits), reference.words(later)))


def test_shift_and_polarity_are_caught():
    bits = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 1280)]
    words = reference.words(bits)
    shifted = reference.words([0] + bits[:-1])
    inverted = reference.words([1 - bit for bit in bits])
    assert sum(a != b for a, b in zip(words, shifted)) >= 8
    assert [FULL - word for word in words[2:]] == inverted[2:]
    assert words[2:] != inverted[2:]


def test_partial_word_gives_nothing():
    assert reference.words([1] * 127) == []
    assert reference.words([1] * 255) == [357760]


def test_read_case_splits_at_resets(tmp_path):
    path = write_lines(tmp_path / "c.txt", ["# a comment", "1", "0", "r", "1", "r", "r", "0"])
    assert reference.read_case(path) == [[1, 0], [1], [], [0]]
    # words restart from zero history after each reset
    path = write_lines(tmp_path / "d.txt", ["1"] * 200 + ["r"] + ["1"] * 128)
    assert reference.expected_words(reference.read_case(path)) == [357760, 357760]


@pytest.mark.parametrize("bad", ["2", "", "1 0", "x", "-1", "10"])
def test_garbled_case_fails(tmp_path, bad):
    path = write_lines(tmp_path / "c.txt", ["1", bad, "0"])
    with pytest.raises(ValueError):
        reference.read_case(path)


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reference.read_case(str(tmp_path / "none.txt"))


def test_log_figures():
    text = "bits = 10\nseen = 3\nmismatches = 1\n"
    assert decimator_bench.figures(text, ["bits", "seen"]) == {"bits": 10, "seen": 3}
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.figures(text, ["bad_lines"])
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.figures(text + "seen = 4\n", ["seen"])


def test_case_failures():
    clean = {"expected": 10, "seen": 10, "mismatches": 0, "bad_lines": 0}
    assert decimator_bench.case_failures(clean, 10) == 0
    assert decimator_bench.case_failures(dict(clean, mismatches=3), 10) == 3
    # words missing or extra count both ways
    assert decimator_bench.case_failures(dict(clean, seen=8), 10) == 2
    assert decimator_bench.case_failures(dict(clean, seen=12), 10) == 2
    assert decimator_bench.case_failures(dict(clean, bad_lines=1), 10) == 1
    # an input that compares no word is a failure
    assert decimator_bench.case_failures(dict(clean, expected=0, seen=0), 0) == 1
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.case_failures(clean, 9)


def test_reset_failures():
    assert decimator_bench.reset_failures({"edges": 100, "words": 2, "unknown": 0}) == 0
    assert decimator_bench.reset_failures({"edges": 100, "words": 2, "unknown": 7}) == 7
    assert decimator_bench.reset_failures({"edges": 0, "words": 0, "unknown": 0}) == 2


def test_committed_cases_are_current(tmp_path):
    decimator_cases.write(str(tmp_path))
    for name, _, _ in decimator_cases.cases():
        with open(os.path.join(ROOT, "tests", "cases", name)) as committed:
            assert committed.read() == (tmp_path / name).read_text(), name


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("icarus") / "tb_sinc3.vvp")
    decimator_bench.run(decimator_bench.IVERILOG + ["-o", path, decimator_bench.BENCH, decimator_bench.RTL],
                        path + ".log")
    return path


def test_icarus_bench_matches_reference(tmp_path, binary):
    path = write_lines(tmp_path / "c.txt", ["1"] * 300 + ["r"] + ["0", "1", "1"] * 200)
    failures, compared = decimator_bench.check_input(path, binary, str(tmp_path))
    assert (failures, compared) == (0, 2 + 4)


def test_icarus_bench_counts_wrong_and_missing_words(tmp_path, binary):
    case = write_lines(tmp_path / "c.txt", ["1"] * 512)
    expected = reference.expected_words(reference.read_case(case))
    wrong = str(tmp_path / "wrong.expected")
    reference.write_words(wrong, expected[:2] + [expected[2] + 1] + expected[3:] + [FULL])
    text = subprocess.run(["vvp", "-n", binary, f"+case={case}", f"+expected={wrong}"],
                          stdout=subprocess.PIPE, text=True, check=True).stdout
    result = decimator_bench.figures(text, ["expected", "seen", "mismatches", "bad_lines"])
    assert result == {"expected": 5, "seen": 4, "mismatches": 1, "bad_lines": 0}
    assert decimator_bench.case_failures(result, 5) == 2


def test_bench_fails_without_model(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "rtl", "tb", "decimator_bench.py"),
                           "--model", str(tmp_path / "none.txt"), "--work", str(tmp_path)],
                          stdout=subprocess.PIPE, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_fails_on_garbled_case(tmp_path):
    write_lines(tmp_path / "decimator_bad.txt", ["1"] * 200 + ["2"])
    model = write_lines(tmp_path / "model.txt", ["1"] * 200)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "rtl", "tb", "decimator_bench.py"),
                           "--cases", str(tmp_path / "decimator_*.txt"), "--model", model, "--work", str(tmp_path)],
                          stdout=subprocess.PIPE, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
