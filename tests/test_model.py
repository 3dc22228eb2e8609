import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench  # noqa: E402
import sndr  # noqa: E402

# Unequal in every pair, so that a swap inside the model moves the idle intervals.
PARAMETERS = {"S_UP": 10.0, "S_DOWN": 15.0, "VT_INC": 20.0, "VT_DEC": 15.0, "GAIN": 0.8, "DELTA": 5.0,
              "DELTA_TEST": 1.0, "TD_STEP": 2.0, "TD_RAMP": 4.0, "NOISE": 0.0, "SEED": 1}
STILL = {"AMPLITUDE": 0.0, "FREQUENCY": 1e6, "SINE_START": 0.0}


def idle_intervals(parameters):
    """Expected time from a reversal to the next, after an inc and after a dec (ns).

    After an inc the node starts from VT_INC plus its overshoot while rising, less the step g DELTA,
    and falls at g S_DOWN to -VT_DEC, then waits one loop delay; the same holds mirrored after a dec.
    """
    gain = parameters["GAIN"]
    up, down = gain * parameters["S_UP"], gain * parameters["S_DOWN"]
    delay_up = parameters["TD_STEP"] + parameters["TD_RAMP"] / up
    delay_down = parameters["TD_STEP"] + parameters["TD_RAMP"] / down
    window = parameters["VT_INC"] + parameters["VT_DEC"] - gain * parameters["DELTA"]
    return (window + up * delay_up) / down + delay_down, (window + down * delay_down) / up + delay_up


def run(tmp_path, parameters, stop=600.0, name="model"):
    runner = model_bench.Runner(tmp_path)
    return sndr.read_events(runner.model(name, parameters, STILL, stop))


def test_idle_loop_follows_the_equations(tmp_path):
    times, signs = run(tmp_path, PARAMETERS)
    assert signs[0] == 1
    after_inc, after_dec = idle_intervals(PARAMETERS)
    assert after_inc == pytest.approx(6.5833, abs=1e-3)
    assert after_dec == pytest.approx(9.875, abs=1e-3)
    spans = np.diff(times[2:])
    kinds = signs[2:-1]
    assert spans[kinds > 0] == pytest.approx(np.full(np.count_nonzero(kinds > 0), after_inc), abs=0.01)
    assert spans[kinds < 0] == pytest.approx(np.full(np.count_nonzero(kinds < 0), after_dec), abs=0.01)


def test_idle_loop_with_the_pairs_exchanged(tmp_path):
    swapped = {**PARAMETERS, "S_UP": 15.0, "S_DOWN": 10.0, "VT_INC": 15.0, "VT_DEC": 20.0}
    times, signs = run(tmp_path, swapped)
    after_inc, after_dec = idle_intervals(swapped)
    assert after_inc != pytest.approx(idle_intervals(PARAMETERS)[0], abs=0.1)
    spans = np.diff(times[2:])
    kinds = signs[2:-1]
    assert np.mean(spans[kinds > 0]) == pytest.approx(after_inc, abs=0.01)
    assert np.mean(spans[kinds < 0]) == pytest.approx(after_dec, abs=0.01)


def test_threshold_dither_has_the_given_spread_and_repeats(tmp_path):
    noisy = {**PARAMETERS, "NOISE": 2.0}
    times, signs = run(tmp_path, noisy, stop=8000.0)
    spans = np.diff(times[2:])
    falling = spans[signs[2:-1] > 0]
    # A falling span ends at a fresh dec threshold and starts from the inc threshold drawn before it.
    expected = np.sqrt(2) * 2.0 / (PARAMETERS["GAIN"] * PARAMETERS["S_DOWN"])
    assert len(falling) > 400
    assert np.std(falling) == pytest.approx(expected, rel=0.15)
    again, _ = run(tmp_path, noisy, stop=8000.0, name="again")
    assert np.array_equal(times, again)
    other, _ = run(tmp_path, {**noisy, "SEED": 2}, stop=8000.0, name="other")
    assert not np.array_equal(times[:50], other[:50])


def test_halved_step_keeps_the_event_times(tmp_path):
    times, _ = run(tmp_path, PARAMETERS)
    finer, _ = run(tmp_path, {**PARAMETERS, "STEP": model_bench.STEP_NS / 2}, name="finer")
    assert len(finer) == len(times)
    assert finer == pytest.approx(times, abs=1e-3)
