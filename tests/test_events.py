import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402
import probe_first  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9


# SYNTHETIC LOOP

def sawtooth(vt=18e-3, slope=8e6, delay=2e-9, cycles=10, step=0.02e-9, inc_shift=0.0):
    """Node error of an ideal loop: ramps at slope, turns delay after crossing a threshold."""
    time = np.arange(0, 400e-9, step)
    error = np.zeros_like(time)
    direction = 1
    inc, dec, turns = [], [], []
    value = 0.0
    crossed_at = None
    for index in range(1, len(time)):
        value += direction * slope * step
        error[index] = value
        if crossed_at is None and direction * value > vt:
            crossed_at = time[index]
        if crossed_at is not None and time[index] - crossed_at >= delay:
            (inc if direction > 0 else dec).append(crossed_at + delay / 2 + (inc_shift if direction > 0 else 0))
            turns.append(time[index])
            direction = -direction
            crossed_at = None
    return time, error, np.array(inc), np.array(dec), np.array(turns)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def pulses(time, edges, width=2e-9, high=1.8):
    out = np.zeros_like(time)
    for t in edges:
        out[(time >= t) & (time < t + width)] = high
    return out


# CROSSINGS

def test_crossings_of_a_sine_rise_and_fall_apart():
    time = np.linspace(0, 1e-6, 20001)
    value = np.sin(2 * np.pi * 2e6 * time)
    rising = events.crossings(time, value, 0.5, rising=True)
    falling = events.crossings(time, value, 0.5, rising=False)
    period = 0.5e-6
    assert rising[0] == pytest.approx(period / 12, abs=1e-11)
    assert falling[0] == pytest.approx(5 * period / 12, abs=1e-11)
    assert len(rising) == 2 and len(falling) == 2


def test_excursion_closes_only_below_the_hysteresis():
    time = np.arange(10.0)
    value = np.array([0, 2, 0.8, 2, 0.2, 0, 0, 2, 2, 0])
    intervals = events.excursions(time, value, 1.0, 0.5)
    assert len(intervals) == 2
    assert intervals[0][0] == pytest.approx(0.5)
    assert intervals[0][1] == pytest.approx(3 + 1.5 / 1.8)


# EVENT FAULTS

def test_clean_loop_has_no_fault():
    time, error, inc, dec, _ = sawtooth()
    assert events.event_faults(time, error, 18e-3, inc, dec, 0, time[-1]) == 0


def test_missing_event_is_one_fault():
    time, error, inc, dec, _ = sawtooth()
    assert events.event_faults(time, error, 18e-3, inc[1:], dec, 50e-9, time[-1]) == 0
    assert events.event_faults(time, error, 18e-3, np.delete(inc, 3), dec, 0, time[-1]) >= 1


def test_doubled_event_is_caught():
    time, error, inc, dec, _ = sawtooth()
    doubled = np.sort(np.append(inc, inc[2] + 0.3e-9))
    assert events.event_faults(time, error, 18e-3, doubled, dec, 0, time[-1]) == 2


def test_swapped_signs_are_faults():
    time, error, inc, dec, _ = sawtooth()
    faults = events.event_faults(time, error, 18e-3, dec, inc, 0, time[-1])
    assert faults >= len(inc) + len(dec) - 2


def test_alternation_counts_repeats_in_both_orders():
    assert events.alternation_faults([1, 3, 5], [2, 4, 6]) == 0
    assert events.alternation_faults([1, 2, 5], [3, 4, 6]) == 2
    assert events.alternation_faults([3, 4, 6], [1, 2, 5]) == 2


# STEPS AND DELAYS

def test_step_size_is_read_across_the_event():
    time = np.linspace(0, 100e-9, 10001)
    value = np.where(time < 40e-9, 4e-3, -4e-3) + 1e3 * time * 1e-3
    sizes = events.steps(time, value, [40e-9], 1.5e-9, 1.5e-9)
    assert sizes[0] == pytest.approx(8e-3 - 3e-9, rel=1e-2)


def test_loop_delay_is_the_worst_event():
    time, error, inc, dec, turns = sawtooth(delay=2e-9)
    drive = np.ones_like(time)
    sign = 1.0
    for t in turns:
        sign = -sign
        drive[time >= t] = sign
    delays = events.loop_delays(time, error, drive, 18e-3, 0, time[-1], 10e-9)
    assert np.max(delays) == pytest.approx(2e-9, abs=0.05e-9)
    assert np.min(delays) > 1.9e-9


def test_loop_delay_picks_the_larger_of_unequal_events_in_both_orders():
    time = np.linspace(0, 40e-9, 4001)
    error = np.zeros_like(time)
    drive = np.zeros_like(time)
    for first, second in ((1e-9, 3e-9), (3e-9, 1e-9)):
        error[:] = -0.05
        error[(time > 5e-9) & (time < 15e-9)] = 0.05
        error[(time > 25e-9) & (time < 35e-9)] = 0.05
        drive[:] = -1.0
        drive[time < 5e-9 + first] = 1.0
        drive[(time > 16e-9) & (time < 25e-9 + second)] = 1.0
        delays = events.loop_delays(time, error, drive, 18e-3, 0, 30e-9, 10e-9)
        assert np.max(delays) == pytest.approx(3e-9, abs=0.02e-9)


def test_loop_delay_without_reversal_fails():
    time = np.linspace(0, 40e-9, 401)
    error = np.linspace(-0.05, 0.05, 401)
    with pytest.raises(events.MeasureError):
        events.loop_delays(time, error, np.ones_like(time), 18e-3, 0, 40e-9, 10e-9)


def two_events(first, second):
    """An up crossing at 5 ns and a down crossing at 25 ns, each comparator firing 1 ns later and the
    current reversing first and second after its comparator edge."""
    time = np.linspace(0, 40e-9, 8001)
    error = np.where((time > 5e-9) & (time < 25e-9), 0.05, -0.05)
    fire_inc = np.where((time > 6e-9) & (time < 8e-9), 1.8, 0.0)
    fire_dec = np.where((time > 26e-9) & (time < 28e-9), 1.8, 0.0)
    drive = np.where((time > 6e-9 + first) & (time < 26e-9 + second), -1.0, 1.0)
    return time, error, drive, fire_inc, fire_dec


def test_switch_delay_is_read_from_the_comparator_edge():
    time, error, drive, fire_inc, fire_dec = two_events(0.4e-9, 0.4e-9)
    delays = events.switch_delays(time, error, drive, fire_inc, fire_dec, 18e-3, 0.9, 0, 30e-9, 5e-9)
    assert len(delays) == 2
    assert delays == pytest.approx([0.4e-9, 0.4e-9], abs=0.02e-9)


def test_switch_delay_picks_the_larger_in_both_orders():
    for first, second in ((0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)):
        time, error, drive, fire_inc, fire_dec = two_events(first, second)
        delays = events.switch_delays(time, error, drive, fire_inc, fire_dec, 18e-3, 0.9, 0, 30e-9, 5e-9)
        assert np.max(delays) == pytest.approx(0.7e-9, abs=0.02e-9)


def test_switch_delay_with_swapped_comparators_fails():
    time, error, drive, fire_inc, fire_dec = two_events(0.4e-9, 0.4e-9)
    with pytest.raises(events.MeasureError):
        events.switch_delays(time, error, drive, fire_dec, fire_inc, 18e-3, 0.9, 0, 30e-9, 5e-9)


# BENCH REPORTS

def test_tracking_report_refers_the_error_to_the_input(tmp_path, capsys):
    time, error, inc, dec, _ = sawtooth()
    vdrop = np.zeros_like(time)
    direction = 1.0
    for t in np.sort(np.concatenate([inc, dec])):
        direction = -direction
        vdrop[time >= t] = direction * 4e-3
    columns = {"time": time, "error": error, "inc": pulses(time, inc), "dec": pulses(time, dec), "vdrop": vdrop,
               "gain": np.full_like(time, 0.5), "threshold": np.full_like(time, 18e-3),
               "start": np.full_like(time, 20e-9), "stop": np.full_like(time, 380e-9),
               "logic": np.full_like(time, 1.8)}
    write_table(tmp_path / "tracking.txt", columns)
    assert events.main(["tracking", str(tmp_path / "tracking.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    peak = np.max(np.abs(error[(time >= 20e-9) & (time <= 380e-9)]))
    assert float(figures["error_mv"]) == pytest.approx(2e3 * peak, rel=1e-3)
    assert float(figures["event_faults"]) == 0
    assert float(figures["delta_mv"]) == pytest.approx(8.0, rel=1e-2)


def test_tracking_needs_room_after_the_span(tmp_path):
    time, error, inc, dec, _ = sawtooth()
    columns = {"time": time, "error": error, "inc": pulses(time, inc), "dec": pulses(time, dec),
               "vdrop": np.zeros_like(time), "gain": np.full_like(time, 0.5),
               "threshold": np.full_like(time, 18e-3), "start": np.full_like(time, 20e-9),
               "stop": np.full_like(time, time[-1]), "logic": np.full_like(time, 1.8)}
    write_table(tmp_path / "tracking.txt", columns)
    assert events.main(["tracking", str(tmp_path / "tracking.txt")]) == 1


def test_selftest_report_counts_against_the_window(tmp_path, capsys):
    time = np.arange(0, 2e-6, 0.1e-9)
    edges = np.arange(0.2e-6, 1.9e-6, 16e-9)
    columns = {"time": time, "inc": pulses(time, edges), "count": np.full_like(time, 99.0),
               "start": np.full_like(time, 0.3e-6), "stop": np.full_like(time, 1.8e-6),
               "logic": np.full_like(time, 1.8)}
    write_table(tmp_path / "selftest.txt", columns)
    assert events.main(["selftest", str(tmp_path / "selftest.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["freq_mhz"]) == pytest.approx(62.5, rel=1e-3)
    assert float(figures["count"]) == 99
    assert float(figures["count_error"]) == pytest.approx(1.0, abs=0.01)


def test_startup_counts_only_the_last_half_microsecond(tmp_path, capsys):
    time = np.arange(0, 3e-6, 0.5e-9)
    inc = np.arange(0.105e-6, 2.7e-6, 20e-9)
    dec = inc + 10e-9
    columns = {"time": time, "inc": pulses(time, inc), "dec": pulses(time, dec),
               "logic": np.full_like(time, 1.8), "stop": np.full_like(time, time[-1]), **no_off_span(time)}
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = np.count_nonzero(inc >= time[-1] - 0.5e-6) + np.count_nonzero(dec >= time[-1] - 0.5e-6)
    assert expected == 20
    assert float(figures["events_min"]) == expected
    assert "off_ua" not in figures


def test_startup_that_stops_early_fails(tmp_path):
    time = np.arange(0, 3e-6, 0.5e-9)
    columns = {"time": time, "inc": pulses(time, [2.8e-6]), "dec": pulses(time, [2.9e-6]),
               "logic": np.full_like(time, 1.8), "stop": np.full_like(time, 3.2e-6), **no_off_span(time)}
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 1


# SUPPLY CURRENT WITH EN LOW

def no_off_span(time):
    return {"supply": np.full_like(time, -100e-6), "off_start": np.zeros_like(time), "off_stop": np.zeros_like(time)}


def late_start(off_current):
    """A start with en 1 us after a 0.1 us ramp: large current during the ramp and after en, off_current between."""
    time = np.arange(0, 3.6e-6, 0.5e-9)
    supply = np.where((time > 0.3e-6) & (time < 1.1e-6), -off_current(time), -150e-6)
    inc = np.arange(1.3e-6, 3.5e-6, 20e-9)
    return {"time": time, "inc": pulses(time, inc), "dec": pulses(time, inc + 10e-9),
            "logic": np.full_like(time, 1.8), "stop": np.full_like(time, 3.5e-6), "supply": supply,
            "off_start": np.full_like(time, 0.6e-6), "off_stop": np.full_like(time, 1.08e-6)}


def test_off_current_is_the_mean_over_its_span_alone(tmp_path, capsys):
    # 1 uA over the first half of the span and 3 uA over the second
    columns = late_start(lambda time: np.where(time < 0.84e-6, 1e-6, 3e-6))
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["off_ua"]) == pytest.approx(2.0, rel=2e-3)
    assert float(figures["events_min"]) == 50


def test_off_current_that_flows_into_the_supply_fails(tmp_path):
    columns = late_start(lambda time: np.full_like(time, -1e-6))
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 1


def test_off_span_beyond_the_run_fails(tmp_path):
    columns = late_start(lambda time: np.full_like(time, 1e-6))
    columns["off_stop"] = np.full_like(columns["time"], 4e-6)
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 1


def test_startup_without_the_supply_column_fails(tmp_path):
    columns = late_start(lambda time: np.full_like(time, 1e-6))
    del columns["supply"]
    write_table(tmp_path / "startup.txt", columns)
    assert events.main(["startup", str(tmp_path / "startup.txt")]) == 1


# TIME AVERAGE

def test_average_of_a_ramp_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 4.0])
    assert events.average(time, value, 0.5, 3.0) == pytest.approx(1.75)
    assert events.average(time, value, 1.0, 2.0) == pytest.approx(1.5)


def test_average_outside_the_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(events.MeasureError, match="not inside"):
        events.average(time, time, 0.5, 2.5)
    with pytest.raises(events.MeasureError, match="not inside"):
        events.average(time, time, 1.5, 1.0)



# BAD INPUT

def test_missing_table_fails(tmp_path):
    assert events.main(["tracking", str(tmp_path / "absent.txt")]) == 1


def test_garbled_table_fails():
    assert events.main(["tracking", os.path.join(CASES, "garbled_tracking.txt")]) == 1


def test_table_without_a_column_fails():
    with pytest.raises(events.MeasureError, match="missing columns"):
        events.read_table(os.path.join(CASES, "no_gain_tracking.txt"), ["e", "gain"])


def test_truncated_row_fails():
    with pytest.raises(events.MeasureError, match="fields"):
        events.read_table(os.path.join(CASES, "short_row_selftest.txt"), ["inc"])


# WAKE-UP

def wakeup_columns(time, supply_at=0.9e-6, enable_at=1.5e-6, excursions=(), gain=0.75, event_step=10e-9,
                   silent=(), stop=None):
    """A start whose supply reaches 1.62 V at supply_at and whose en rises at enable_at.

    The error idles at 20 mV with events every event_step, except for the excursions given as
    (start, end, peak) at the node and the silent spans given as (start, end).
    """
    supply = np.clip(1.8 * time / (supply_at * 1.8 / 1.62), 0, 1.8)
    enable = np.where(time >= enable_at, 1.8, 0.0)
    error = 0.02 * np.sin(2 * np.pi * time / (2 * event_step))
    for start, end, peak in excursions:
        inside = (time >= start) & (time <= end)
        error[inside] = peak * np.sin(np.pi * (time[inside] - start) / (end - start))
    edges = np.arange(0, time[-1], event_step)
    for start, end in silent:
        edges = edges[(edges < start) | (edges > end)]
    return {"time": time, "vdd": supply, "en": enable, "error": error,
            "inc": pulses(time, edges[::2], width=1e-9), "dec": pulses(time, edges[1::2], width=1e-9),
            "gain": np.full_like(time, gain), "limit": np.full_like(time, 75e-3),
            "stop": np.full_like(time, stop if stop is not None else time[-1]), "logic": np.full_like(time, 1.8)}


def run_wakeup(tmp_path, capsys, columns):
    write_table(tmp_path / "wakeup.txt", columns)
    assert events.main(["wakeup", str(tmp_path / "wakeup.txt")]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_wakeup_counts_from_the_later_of_supply_and_enable(tmp_path, capsys):
    time = np.arange(0, 5e-6, 0.5e-9)
    excursion = [(1.6e-6, 2.3e-6, 0.3)]
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, 0.9e-6, 1.5e-6, excursion))
    end = 1.6e-6 + 0.7e-6 * (1 - np.arcsin(0.075 * 0.75 / 0.3) / np.pi)
    assert figures["wake_us"] == pytest.approx(1e6 * (end - 1.5e-6), abs=2e-3)
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, 1.5e-6, 0.9e-6, excursion))
    assert figures["wake_us"] == pytest.approx(1e6 * (end - 1.5e-6), abs=2e-3)
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, 0.9e-6, 1.2e-6, excursion))
    assert figures["wake_us"] == pytest.approx(1e6 * (end - 1.2e-6), abs=2e-3)


def test_wakeup_takes_the_last_excursion_in_both_orders(tmp_path, capsys):
    time = np.arange(0, 5e-6, 0.5e-9)
    for first, second in ((0.4, -0.1), (-0.1, 0.4)):
        excursions = [(1.6e-6, 1.9e-6, first), (2.2e-6, 2.5e-6, second)]
        figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, excursions=excursions))
        end = 2.2e-6 + 0.3e-6 * (1 - np.arcsin(0.075 * 0.75 / abs(second)) / np.pi)
        assert figures["wake_us"] == pytest.approx(1e6 * (end - 1.5e-6), abs=2e-3)


def test_wakeup_refers_the_limit_through_the_gain(tmp_path, capsys):
    time = np.arange(0, 5e-6, 0.5e-9)
    excursion = [(2.0e-6, 2.4e-6, 0.06)]
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, excursions=excursion, gain=0.7))
    end = 2.0e-6 + 0.4e-6 * (1 - np.arcsin(0.075 * 0.7 / 0.06) / np.pi)
    assert figures["wake_us"] == pytest.approx(1e6 * (end - 1.5e-6), abs=2e-3)
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, excursions=excursion, gain=0.9))
    assert figures["wake_us"] < 0.1
    assert figures["late_error_mv"] == pytest.approx(20 / 0.9, rel=1e-2)


def test_wakeup_counts_a_silent_node_as_not_tracking(tmp_path, capsys):
    time = np.arange(0, 5e-6, 0.5e-9)
    figures = run_wakeup(tmp_path, capsys, wakeup_columns(time, silent=[(1.0e-6, 2.6e-6)]))
    assert figures["wake_us"] == pytest.approx(2.6 - 1.5, abs=0.02)


def test_wakeup_without_events_fails(tmp_path):
    time = np.arange(0, 5e-6, 0.5e-9)
    columns = wakeup_columns(time)
    columns["inc"][:] = 0
    columns["dec"][:] = 0
    write_table(tmp_path / "wakeup.txt", columns)
    assert events.main(["wakeup", str(tmp_path / "wakeup.txt")]) == 1


def test_wakeup_with_a_low_supply_fails(tmp_path):
    time = np.arange(0, 5e-6, 0.5e-9)
    columns = wakeup_columns(time)
    columns["vdd"] = np.minimum(columns["vdd"], 1.5)
    write_table(tmp_path / "wakeup.txt", columns)
    assert events.main(["wakeup", str(tmp_path / "wakeup.txt")]) == 1


def test_wakeup_that_stops_early_fails(tmp_path):
    time = np.arange(0, 5e-6, 0.5e-9)
    write_table(tmp_path / "wakeup.txt", wakeup_columns(time, stop=5.5e-6))
    assert events.main(["wakeup", str(tmp_path / "wakeup.txt")]) == 1


def test_garbled_wakeup_table_fails():
    assert events.main(["wakeup", os.path.join(CASES, "garbled_wakeup.txt")]) == 1


def test_wakeup_table_without_enable_fails():
    assert events.main(["wakeup", os.path.join(CASES, "no_enable_wakeup.txt")]) == 1


# GAIN PROBE LOG

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_probe_gain_is_read_from_the_log():
    assert events.probe_gain(read_case("gain_probe_tt.log")) == pytest.approx(0.7505396897, rel=1e-9)


def test_probe_gain_out_of_range_fails():
    text = read_case("gain_probe_tt.log")
    for wrong in ("1.5010793794e+00", "-7.5053968968e-01", "nan"):
        with pytest.raises(events.MeasureError):
            events.probe_gain(text.replace("7.5053968968e-01", wrong))


def test_probe_gain_printed_twice_or_never_fails():
    text = read_case("gain_probe_tt.log")
    with pytest.raises(events.MeasureError, match="2 times"):
        events.probe_gain(text + "gain = 7.4e-01\n")
    with pytest.raises(events.MeasureError, match="0 times"):
        events.probe_gain(text.replace("gain = ", "gain_value = "))


def test_probe_run_cut_short_fails():
    with pytest.raises(events.MeasureError, match="Timestep too small"):
        events.probe_gain(read_case("gain_probe_cut.log"))
    assert len(events.log_errors(read_case("gain_probe_cut.log"))) == 7


def test_garbled_probe_gain_fails():
    with pytest.raises(events.MeasureError, match="reads"):
        events.probe_gain(read_case("gain_probe_garbled.log"))


def test_log_errors_pass_plain_warnings():
    assert events.log_errors("Warning : voltage source ven has non-increasing PWL time points.\n"
                             "Note: Dynamic gmin stepping completed\n") == []
    assert events.log_errors("Warning : IC on non-existent node xdut.xcommutator.state\n") != []


# PROBE FIRST

def test_deck_puts_the_lines_under_the_title():
    text = probe_first.deck("benches/gain_probe.sp", [".include header.spice", ".param probe_gain = 0.75"])
    lines = text.split("\n")
    assert lines[0].startswith("gain probe:")
    assert lines[1:3] == [".include header.spice", ".param probe_gain = 0.75"]
    assert "$ROOT" not in text and f"source {probe_first.ROOT}/benches/gain_probe.ngs" in text


def test_probe_first_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert probe_first.main(["wakeup"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert probe_first.main(["nosuchbench"]) == 1
    assert "no deck" in capsys.readouterr().err
