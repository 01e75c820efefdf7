import numpy as np
import pytest

import int1_g
import wave
from conftest import logic_wave, write_record

VDD = 1.8
PERIOD = 250e-9
EDGE = 1e-9
NAMES = ["time", "v(ph1e)", "x1", "x2", "v(q)", "v(chop)"]
START_CYCLES = 2
STEPS = 8
PATTERN = [1, -1, -1, -1]


def synthetic(path, offset=-0.125, chop=2e-3, gain=0.25, resonator=6e-4, loss=5e-4, x2_first=0.3,
              start=-0.125, step=1e-9, resonator_chop=0.0):
    """A record in the deck's format: two start-up cycles, eight measured ones, ending 5 ns after the
    eleventh sampling instant. x1 steps 10 ns after each measured sampling instant by
    d[n] = offset + chop*c[n] - gain*v[n] - (resonator + resonator_chop*c[n])*x2[n] - loss*x1[n]."""
    cycles = START_CYCLES + STEPS + 1
    time = np.arange(0.0, (cycles - 1) * PERIOD + PERIOD / 2 + 5e-9, step)
    falls = PERIOD / 2 + PERIOD * np.arange(cycles)
    instants = falls[START_CYCLES:] + EDGE / 2

    # clock ph1e high in each first half
    edges = [(fall, 0) for fall in falls] + [(fall + PERIOD / 2, 1) for fall in falls[:-1]]
    early = logic_wave(time, 1, edges, VDD, EDGE)
    # toggle the chopper each cycle
    toggles = [(cycle * PERIOD + 1e-9, cycle % 2 == 0) for cycle in range(1, cycles)]
    chopper = logic_wave(time, 1, toggles, VDD, EDGE)
    states = np.array([1.0 if (START_CYCLES + n) % 2 == 0 else -1.0 for n in range(STEPS)])
    # decide 2 ns after ph1e falls
    decisions = np.array([PATTERN[n % 4] for n in range(STEPS)], dtype=float)
    decision = logic_wave(time, 0, [(falls[START_CYCLES + n] + 2e-9, decisions[n] > 0) for n in range(STEPS)],
                          VDD, EDGE)
    # flip x2 every four cycles
    x2_levels = np.array([x2_first if (n // 4) % 2 == 0 else -x2_first for n in range(STEPS + 1)])
    x2 = logic_wave(time, x2_levels[0], [(instants[n] + 20e-9, x2_levels[n + 1]) for n in range(3, STEPS, 4)],
                    1.0, EDGE)
    # step x1 by the difference equation
    x1_levels = [start]
    for n in range(STEPS):
        x1_levels.append(x1_levels[-1] + offset + chop * states[n] - gain * decisions[n]
                         - (resonator + resonator_chop * states[n]) * x2_levels[n] - loss * x1_levels[-1])
    x1 = logic_wave(time, start, [(instants[n] + 10e-9, x1_levels[n + 1]) for n in range(STEPS)], 1.0, 5e-9)
    return wave.read(write_record(path, NAMES, [time, early, x1, x2, decision, chopper]))


def test_known_answer(tmp_path):
    print("g = 200 ppm and a loss of 500 ppm come back within 1 %, with every other term")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat"))
    assert figures["g_ppm"] == pytest.approx(200, rel=0.01)
    assert figures["loss_ppm"] == pytest.approx(500, rel=0.01)
    assert figures["gain_b1"] == pytest.approx(0.25, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(-125, rel=1e-4)
    assert figures["chop_mv"] == pytest.approx(2, rel=1e-3)
    assert figures["residual_uv"] < 0.1


def test_figures_in_order(tmp_path):
    print("the figures come in the order they are emitted, under the names model/bench.py reads")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat"))
    assert list(figures) == ["g_ppm", "loss_ppm", "g_chop_ppm", "gain_b1", "offset_mv", "chop_mv", "residual_uv"]


def test_emitted_names(tmp_path, monkeypatch, capsys):
    synthetic(tmp_path / "int1_g.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    int1_g.run()
    lines = capsys.readouterr().out.splitlines()
    print("run reads int1_g.dat from SIGNOFF_DIR and prints each figure once")
    assert [line.split(" = ")[0] for line in lines] == [
        "g_ppm", "loss_ppm", "g_chop_ppm", "gain_b1", "offset_mv", "chop_mv", "residual_uv"]


def test_chopper_state_part_of_g(tmp_path):
    print("g of 200 ppm in one chopper state and -100 ppm in the other reads g = 50, g_chop = 150 ppm")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat", resonator=1.5e-4, resonator_chop=4.5e-4))
    assert figures["g_ppm"] == pytest.approx(50, rel=0.01)
    assert figures["g_chop_ppm"] == pytest.approx(150, rel=0.01)
    assert figures["loss_ppm"] == pytest.approx(500, rel=0.01)
    swapped = int1_g.fit(synthetic(tmp_path / "s.dat", resonator=1.5e-4, resonator_chop=-4.5e-4))
    assert swapped["g_chop_ppm"] == pytest.approx(-150, rel=0.01)


def test_reversed_resonator(tmp_path):
    print("a crossed-over resonator path gives g = -200 ppm")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat", resonator=-6e-4))
    assert figures["g_ppm"] == pytest.approx(-200, rel=0.01)
    assert figures["loss_ppm"] == pytest.approx(500, rel=0.01)


def test_factor_of_two_in_loss_shows(tmp_path):
    print("twice the loss reads twice the loss, g unchanged")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat", loss=1e-3))
    assert figures["loss_ppm"] == pytest.approx(1000, rel=0.01)
    assert figures["g_ppm"] == pytest.approx(200, rel=0.01)


def test_factor_of_two_in_g_shows(tmp_path):
    print("twice the resonator capacitor reads g = 400 ppm")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat", resonator=1.2e-3))
    assert figures["g_ppm"] == pytest.approx(400, rel=0.01)


def test_offset_and_chop_do_not_leak(tmp_path):
    print("a different offset and chopper residue leave g and the loss unchanged")
    plain = int1_g.fit(synthetic(tmp_path / "a.dat", offset=-0.125, chop=0.0))
    shifted = int1_g.fit(synthetic(tmp_path / "b.dat", offset=-0.12, chop=5e-3))
    assert shifted["offset_mv"] == pytest.approx(-120, rel=1e-4)
    assert shifted["chop_mv"] == pytest.approx(5, rel=1e-3)
    assert plain["chop_mv"] == pytest.approx(0, abs=1e-3)
    assert shifted["g_ppm"] == pytest.approx(plain["g_ppm"], abs=0.1)
    assert shifted["loss_ppm"] == pytest.approx(plain["loss_ppm"], abs=0.1)


def test_records_keep_their_places(tmp_path):
    print("two records of different loss, fitted in both orders, each give their own answer")
    low = synthetic(tmp_path / "low.dat", loss=5e-4, resonator=6e-4)
    high = synthetic(tmp_path / "high.dat", loss=1e-3, resonator=9e-4)
    forward = [int1_g.fit(waves) for waves in (low, high)]
    backward = [int1_g.fit(waves) for waves in (high, low)]
    for low_figures, high_figures in ((forward[0], forward[1]), (backward[1], backward[0])):
        assert low_figures["loss_ppm"] == pytest.approx(500, rel=0.01)
        assert low_figures["g_ppm"] == pytest.approx(200, rel=0.01)
        assert high_figures["loss_ppm"] == pytest.approx(1000, rel=0.01)
        assert high_figures["g_ppm"] == pytest.approx(300, rel=0.01)


def test_swapped_x2_halves_keep_the_sign(tmp_path):
    print("x2 at -0.3 V first and +0.3 V second still reads g = +200 ppm")
    figures = int1_g.fit(synthetic(tmp_path / "g.dat", x2_first=-0.3))
    assert figures["g_ppm"] == pytest.approx(200, rel=0.01)
    assert figures["loss_ppm"] == pytest.approx(500, rel=0.01)


def test_missing_column_fails(tmp_path):
    print("a record without x2 must fail")
    waves = synthetic(tmp_path / "g.dat")
    del waves["x2"]
    with pytest.raises(wave.MeasureError, match="x2"):
        int1_g.fit(waves)


def test_garbled_file_fails(tmp_path):
    print("a garbled record must fail")
    path = tmp_path / "g.dat"
    path.write_text(" ".join(NAMES) + "\n0 1.8 0.1 0.3 0 1.8\n1e-9 1.8 0.1\n")
    with pytest.raises(wave.MeasureError):
        int1_g.fit(wave.read(str(path)))


def test_no_sampling_edge_fails(tmp_path):
    print("a ph1e that never switches must fail")
    waves = synthetic(tmp_path / "g.dat")
    waves["v(ph1e)"] = np.full_like(waves["v(ph1e)"], VDD)
    with pytest.raises(wave.MeasureError, match="ph1e"):
        int1_g.fit(waves)


def test_short_record_fails(tmp_path):
    print("a record with eight sampling instants must fail")
    waves = synthetic(tmp_path / "g.dat")
    keep = waves["time"] < 8 * PERIOD
    short = {name: vector[keep] for name, vector in waves.items()}
    with pytest.raises(wave.MeasureError, match="8 sampling instants"):
        int1_g.fit(short)


@pytest.mark.parametrize("column, change, message", [
    ("v(q)", lambda value: np.zeros_like(value), "q does not switch"),
    ("v(chop)", lambda value: np.full_like(value, VDD), "chop does not switch"),
    ("x2", np.abs, "both signs"),
], ids=["still decision", "still chopper", "one-signed x2"])
def test_unexcited_term_fails(tmp_path, column, change, message):
    print(f"a record whose {column} does not excite its term must fail: {message}")
    waves = synthetic(tmp_path / "g.dat")
    waves[column] = change(waves[column])
    with pytest.raises(wave.MeasureError, match=message):
        int1_g.fit(waves)


def test_x2_following_the_chopper_fails(tmp_path):
    print("an x2 that follows the chopper cannot be told from it and must fail")
    waves = synthetic(tmp_path / "g.dat")
    waves["x2"] = 0.3 * (2 * waves["v(chop)"] / VDD - 1)
    with pytest.raises(wave.MeasureError, match="rank [0-5],"):
        int1_g.fit(waves)
