import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import events  # noqa: E402
import model_bench  # noqa: E402
from test_events import pulses, write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def logs():
    return {name: read_case(f"model_{name}_tt.log") for name in ("slope", "short_step", "comparator", "commutator",
                                                                  "comparator_noise")}


def parameters_of(found):
    return model_bench.model_parameters(found["slope"], found["short_step"], found["comparator"], found["commutator"],
                                        found["comparator_noise"])


# LOG FIGURES

def test_figure_is_read_once():
    text = read_case("model_slope_tt.log")
    assert model_bench.figure(text, "gain") == pytest.approx(0.750485)
    assert model_bench.figure(text, "delta_mv") == pytest.approx(8.96087)


def test_figure_missing_doubled_or_garbled_fails():
    text = read_case("model_slope_tt.log")
    with pytest.raises(events.MeasureError, match="0 times"):
        model_bench.figure(text, "delta_test_mv")
    with pytest.raises(events.MeasureError, match="2 times"):
        model_bench.figure(text + "gain = 0.74\n", "gain")
    for wrong in ("0.75O485", "nan", ""):
        with pytest.raises(events.MeasureError):
            model_bench.figure(text.replace("0.750485", wrong), "gain")


def test_node_slopes_keep_the_deck_order():
    assert model_bench.node_slopes(read_case("model_comparator_tt.log")) == pytest.approx([6.89388, 3.04383, 14.082])


def test_node_slopes_missing_or_negative_fail():
    text = read_case("model_comparator_tt.log")
    with pytest.raises(events.MeasureError):
        model_bench.node_slopes(text.replace("node slopes", "slopes"))
    with pytest.raises(events.MeasureError):
        model_bench.node_slopes(text.replace("3.04383", "-3.04383"))


# MODEL PARAMETERS

def test_delay_fit_recovers_step_and_ramp():
    slopes = np.array([6.9, 3.1, 14.0])
    step, ramp, residual = model_bench.fit_delay(slopes, 3.5 + 4.3 / slopes)
    assert (step, ramp) == pytest.approx((3.5, 4.3))
    assert residual == pytest.approx(0, abs=1e-9)
    with pytest.raises(events.MeasureError):
        model_bench.fit_delay([5.0, 5.0], [4.0, 4.1])


def test_parameters_of_the_typical_corner():
    parameters, sources = parameters_of(logs())
    inverse = 1 / np.array([6.89388, 3.04383, 14.082])
    matrix = np.column_stack([np.ones(3), inverse])
    step, ramp = np.linalg.lstsq(matrix, np.array([4.22991, 4.83761, 3.6721]), rcond=None)[0]
    latch = (0.33857 + 0.34476) / 2
    assert parameters["S_UP"] == pytest.approx(11.8798)
    assert parameters["S_DOWN"] == pytest.approx(11.8829)
    assert parameters["GAIN"] == pytest.approx(0.750485)
    assert parameters["DELTA"] == pytest.approx(8.96087)
    assert parameters["DELTA_TEST"] == pytest.approx(0.613362)
    assert parameters["VT_INC"] == pytest.approx(18.76 - 0.44108)
    assert parameters["VT_DEC"] == pytest.approx(18.319)
    assert parameters["TD_STEP"] == pytest.approx(step + latch)
    assert parameters["TD_RAMP"] == pytest.approx(ramp + 0.44108)
    assert parameters["NOISE"] == pytest.approx(0.445567)
    assert sources["latch_ns"] == pytest.approx(latch)


def test_threshold_sign_moves_the_trip_and_the_ramp_term():
    found = logs()
    low, _ = parameters_of(found)
    found["comparator"] = found["comparator"].replace("threshold_mv = -0.44108", "threshold_mv = 0.44108")
    high, _ = parameters_of(found)
    assert high["VT_INC"] - low["VT_INC"] == pytest.approx(0.88216)
    assert high["TD_RAMP"] - low["TD_RAMP"] == pytest.approx(-0.88216)


def test_up_and_down_slopes_are_not_swapped():
    found = logs()
    found["slope"] = found["slope"].replace("slope_down_mv_ns = 11.8829", "slope_down_mv_ns = 23.7658")
    parameters, _ = parameters_of(found)
    assert parameters["S_UP"] == pytest.approx(11.8798)
    assert parameters["S_DOWN"] == pytest.approx(23.7658)


def test_noise_takes_the_noisier_comparator_in_both_orders():
    for first, second in (("300", "500"), ("500", "300")):
        text = f"noise_inc_uv = {first}\nnoise_dec_uv = {second}\n"
        assert model_bench.noise_mv(text) == pytest.approx(0.5)


def test_missing_deck_figure_fails():
    found = logs()
    found["short_step"] = ""
    with pytest.raises(events.MeasureError):
        parameters_of(found)


def test_noise_band_follows_the_delay():
    assert model_bench.noise_band(4.0) == pytest.approx(125e6)
    with pytest.raises(events.MeasureError):
        model_bench.noise_band(0.0)


def test_printed_parameters_read_back(capsys):
    parameters, _ = parameters_of(logs())
    parameters["SEED"] = 1
    for key, name in model_bench.PRINTED.items():
        events.report(name, parameters[key])
    again = model_bench.read_parameters(capsys.readouterr().out)
    assert again == pytest.approx(parameters, rel=1e-5)
    assert isinstance(again["SEED"], int)


def test_leaf_cell_includes_are_dropped():
    assert model_bench.is_cell_include(".include cells/bias.spice")
    assert model_bench.is_cell_include('.include "cells/frontend.spice"')
    assert not model_bench.is_cell_include(".include cells/bustle_delta.spice")
    assert not model_bench.is_cell_include(".include benches/thresholds.inc")


# EVENT COUNT AGREEMENT

def test_agreement_in_both_orders():
    assert model_bench.agreement_pct(189, 190) == pytest.approx(100 / 190)
    assert model_bench.agreement_pct(190, 189) == pytest.approx(100 / 189)
    assert model_bench.agreement_pct(200, 100) == pytest.approx(100)
    with pytest.raises(events.MeasureError):
        model_bench.agreement_pct(10, 0)


def tracking_columns(time, inc, dec, stop):
    return {"time": time, "inc": pulses(time, inc), "dec": pulses(time, dec), "start": np.full_like(time, 100e-9),
            "stop": np.full_like(time, stop), "logic": np.full_like(time, 1.8)}


def test_transistor_events_are_counted_in_the_span(tmp_path):
    time = np.arange(0, 1e-6, 0.05e-9)
    inc = np.arange(50e-9, 950e-9, 20e-9)
    dec = inc + 10e-9
    write_table(tmp_path / "tracking.txt", tracking_columns(time, inc, dec, 900e-9))
    count, start, stop = model_bench.transistor_events(str(tmp_path / "tracking.txt"))
    assert count == np.count_nonzero((inc >= 100e-9) & (inc <= 900e-9)) + np.count_nonzero((dec >= 100e-9) & (dec <= 900e-9))
    assert (start, stop) == pytest.approx((100.0, 900.0))


def test_transistor_table_that_ends_early_or_is_missing_fails(tmp_path):
    time = np.arange(0, 1e-6, 0.05e-9)
    inc = np.arange(50e-9, 950e-9, 20e-9)
    write_table(tmp_path / "tracking.txt", tracking_columns(time, inc, inc + 10e-9, time[-1]))
    with pytest.raises(events.MeasureError):
        model_bench.transistor_events(str(tmp_path / "tracking.txt"))
    with pytest.raises(events.MeasureError):
        model_bench.transistor_events(str(tmp_path / "absent.txt"))
    with pytest.raises(events.MeasureError):
        model_bench.transistor_events(os.path.join(CASES, "garbled_tracking.txt"))


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_tracking_deck_stimulus_is_the_model_stimulus():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "tracking.sp")) as handle:
        text = handle.read()
    model_bench.check_tracking_deck(text)
    with pytest.raises(events.MeasureError):
        model_bench.check_tracking_deck(text.replace(".param fin = 2meg", ".param fin = 1meg"))
    with pytest.raises(events.MeasureError):
        model_bench.check_tracking_deck(text.replace("sin({cm} -0.2", "sin({cm} -0.3"))


# SWEEP SCRIPT

def test_sweep_without_a_bench_log_fails(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import sweep
    assert sweep.main([str(tmp_path / "absent.log"), "--folder", str(tmp_path)]) == 1
    (tmp_path / "command.log").write_text(read_case("model_slope_tt.log"))
    assert sweep.main([str(tmp_path / "command.log"), "--folder", str(tmp_path)]) == 1


def test_sweep_table_is_a_list_table():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import sweep
    lines = sweep.table("Title", ["a", "b"], [["1", "2"]])
    assert lines[:5] == ["Title", "~~~~~", "", ".. list-table::", "   :header-rows: 1"]
    assert lines[6:] == ["   * - a", "     - b", "   * - 1", "     - 2", ""]

