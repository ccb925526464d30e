import numpy as np
import pytest

from measure.seq import crossings, expected_pulses, match, pulse_events, releases

EDGES = [10e-9 + k * 25e-9 for k in range(40)]


def steps(t, toggles, high=1.2):
    level = np.zeros_like(t)
    for time in toggles:
        level = np.where(t >= time, high - level, level)
    return level


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    rising, falling = crossings(t, np.array([0.0, 1.2, 1.2, 0.0]), 0.3)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5)
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5)


def test_release_on_the_fifth_edge_after_en():
    assert releases([20e-9], [], EDGES, 1e-6) == [(pytest.approx(135e-9), 1e-6)]
    # en rising just after an edge waits for the next one
    assert releases([36e-9], [], EDGES, 1e-6)[0][0] == pytest.approx(160e-9)


def test_no_release_when_en_falls_first():
    assert releases([20e-9], [130e-9], EDGES, 1e-6) == []
    assert releases([20e-9, 150e-9], [130e-9], EDGES, 1e-6) == [(pytest.approx(260e-9), 1e-6)]


def test_pulses_at_release_and_on_rising_triggers():
    windows = [(135e-9, 300e-9)]
    assert expected_pulses(windows, [60e-9], [], False) == [135e-9]
    assert expected_pulses(windows, [60e-9], [100e-9], False) == []
    assert expected_pulses(windows, [60e-9, 200e-9], [100e-9], False) == [200e-9]
    assert expected_pulses(windows, [350e-9], [], False) == []
    assert expected_pulses(windows, [], [], True) == [135e-9]


def test_pulse_events_split_by_gap_and_give_vpp():
    t = np.arange(0, 100e-9, 10e-12)
    out = 1.0 * np.sin(2 * np.pi * 7e9 * t) * ((t > 20e-9) & (t < 21e-9))
    out -= 0.4 * np.sin(2 * np.pi * 7e9 * t) * ((t > 60e-9) & (t < 61e-9))
    events = pulse_events(t, out, 0.12, 5e-9)
    assert [round(start * 1e9) for start, _ in events] == [20, 60]
    assert events[0][1] == pytest.approx(2.0, rel=0.02)
    assert events[1][1] == pytest.approx(0.8, rel=0.02)
    assert len(pulse_events(t, out, 0.12, 50e-9)) == 1
    assert pulse_events(t, out, 1.5, 5e-9) == []


def test_pulse_events_reject_bad_settings():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError):
        pulse_events(t, np.zeros_like(t), 0.0, 5e-9)
    with pytest.raises(ValueError):
        pulse_events(t, np.zeros(3), 0.1, 5e-9)


def test_match_flags_early_late_missing_and_extra():
    assert match("x", [135.5e-9], [135e-9], 0.2e-9, 1e-9) == []
    assert len(match("x", [110e-9], [135e-9], 0.2e-9, 1e-9)) == 2
    assert len(match("x", [137e-9], [135e-9], 0.2e-9, 1e-9)) == 2
    assert len(match("x", [], [135e-9], 0.2e-9, 1e-9)) == 1
    assert len(match("x", [135e-9, 200e-9], [135e-9], 0.2e-9, 1e-9)) == 1
    # measured times in either order
    assert match("x", [300e-9, 135e-9], [135e-9, 300e-9], 0.2e-9, 1e-9) == []
    assert match("x", [135e-9, 300e-9], [300e-9, 135e-9], 0.2e-9, 1e-9) == []


def test_bench_judge_catches_an_early_release():
    from benches.seq_bench import judge

    t = np.arange(0, 300e-9, 20e-12)
    en = steps(t, [20e-9])
    trig = steps(t, [60e-9])
    waves = {"en": en, "trig": trig, "bias_en": en}
    pulse = 1.0 * np.sin(2 * np.pi * 7e9 * t)

    good = steps(t, [135.1e-9])
    waves.update(trig_en=good, rdy=good, out=pulse * ((t > 136e-9) & (t < 136.5e-9)))
    assert judge(t, waves, 300e-9)[0] == []

    early = steps(t, [110.1e-9])
    waves.update(trig_en=early, rdy=early, out=pulse * ((t > 111e-9) & (t < 111.5e-9)))
    failures = judge(t, waves, 300e-9)[0]
    assert any("trig_en rise" in failure for failure in failures)
    assert any("rdy rise" in failure for failure in failures)
    assert any("pulse" in failure for failure in failures)
