import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402
import window_stats  # noqa: E402


def write_samples(folder, rows, corner="tt"):
    """One folder per sample with the window deck's three figures and the gain probe's gain in their logs."""
    for number, (inc, dec, window) in enumerate(rows, start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir()
        (sample / "window.log").write_text(f"Circuit: window\ninc_trip_mv = {inc}\ndec_trip_mv = {dec}\n"
                                           f"window_mv = {window}\n")
        (sample / "gain_probe.log").write_text(f"Circuit: gain probe\ngain = {0.6 + 0.01 * number}\n")


ROWS = [(15.0, -16.0, 48.0), (16.0, -14.0, 50.0), (17.0, -18.0, 52.0), (18.0, -12.0, 54.0)]


# STATISTICS

def test_sigma_divides_by_n_minus_1():
    assert window_stats.sigma([1, 2, 3, 4]) == pytest.approx(1.2909944, rel=1e-6)
    with pytest.raises(events.MeasureError):
        window_stats.sigma([1.0])
    with pytest.raises(events.MeasureError):
        window_stats.sigma([1.0, float("nan")])


def test_f_test_known_answer_in_both_orders():
    ratio, probability = window_stats.f_test(2.0, 31, 1.0, 31)
    assert ratio == pytest.approx(4.0)
    assert probability == pytest.approx(2.836129e-4, rel=1e-5)
    assert window_stats.f_test(1.0, 31, 2.0, 31) == pytest.approx((ratio, probability))
    ratio, probability = window_stats.f_test(1.0, 100, 1.0, 100)
    assert (ratio, probability) == pytest.approx((1.0, 1.0))
    assert window_stats.f_test(1.5 ** 0.5, 100, 1.0, 100)[1] == pytest.approx(0.0449347, rel=1e-5)
    with pytest.raises(events.MeasureError):
        window_stats.f_test(1.0, 1, 1.0, 30)
    with pytest.raises(events.MeasureError):
        window_stats.f_test(0.0, 30, 1.0, 30)


def test_sigma_interval_known_answer():
    low, high = window_stats.sigma_interval(1.0, 100)
    assert (low, high) == pytest.approx((0.8780068, 1.1616753), rel=1e-6)
    low, high = window_stats.sigma_interval(2.0, 100)
    assert (low, high) == pytest.approx((1.7560137, 2.3233505), rel=1e-6)


def test_summary_of_samples(tmp_path):
    write_samples(tmp_path, ROWS)
    corner, values = window_stats.read_samples(tmp_path)
    assert corner == "tt"
    figures = dict(window_stats.summary(values))
    assert figures["samples"] == 4
    assert figures["inc_trip_mean_mv"] == pytest.approx(16.5)
    assert figures["inc_trip_sigma_mv"] == pytest.approx(1.2909944, rel=1e-6)
    assert figures["dec_trip_sigma_mv"] == pytest.approx(2.5819889, rel=1e-6)
    assert figures["window_mean_mv"] == pytest.approx(51.0)
    assert figures["window_low_mv"] == pytest.approx(51.0 - 3 * 2.5819889, rel=1e-6)
    assert figures["window_high_mv"] == pytest.approx(51.0 + 3 * 2.5819889, rel=1e-6)
    assert figures["variance_ratio"] == pytest.approx(4.0)
    assert figures["gain_mean"] == pytest.approx(0.625)
    assert figures["trip_correlation"] == pytest.approx(0.4)

    first = dict(window_stats.summary(values, first=3))
    assert first["samples"] == 3
    assert first["inc_trip_sigma_mv"] == pytest.approx(1.0)
    with pytest.raises(events.MeasureError):
        window_stats.summary(values, first=5)


def test_samples_read_in_number_order(tmp_path):
    write_samples(tmp_path, ROWS + [(1.0, -1.0, 2.0)] * 7)
    _, values = window_stats.read_samples(tmp_path)
    assert list(values["inc_trip_mv"][:4]) == [15.0, 16.0, 17.0, 18.0]
    assert values["window_mv"][10] == 2.0


# MISSING OR GARBLED SAMPLES

def test_missing_folder_or_too_few_samples_fail(tmp_path):
    with pytest.raises(events.MeasureError, match="no such folder"):
        window_stats.read_samples(tmp_path / "none")
    write_samples(tmp_path, ROWS[:2])
    with pytest.raises(events.MeasureError, match="at least 3"):
        window_stats.read_samples(tmp_path)


def test_gap_in_samples_fails(tmp_path):
    write_samples(tmp_path, ROWS)
    shutil.rmtree(tmp_path / "tt_sample_2")
    with pytest.raises(events.MeasureError, match="not numbered"):
        window_stats.read_samples(tmp_path)


def test_two_corners_fail(tmp_path):
    write_samples(tmp_path, ROWS)
    write_samples(tmp_path, ROWS, corner="ss_n20C_1v62")
    with pytest.raises(events.MeasureError, match="2 corners"):
        window_stats.read_samples(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("dec_trip_mv = -18.0\n", "", "0 times"),
    ("dec_trip_mv = -18.0", "dec_trip_mv = -18.O", "reads"),
    ("window_mv = 52.0", "window_mv = 52.0\nwindow_mv = 52.0", "2 times"),
    ("window_mv = 52.0", "window_mv = 52.0\nmeas tran dec_trip failed!", "failed"),
])
def test_garbled_sample_log_fails(tmp_path, old, new, message):
    write_samples(tmp_path, ROWS)
    path = tmp_path / "tt_sample_3" / "window.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(events.MeasureError, match=message):
        window_stats.read_samples(tmp_path)


@pytest.mark.parametrize("name", ["window.log", "gain_probe.log"])
def test_sample_without_log_fails(tmp_path, name):
    write_samples(tmp_path, ROWS)
    (tmp_path / "tt_sample_4" / name).unlink()
    with pytest.raises(events.MeasureError, match="no such file"):
        window_stats.read_samples(tmp_path)


def test_garbled_gain_fails(tmp_path):
    write_samples(tmp_path, ROWS)
    path = tmp_path / "tt_sample_2" / "gain_probe.log"
    path.write_text(path.read_text().replace("gain = ", "gain = x"))
    with pytest.raises(events.MeasureError, match="gain"):
        window_stats.read_samples(tmp_path)


def test_correlated_trips(tmp_path):
    write_samples(tmp_path, [(15.0, -16.0, 48.0), (16.0, -15.0, 50.0), (17.0, -14.0, 52.0)])
    _, values = window_stats.read_samples(tmp_path)
    assert dict(window_stats.summary(values))["trip_correlation"] == pytest.approx(1.0)
