import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import delay_budget  # noqa: E402
from events import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9
VT = 15.78e-3

# Trip levels of the synthetic chain, and the time each signal crosses its own
LEVELS = {"node": 16.28e-3, "drains": 0.2e-3, "preamplifier": 0.9e-3, "sense": 0.836, "rise": 0.847,
          "fall": 0.754, "out": 0.81}
CROSSED = {"node": 96.5 * NS, "drains": 97.2 * NS, "preamplifier": 97.5 * NS, "sense": 97.3 * NS,
           "rise": 97.8 * NS, "fall": 98.3 * NS, "out": 98.9 * NS}
SLOPE = 3.1e6


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def ramp_table(path, crossed=CROSSED, flip=None):
    """Straight ramps through every level at its crossing time, over the budget's window."""
    time = np.arange(80 * NS, 130 * NS, 10e-12)
    columns = {"time": time, "half": np.full_like(time, 0.81)}
    for name, (_, rising) in delay_budget.SIGNALS.items():
        slope = SLOPE if name == "node" else 0.05e9
        if name == flip:
            rising = not rising
        columns[name] = LEVELS[name] + (1 if rising else -1) * slope * (time - crossed[name])
    write(path, list(columns), np.column_stack(list(columns.values())))
    return path


def sweep_table(path, crossings=1):
    """DC sweep in which every signal is linear in the sweep and out crosses half supply at 8 mV."""
    sweep = np.linspace(7e-3, 9e-3, 201)
    columns = {"v-sweep": sweep, "half": np.full_like(sweep, 0.81)}
    for name, (_, rising) in delay_budget.SIGNALS.items():
        columns[name] = LEVELS[name] + (1 if rising else -1) * 3.0 * (sweep - 8e-3)
    if crossings == 0:
        columns["out"] = np.full_like(sweep, 0.2)
    elif crossings == 2:
        columns["out"] = 0.81 + 0.1 * np.sin(2 * np.pi * (sweep - 7.3e-3) / 1e-3)
    write(path, list(columns), np.column_stack(list(columns.values())))
    return path


# STAGE TIMES

def test_stage_times_known_answer(tmp_path):
    ramp = delay_budget.read_columns(ramp_table(tmp_path / "ramp.txt"), "time")
    crossed, shares = delay_budget.stage_times(ramp, LEVELS, VT)
    assert crossed["vt"] == pytest.approx(96.5 * NS - 0.5e-3 / SLOPE, abs=1e-12)
    assert shares["threshold"] == pytest.approx(0.5e-3 / SLOPE, abs=1e-12)
    assert shares["pair"] == pytest.approx(0.7 * NS, abs=1e-12)
    assert shares["cascode"] == pytest.approx(0.3 * NS, abs=1e-12)
    assert shares["second"] == pytest.approx(-0.2 * NS, abs=1e-12)
    assert shares["shunt"] == pytest.approx(0.5 * NS, abs=1e-12)
    assert shares["copy"] == pytest.approx(0.5 * NS, abs=1e-12)
    assert shares["inverter"] == pytest.approx(0.6 * NS, abs=1e-12)
    assert crossed["out"] - crossed["vt"] == pytest.approx(sum(shares.values()), abs=1e-15)
    assert delay_budget.node_slope(ramp) == pytest.approx(SLOPE, rel=1e-6)


def test_stage_times_follow_the_order_of_crossings(tmp_path):
    swapped = dict(CROSSED, rise=98.3 * NS, fall=97.8 * NS)
    ramp = delay_budget.read_columns(ramp_table(tmp_path / "ramp.txt", crossed=swapped), "time")
    _, shares = delay_budget.stage_times(ramp, LEVELS, VT)
    assert shares["copy"] == pytest.approx(-0.5 * NS, abs=1e-12)
    assert shares["shunt"] == pytest.approx(1.0 * NS, abs=1e-12)
    assert shares["inverter"] == pytest.approx(1.1 * NS, abs=1e-12)


@pytest.mark.parametrize("name, first", [("sense", "sense"), ("out", "out"), ("node", "vt")])
def test_swapped_edge_fails(tmp_path, name, first):
    ramp = delay_budget.read_columns(ramp_table(tmp_path / "ramp.txt", flip=name), "time")
    with pytest.raises(MeasureError, match=f"^{first}: starts"):
        delay_budget.stage_times(ramp, LEVELS, VT)


def test_signal_that_never_crosses_fails(tmp_path):
    late = dict(CROSSED, out=140 * NS)
    ramp = delay_budget.read_columns(ramp_table(tmp_path / "ramp.txt", crossed=late), "time")
    with pytest.raises(MeasureError, match="out: never crosses"):
        delay_budget.stage_times(ramp, LEVELS, VT)


def test_first_crossing_takes_the_edge_in_the_window():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 5, time - 1, 9 - time)
    assert delay_budget.first_crossing(time, value, 0.5, True, 0, 10) == pytest.approx(1.5)
    assert delay_budget.first_crossing(time, value, 0.5, False, 6, 10) == pytest.approx(8.5)
    with pytest.raises(MeasureError, match="starts above"):
        delay_budget.first_crossing(time, value, 0.5, True, 6, 10)


# TRIP LEVELS

def test_trip_levels_known_answer(tmp_path):
    levels = delay_budget.trip_levels(delay_budget.read_columns(sweep_table(tmp_path / "trip.txt"), "v-sweep"))
    for name, level in LEVELS.items():
        assert levels[name] == pytest.approx(level, abs=1e-9)


@pytest.mark.parametrize("crossings", [0, 2])
def test_trip_needs_exactly_one_crossing(tmp_path, crossings):
    sweep = delay_budget.read_columns(sweep_table(tmp_path / "trip.txt", crossings), "v-sweep")
    with pytest.raises(MeasureError, match=f"{crossings} times"):
        delay_budget.trip_levels(sweep)


# TABLE INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        delay_budget.read_columns(tmp_path / "absent.txt", "time")


def test_garbled_table_fails(tmp_path):
    path = ramp_table(tmp_path / "ramp.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        delay_budget.read_columns(path, "time")


def test_short_row_fails(tmp_path):
    path = ramp_table(tmp_path / "ramp.txt")
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        delay_budget.read_columns(path, "time")


def test_missing_column_and_wrong_scale_fail(tmp_path):
    path = tmp_path / "ramp.txt"
    write(path, ["time", "node", "out"], [[0, 0, 0], [1, 1, 1]])
    with pytest.raises(MeasureError, match="missing columns"):
        delay_budget.read_columns(path, "time")
    with pytest.raises(MeasureError, match="first column"):
        delay_budget.read_columns(sweep_table(tmp_path / "trip.txt"), "time")


# RUN LOGS AND REPORT

def test_run_figures_known_answer():
    figures = delay_budget.run_figures(os.path.join(CASES, "budget_schematic.log"))
    assert figures["total_ns"] == 2.3
    assert figures["second_ns"] == -0.3
    assert figures["device_dp_ff"] == 32.8
    assert "device_out_ff" not in figures


@pytest.mark.parametrize("name, message", [("budget_short.log", "add up"), ("budget_garbled.log", "copy_ns reads"),
                                           ("absent.log", "no such file")])
def test_bad_run_log_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        delay_budget.run_figures(os.path.join(CASES, name))


def test_report_table():
    schematic = delay_budget.run_figures(os.path.join(CASES, "budget_schematic.log"))
    extracted = delay_budget.run_figures(os.path.join(CASES, "budget_extracted.log"))
    lines = delay_budget.subckt_lines(open(os.path.join(CASES, "budget_comparator.spice")).read(), "comparator")
    text = delay_budget.table(schematic, extracted, delay_budget.wiring(lines))
    assert "| signal pair to its drains (dn - dp) | 0.700 | 0.900 | +0.200 |" in text
    assert "| copy stage (fall) | 0.400 | 0.700 | +0.300 |" in text
    assert "| node crossing Vt to out at half supply | 2.300 | 2.800 | +0.500 |" in text
    assert "| sense | 5.2 | 2.65 | 2.00 | 0.65 to rise |" in text
    assert "| out |  | 1.20 | 0.00 | 0.90 to fall |" in text


def test_report_fails_without_netlist(capsys):
    status = delay_budget.main(["--schematic", os.path.join(CASES, "budget_schematic.log"),
                                "--extracted", os.path.join(CASES, "budget_extracted.log"),
                                "--netlist", os.path.join(CASES, "absent.spice")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    status = delay_budget.main(["--schematic", os.path.join(CASES, "budget_schematic.log"),
                                "--extracted", os.path.join(CASES, "budget_extracted.log")])
    assert status == 1
    assert "needs its netlist" in capsys.readouterr().err


def test_schematic_report(capsys):
    assert delay_budget.main(["--schematic", os.path.join(CASES, "budget_schematic.log")]) == 0
    text = capsys.readouterr().out
    assert "| copy stage (fall) | 0.400 |\n" in text
    assert "| node crossing Vt to out at half supply | 2.300 |\n" in text
    assert "| dp | 32.8 |  |  |  |" in text


# NETLISTS

def test_wiring_known_answer_in_both_orders():
    lines = delay_budget.subckt_lines(open(os.path.join(CASES, "budget_comparator.spice")).read(), "comparator")
    for order in (lines, lines[::-1]):
        pairs = delay_budget.wiring(order)
        assert sum(pairs["sense"].values()) == pytest.approx(2.65e-15)
        assert pairs["rise"]["sense"] == pytest.approx(0.65e-15)
        assert pairs["out"] == pytest.approx({"fall": 0.9e-15, "rise": 0.3e-15})
        assert "inp" not in pairs


def test_garbled_capacitor_fails():
    lines = delay_budget.subckt_lines(open(os.path.join(CASES, "budget_bad_comparator.spice")).read(), "comparator")
    with pytest.raises(MeasureError, match="not a number"):
        delay_budget.wiring(lines)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        delay_budget.subckt_lines(".subckt other a b\nr1 a b 1k\n.ends\n", "comparator")
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        delay_budget.subckt_lines(".subckt comparator a b\nr1 a b 1k\n", "comparator")


def test_device_capacitance_known_answer():
    lines = delay_budget.subckt_lines(open(os.path.join(CASES, "budget_schematic.spice")).read(), "comparator")
    probes = delay_budget.device_probes(lines)
    totals = delay_budget.device_capacitance(probes, open(os.path.join(CASES, "budget_op.log")).read())
    assert totals["inp"] == pytest.approx(70e-15)
    assert totals["dp"] == pytest.approx(5e-15)
    assert totals["tails"] == pytest.approx(45e-15)
    assert totals["fall"] == pytest.approx(1e-15)
    assert totals["out"] == pytest.approx(0.2e-15)
    assert totals["pos"] == pytest.approx(0.6e-15)
    assert totals["vdd"] == pytest.approx(2e-15)


def test_device_capacitance_missing_probe_fails():
    lines = delay_budget.subckt_lines(open(os.path.join(CASES, "budget_schematic.spice")).read(), "comparator")
    probes = delay_budget.device_probes(lines)
    with pytest.raises(MeasureError, match="capbd"):
        delay_budget.device_capacitance(probes, open(os.path.join(CASES, "budget_op_cut.log")).read())


def test_unknown_device_fails():
    with pytest.raises(MeasureError, match="no capacitance rule"):
        delay_budget.device_probes(["xq a b c sky130_fd_pr__npn_05v5_W1p00L1p00"])
