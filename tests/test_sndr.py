import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.5
START, STOP = 1000.0, 65000.0
AMPLITUDE = 400.0 * 10 ** (-1 / 20)
FREQUENCY = 0.5e6


def sine(time, amplitude, frequency, delay=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * 1e-9 * (time - delay))


def grid():
    return START + STEP * np.arange(int((STOP - START) / STEP))


# SNDR OF SAMPLED SIGNALS

def test_tone_in_band_gives_its_ratio():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    for tone in (0.3e6, 1.3e6, 1.95e6):
        ratio, _ = sndr.sndr(reference + sine(time, AMPLITUDE / 100, tone), reference, STEP)
        assert ratio == pytest.approx(40.0, abs=0.2)
    ratio, _ = sndr.sndr(reference + sine(time, AMPLITUDE / 10, 1.3e6), reference, STEP)
    assert ratio == pytest.approx(20.0, abs=0.2)


def test_tones_out_of_band_are_not_counted():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    for tone in (0.1e6, 2.2e6, 40e6):
        ratio, _ = sndr.sndr(reference + sine(time, AMPLITUDE / 10, tone), reference, STEP)
        assert ratio > 80


def test_pure_delay_is_no_error_and_is_found():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    rebuilt = sine(time, AMPLITUDE, FREQUENCY, delay=4.0) + sine(time, AMPLITUDE / 100, 1.3e6)
    ratio, delay = sndr.sndr(rebuilt, reference, STEP)
    assert ratio == pytest.approx(40.0, abs=0.2)
    assert delay == pytest.approx(4.0, abs=0.01)


def test_slow_wander_does_not_leak_into_band():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    rebuilt = reference + sine(time, AMPLITUDE / 100, 1.3e6) + sine(time, 50.0, 20e3) + 0.002 * (time - START)
    ratio, _ = sndr.sndr(rebuilt, reference, STEP)
    assert ratio == pytest.approx(40.0, abs=0.2)


def test_gain_and_sign_errors_count():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    ratio, _ = sndr.sndr(1.5 * reference, reference, STEP)
    assert ratio == pytest.approx(20 * math.log10(2), abs=0.2)
    ratio, _ = sndr.sndr(-reference, reference, STEP)
    assert ratio < 0


def test_short_or_unequal_records_fail():
    time = grid()
    reference = sine(time, AMPLITUDE, FREQUENCY)
    with pytest.raises(sndr.MeasureError):
        sndr.sndr(reference[:-1], reference, STEP)
    with pytest.raises(sndr.MeasureError):
        sndr.sndr(reference[:2000], reference[:2000], STEP)
    broken = reference.copy()
    broken[100] = np.nan
    with pytest.raises(sndr.MeasureError):
        sndr.sndr(broken, reference, STEP)


# REBUILT FEEDBACK

def frame_events(target, s_up, s_down, start, stop, frame=20.0):
    """Events whose rebuilt feedback meets target at every frame edge: it falls at s_up after each
    dec at a frame edge, and rises at s_down after the inc inside the frame."""
    edges = np.arange(start, stop + frame, frame)
    change = np.diff(target(edges))
    falling = (s_down * frame - change) / (s_up + s_down)
    assert np.all((falling > 0) & (falling < frame))
    times = np.ravel(np.column_stack([edges[:-1], edges[:-1] + falling]))
    kinds = ["dec", "inc"] * (len(edges) - 1)
    return times, kinds


def write_events(path, times, kinds):
    with open(path, "w") as handle:
        handle.write("time_ns event\n")
        for time, kind in zip(times, kinds):
            handle.write(f"{time:.6f} {kind}\n")
    return str(path)


def tone_target(time):
    return sine(time, AMPLITUDE, FREQUENCY) + sine(time, AMPLITUDE / 100, 1.3e6)


def test_rebuild_is_exact_between_events():
    times = np.array([0.0, 10.0, 14.0, 30.0])
    signs = np.array([-1, 1, -1, 1])
    rebuilt = sndr.rebuild(times, signs, 2.0, 3.0, 0.0, 30.0, 2.0)
    fine = np.linspace(0, 30, 300001)
    slope = np.where(fine < 10, -2.0, np.where(fine < 14, 3.0, -2.0))
    value = np.concatenate([[0.0], np.cumsum(slope[:-1] * np.diff(fine))])
    expected = [np.mean(value[(fine >= low) & (fine < low + 2.0)]) for low in np.arange(0, 30, 2.0)]
    assert rebuilt == pytest.approx(expected, abs=1e-3)


def test_rebuilt_events_give_the_tone_ratio(tmp_path):
    times, kinds = frame_events(tone_target, 11.9, 11.9, 0.0, STOP + 100)
    path = write_events(tmp_path / "events.txt", times, kinds)
    ratio, _ = sndr.measure(path, 11.9, 11.9, AMPLITUDE, FREQUENCY, 0.0, START, STOP)
    assert ratio == pytest.approx(40.0, abs=0.2)


def test_unequal_slopes_rebuild_in_both_orders(tmp_path):
    for s_up, s_down in ((9.0, 14.0), (14.0, 9.0)):
        times, kinds = frame_events(tone_target, s_up, s_down, 0.0, STOP + 100)
        path = write_events(tmp_path / "events.txt", times, kinds)
        ratio, _ = sndr.measure(path, s_up, s_down, AMPLITUDE, FREQUENCY, 0.0, START, STOP)
        assert ratio == pytest.approx(40.0, abs=0.2)


def test_swapped_inc_and_dec_show(tmp_path):
    times, kinds = frame_events(tone_target, 11.9, 11.9, 0.0, STOP + 100)
    swapped = ["inc" if kind == "dec" else "dec" for kind in kinds]
    path = write_events(tmp_path / "events.txt", times, swapped)
    ratio, _ = sndr.measure(path, 11.9, 11.9, AMPLITUDE, FREQUENCY, 0.0, START, STOP)
    assert ratio < 0


def test_doubled_slope_shows(tmp_path):
    times, kinds = frame_events(tone_target, 11.9, 11.9, 0.0, STOP + 100)
    path = write_events(tmp_path / "events.txt", times, kinds)
    for s_up, s_down in ((23.8, 11.9), (11.9, 23.8)):
        ratio, _ = sndr.measure(path, s_up, s_down, AMPLITUDE, FREQUENCY, 0.0, START, STOP)
        assert ratio == pytest.approx(20 * math.log10(2), abs=1.0)


def test_script_prints_the_figures(tmp_path, capsys):
    times, kinds = frame_events(tone_target, 11.9, 11.9, 0.0, STOP + 100)
    path = write_events(tmp_path / "events.txt", times, kinds)
    code = sndr.main([path, "--s-up", "11.9", "--s-down", "11.9", "--amplitude", str(AMPLITUDE),
                      "--frequency", "500e3", "--start", str(START), "--stop", str(STOP)])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sndr_db"]) == pytest.approx(40.0, abs=0.2)


# BAD EVENT FILES

def run_script(path):
    return sndr.main([path, "--s-up", "11.9", "--s-down", "11.9", "--amplitude", "356.5", "--frequency", "500e3",
                      "--start", "20", "--stop", "60"])


def test_missing_event_file_fails(tmp_path):
    assert run_script(str(tmp_path / "absent.txt")) == 1


@pytest.mark.parametrize("case", ["garbled_events.txt", "repeated_events.txt", "headless_events.txt",
                                  "backwards_events.txt"])
def test_broken_event_file_fails(case):
    assert run_script(os.path.join(CASES, case)) == 1
    with pytest.raises(sndr.MeasureError):
        sndr.read_events(os.path.join(CASES, case))


def test_events_that_do_not_cover_the_span_fail(tmp_path):
    path = write_events(tmp_path / "events.txt", [30.0, 40.0, 50.0, 70.0], ["inc", "dec", "inc", "dec"])
    assert run_script(path) == 1
    path = write_events(tmp_path / "events.txt", [10.0, 20.0, 30.0, 40.0], ["inc", "dec", "inc", "dec"])
    assert run_script(path) == 1


def test_event_count_keeps_the_span_ends():
    times = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert sndr.count_events(times, 2.0, 4.0) == 3
    assert sndr.count_events(times, 2.5, 3.5) == 1
