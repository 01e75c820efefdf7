import numpy as np
import pytest

import cmp_decision
import wave
from conftest import logic_wave, write_record

VDD = 1.8
PERIOD = 250e-9
FIRST = 136.5e-9
EDGE = 0.2e-9
NAMES = ["v(phc)", "v(ph2)", "v(q)", "v(qb)", "vid", "v(dp)", "v(dpb)", "v(dn)", "v(dnb)",
         "v(qt)", "v(tdp)", "v(tdpb)", "v(tdn)", "v(tdnb)", "icmp", "v(pv)", "v(pvb)"]


def level(time, initial, events):
    return logic_wave(time, initial, events, VDD, EDGE)


def synthetic(path, decisions, windows=None, wrong=(), swap_dac=False, handover=(0.5e-9, 0.5e-9), vcm=None):
    """Strobe k decides +-1 mV (positive for even k) in decisions[k]; ph2 rises windows[k] after it.

    In each phase 2, pv is high from 0.2 ns after ph2 for vcm[k][0], pvb rises 0.3 ns after pv falls, and
    dp or dn rises vcm[k][1] after pvb.
    """
    count = len(decisions)
    windows = windows or [6e-9] * count
    vcm = vcm or [(10e-9, 0.5e-9)] * count
    strobes = FIRST + PERIOD * np.arange(count)
    end = strobes[-1] + PERIOD
    time = np.unique(np.concatenate([np.arange(0, end, 2e-9)] + [s + np.arange(-2e-9, 30e-9, 0.02e-9) for s in strobes]
                                    + [s + np.arange(60e-9, 66e-9, 0.02e-9) for s in strobes]))
    signs = [1 if k % 2 == 0 else -1 for k in range(count)]
    phc, ph2, q, dp, dn, pv = [], [], [], [], [], []
    for k, strobe in enumerate(strobes):
        bit = (signs[k] > 0) != (k in wrong)
        phc += [(strobe, 1), (strobe + 8e-9, 0)]
        rise = strobe + windows[k]
        ph2 += [(rise, 1), (strobe + 120e-9, 0)]
        q += [(strobe + decisions[k], bit)]
        shut = rise + 0.2e-9 + vcm[k][0]
        pv += [(rise + 0.2e-9, 1), (shut, 0)]
        on = dp if bit != swap_dac else dn
        on += [(shut + 0.3e-9 + vcm[k][1], 1), (strobe + 120e-9, 0)]
    vid = np.interp(time, np.concatenate([[0], strobes - 100e-9]), np.concatenate([[0], 1e-3 * np.array(signs)]))
    qv = level(time, 0, q)
    # a second dacsel hands over from dp to dn, and back, 60 ns into phase 2
    tdp, tdn, tdpb, tdnb, qt = [], [], [], [], []
    for k, strobe in enumerate(strobes):
        flip = strobe + 60e-9
        first, second = (tdp, tdn) if k % 2 == 0 else (tdn, tdp)
        firstb, secondb = (tdpb, tdnb) if k % 2 == 0 else (tdnb, tdpb)
        gap = handover[k % 2]
        first += [(strobe + 10e-9, 1), (flip + 0.3e-9, 0)]
        firstb += [(strobe + 10e-9, 0), (flip + 0.5e-9, 1)]
        second += [(flip + 0.5e-9 + gap, 1), (strobe + 120e-9, 0)]
        secondb += [(flip + 0.5e-9 + gap, 0), (strobe + 120e-9, 1)]
        qt += [(flip, k % 2 == 1)]
    columns = [level(time, 0, phc), level(time, 0, ph2), qv, VDD - qv, vid, level(time, 0, dp), VDD - level(time, 0, dp),
               level(time, 0, dn), VDD - level(time, 0, dn), level(time, 1, qt), level(time, 0, tdp),
               level(time, 1, tdpb), level(time, 0, tdn), level(time, 1, tdnb), np.full_like(time, 3e-6),
               level(time, 0, pv), VDD - level(time, 0, [(t + 0.3e-9, v) for t, v in pv])]
    return write_record(path, ["time"] + NAMES, [time] + columns)


def test_known_times(tmp_path):
    figures = cmp_decision.measure(synthetic(tmp_path / "d.dat", [1e-9] * 5), VDD)
    # q reaches 90% 0.18 ns into its edge, phc is at 50% 0.1 ns into its own
    assert figures["decision_ns"] == pytest.approx(1.08, abs=0.01)
    assert figures["strobe_to_ph2_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["margin"] == pytest.approx(6.0 / 1.08, rel=0.01)
    # dp rises after the vcm window: 0.2 + 10 + 0.3 + 0.5 ns after ph2
    assert figures["dac_delay_ns"] == pytest.approx(11.0, abs=0.01)
    assert figures["vcm_window_ns"] == pytest.approx(10.2, abs=0.01)
    assert figures["vcm_to_ref_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["break_before_make_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["idd_cmp_ua"] == pytest.approx(3.0, rel=1e-6)


def test_worst_in_both_orders(tmp_path):
    for decisions, windows, handover in (([1e-9, 1e-9, 3e-9, 1e-9, 1e-9], [6e-9, 5e-9, 6e-9, 6e-9, 6e-9], (0.2e-9, 0.6e-9)),
                                         ([1e-9, 1e-9, 1e-9, 3e-9, 1e-9], [6e-9, 6e-9, 6e-9, 6e-9, 5e-9], (0.6e-9, 0.2e-9))):
        figures = cmp_decision.measure(synthetic(tmp_path / "w.dat", decisions, windows, handover=handover), VDD)
        assert figures["decision_ns"] == pytest.approx(3.08, abs=0.01)
        assert figures["strobe_to_ph2_ns"] == pytest.approx(5.0, abs=0.01)
        assert figures["break_before_make_ns"] == pytest.approx(0.2, abs=0.01)


def test_vcm_worst_in_both_orders(tmp_path):
    for vcm in ([(10e-9, 0.5e-9), (6e-9, 0.8e-9), (12e-9, 0.2e-9), (10e-9, 0.5e-9), (10e-9, 0.5e-9)],
                [(10e-9, 0.5e-9), (12e-9, 0.2e-9), (10e-9, 0.5e-9), (10e-9, 0.8e-9), (6e-9, 0.5e-9)]):
        figures = cmp_decision.measure(synthetic(tmp_path / "v.dat", [1e-9] * 5, vcm=vcm), VDD)
        assert figures["vcm_window_ns"] == pytest.approx(6.2, abs=0.01)
        assert figures["vcm_to_ref_ns"] == pytest.approx(0.2, abs=0.01)


def test_vcm_overlap_reads_negative(tmp_path):
    # dp rising 0.4 ns before pvb rises: the vcm and reference switches overlap
    figures = cmp_decision.measure(synthetic(tmp_path / "vo.dat", [1e-9] * 5, vcm=[(10e-9, -0.4e-9)] * 5), VDD)
    assert figures["vcm_to_ref_ns"] == pytest.approx(-0.4, abs=0.01)


def test_overlap_reads_negative(tmp_path):
    figures = cmp_decision.measure(synthetic(tmp_path / "o.dat", [1e-9] * 5, handover=(-0.4e-9, 0.5e-9)), VDD)
    assert figures["break_before_make_ns"] == pytest.approx(-0.4, abs=0.01)


def test_wrong_decision_or_selection_fails(tmp_path):
    with pytest.raises(wave.MeasureError, match="wrong decision"):
        cmp_decision.measure(synthetic(tmp_path / "x.dat", [1e-9] * 5, wrong=(3,)), VDD)
    with pytest.raises(wave.MeasureError, match="is on"):
        cmp_decision.measure(synthetic(tmp_path / "y.dat", [1e-9] * 5, swap_dac=True), VDD)


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        cmp_decision.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text(" ".join(["time"] + NAMES) + "\n" + " ".join(["0"] * 18) + "\n1e-9 0\n")
    with pytest.raises(wave.MeasureError):
        cmp_decision.measure(str(path), VDD)
