import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402
import offset_budget  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def budget(constants_only=False):
    """Devices and draws of the test cell, with the sensitivities of the test log."""
    found = offset_budget.devices(read_case("offset_cell.spice"))
    full = [draw for device in found for draw in offset_budget.draws(device)]
    trips = offset_budget.read_trips(read_case("offset_trips.log"), [draw.key for draw in full])
    offset_budget.apply_sensitivities(full, trips)
    if not constants_only:
        return found, full
    sensitivity = {draw.key: draw.sensitivity for draw in full}
    plain = [draw for device in found for draw in offset_budget.draws(device, constants_only=True)]
    for draw in plain:
        draw.sensitivity = sensitivity[draw.key]
    return found, plain


# NETLIST

def test_devices_of_the_named_subcircuit_with_sizes():
    found = offset_budget.devices(read_case("offset_cell.spice"))
    assert [device.name for device in found] == ["xmsp", "xmsn", "xmload", "xmhalf", "xrl1", "xrl2"]
    assert [device.model for device in found] == ["nfet_01v8", "nfet_01v8", "pfet_01v8", "pfet_01v8",
                                                  "res_high_po", "res_high_po"]
    pair = found[1]
    assert (pair.w, pair.l, pair.mult) == (16, 1, 1)
    assert pair.nodes == ["dn", "inn", "tail", "vss"]
    assert found[3].mult == 4
    assert found[4].chain == "xrl" and found[0].chain == "xmsp"


@pytest.mark.parametrize("old, new, message", [
    ("w=0.35 l=30 ;", "l=30 ;", "no w or l"),
    ("xmsp dp inp tail vss sky130_fd_pr__nfet_01v8", "xmsp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt", "no kit device"),
    ("xmload out", "rload out", "only kit devices"),
    ("w=4 l=1 mult=4", "w=4 l=1 mult=0", "not positive"),
    ("w=4 l=1 mult=4", "w=4 l=1O mult=4", "not a number"),
    ("xmhalf dp", "xmsp dp", "repeated"),
    (".subckt other a b", ".subckt comparator a b", "2 times"),
])
def test_garbled_cell_fails(old, new, message):
    text = read_case("offset_cell.spice")
    assert old in text
    with pytest.raises(events.MeasureError, match=message):
        offset_budget.devices(text.replace(old, new, 1))


def test_cell_without_its_subcircuit_or_end_fails():
    text = read_case("offset_cell.spice")
    with pytest.raises(events.MeasureError, match="0 times"):
        offset_budget.devices(text.replace("comparator", "comparator2"))
    with pytest.raises(events.MeasureError, match="no .ends"):
        offset_budget.devices(text.rsplit(".ends", 1)[0])


def test_gate_source_in_series_with_each_mosfet_only():
    text = read_case("offset_cell.spice")
    found = offset_budget.devices(text)
    result = offset_budget.instrumented(text, found)
    assert "xmsn dn gate_xmsn tail vss" in result
    assert "vshift_xmsn gate_xmsn inn dc 0" in result
    assert "vshift_xmload gate_xmload dn dc 0" in result
    assert "vshift_xrl1" not in result
    assert "r1 a b 1k" in result


# SIGMAS

def test_nfet_geometry_factor_of_the_kit():
    assert offset_budget.nfet_geometry(16, 1) == pytest.approx(1.0377980, rel=1e-6)
    assert offset_budget.nfet_geometry(1, 0.3) == pytest.approx(1.7292395, rel=1e-6)


def test_sigmas_from_sizes():
    found = offset_budget.devices(read_case("offset_cell.spice"))
    sigmas = {draw.key: draw.sigma for device in found for draw in offset_budget.draws(device)}
    assert sigmas["xmsp.vt"] == pytest.approx(0.8707125, rel=1e-6)
    assert sigmas["xmload.vt"] == pytest.approx(2.928, rel=1e-6)    # m copies share one draw
    assert sigmas["xmhalf.vt"] == pytest.approx(1.464, rel=1e-6)    # mult enters the root
    assert sigmas["xrl1.body"] == pytest.approx(0.6357298, rel=1e-6)
    assert sigmas["xrl1.head"] == pytest.approx(10.648943, rel=1e-6)
    plain = {draw.key: draw.sigma for device in found for draw in offset_budget.draws(device, constants_only=True)}
    assert plain["xmsp.vt"] == pytest.approx(0.839, rel=1e-6)
    assert "xrl1.head" not in plain


def test_root_sum_of_squares():
    assert offset_budget.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert offset_budget.rss([4.0, -3.0]) == pytest.approx(5.0)
    with pytest.raises(events.MeasureError):
        offset_budget.rss([])
    with pytest.raises(events.MeasureError):
        offset_budget.rss([1.0, math.nan])


# SENSITIVITIES AND SHARES

def test_sensitivities_and_total():
    _, all_draws = budget()
    by_key = {draw.key: draw for draw in all_draws}
    assert by_key["xmsp.vt"].sensitivity == pytest.approx(-1.0, abs=1e-9)
    assert by_key["xmsn.vt"].sensitivity == pytest.approx(0.5, abs=1e-9)
    assert by_key["xrl2.body"].sensitivity == pytest.approx(-0.1, abs=1e-9)
    assert by_key["xrl1.head"].sensitivity == pytest.approx(0.01, abs=1e-9)
    assert offset_budget.rss(draw.trip_sigma for draw in all_draws) == pytest.approx(1.0260752, rel=1e-6)
    _, plain = budget(constants_only=True)
    assert offset_budget.rss(draw.trip_sigma for draw in plain) == pytest.approx(0.9867706, rel=1e-6)


def test_group_shares_largest_first():
    found, all_draws = budget()
    owner = offset_budget.read_groups(os.path.join(CASES, "offset_groups.toml"))
    rows = offset_budget.group_shares(found, all_draws, owner)
    assert [row[0] for row in rows] == ["signal pair", "xmload", "load chain", "xmhalf"]
    assert [row[3] for row in rows] == pytest.approx([0.9001217, 0.0814299, 0.0184484, 0.0], abs=1e-6)
    assert rows[2][1] == ["xrl1", "xrl2"]

    # The same draws in the other order give the same groups
    rows_reversed = offset_budget.group_shares(found, list(reversed(all_draws)), owner)
    assert [row[0] for row in rows_reversed] == [row[0] for row in rows]

    # A larger load takes the first place
    for draw in all_draws:
        if draw.device == "xmload":
            draw.sensitivity = 1.0
    assert offset_budget.group_shares(found, all_draws, owner)[0][0] == "xmload"


def test_shares_need_every_sensitivity():
    found = offset_budget.devices(read_case("offset_cell.spice"))
    all_draws = [draw for device in found for draw in offset_budget.draws(device)]
    with pytest.raises(events.MeasureError, match="no sensitivity"):
        offset_budget.group_shares(found, all_draws, {})


# LOG AND GROUP FILE

def keys():
    found = offset_budget.devices(read_case("offset_cell.spice"))
    return [draw.key for device in found for draw in offset_budget.draws(device)]


def test_trips_read_from_the_log():
    trips = offset_budget.read_trips(read_case("offset_trips.log"), keys())
    assert trips["nominal"] == pytest.approx(15.8114)
    assert trips["xmsn.vt"] == pytest.approx(16.3114)


@pytest.mark.parametrize("old, new, message", [
    ("trip xmsn.vt is 16.3114\n", "", "no trip for xmsn.vt"),
    ("trip xmsn.vt is 16.3114", "trip xmsn.vt is 16.31I4", "reads"),
    ("trip xmsn.vt is 16.3114", "trip xmsn.vt is nan", "not finite"),
    ("trip xmsn.vt is 16.3114", "trip xmsn.vt is 16.3114\ntrip xmsn.vt is 16.3114", "twice"),
    ("trip sweep is 15.8114", "trip sweep is 15.8134", "sweep trip"),
    ("trip restored is 15.8114", "trip restored is 15.8214", "after the runs"),
    ("trip restored is 15.8114", "error: no trip for restored", "error"),
    ("etrip               =  1.581138e-02", "meas dc etrip failed!", "failed"),
])
def test_garbled_or_missing_trip_fails(old, new, message):
    text = read_case("offset_trips.log")
    assert old in text
    with pytest.raises(events.MeasureError, match=message):
        offset_budget.read_trips(text.replace(old, new), keys())


def test_group_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(events.MeasureError, match="no such file"):
        offset_budget.read_groups(tmp_path / "none.toml")
    cases = {
        "garbled.toml": "[group\n",
        "empty.toml": "[other]\nx = 1\n",
        "twice.toml": '[group]\n"a" = ["xmsp"]\n"b" = ["xmsp"]\n',
        "scalar.toml": '[group]\n"a" = "xmsp"\n',
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(events.MeasureError):
            offset_budget.read_groups(path)


def test_mim_capacitor_is_listed_without_a_draw():
    text = read_case("offset_cell.spice").replace(
        "xrl1 vdd", "xclead dp dn sky130_fd_pr__cap_mim_m3_1 w=7 l=7\nxrl1 vdd", 1)
    found = offset_budget.devices(text)
    lead = next(device for device in found if device.name == "xclead")
    assert lead.model == "cap_mim_m3_1"
    assert offset_budget.draws(lead) == []
    assert "xclead dp dn sky130_fd_pr__cap_mim_m3_1" in offset_budget.instrumented(text, found)
