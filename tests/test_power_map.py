import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402
import power_map  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "power_map"


def case_ports():
    return power_map.cell_ports([CASES / "cells.spice"])


def split_case(name, probed=None):
    text = (CASES / name).read_text()
    ports = case_ports()
    return text, ports, power_map.split_supplies(text, ports, probed)


# NETLIST SPLIT

def test_every_leaf_instance_gets_its_own_feed():
    text, ports, (split, feeds, sources, probes) = split_case("top.spice", {"xswitch": "ib"})
    lines = split.splitlines()
    assert "xsupply vdd_xsupply vss en ref rail_a rail_b supply" in lines
    assert "vfeed_xsupply vdd vdd_xsupply 0" in lines
    assert "xa rail_a_xa vss in ref mid stage" in lines
    assert "vfeed_xa rail_a rail_a_xa 0" in lines
    assert "xswitch vss vdd_xswitch b ref_xswitch a switch" in lines
    assert "vprobe_xswitch ref ref_xswitch 0" in lines
    assert "cmid mid vss 5f" in lines
    assert feeds == {"xsupply": "vdd", "xa": "rail_a", "xb": "rail_b", "xswitch": "vdd"}
    assert sources["xb"] == "vfeed_xb"
    assert probes == {"xswitch": "vprobe_xswitch"}


def test_rails_hang_from_the_block_that_drives_them():
    text, ports, (split, feeds, sources, probes) = split_case("top.spice")
    owners = power_map.parents(feeds, power_map.top_supply(text), power_map.instance_nets(text, ports))
    assert owners == {"xsupply": None, "xa": "xsupply", "xb": "xsupply", "xswitch": None}


def test_a_rail_shared_by_several_blocks_fails():
    text, ports, (split, feeds, sources, probes) = split_case("shared_rail.spice")
    with pytest.raises(events.MeasureError, match="one expected"):
        power_map.parents(feeds, power_map.top_supply(text), power_map.instance_nets(text, ports))


def test_instance_with_too_few_nets_fails():
    with pytest.raises(events.MeasureError, match="4 nets for the 5 ports"):
        split_case("short_instance.spice")


def test_cell_without_a_supply_port_fails():
    with pytest.raises(events.MeasureError, match="no port vdd"):
        split_case("no_supply_port.spice")


def test_probe_of_an_absent_instance_fails():
    with pytest.raises(events.MeasureError, match="no instance xmissing"):
        split_case("top.spice", {"xmissing": "ib"})


def test_the_converter_splits_with_each_comparator_behind_the_bias():
    text = (ROOT / "cells" / "bustle_delta.spice").read_text()
    ports = power_map.cell_ports(sorted((ROOT / "cells").glob("*.spice")))
    ports.pop("bustle_delta")
    split, feeds, sources, probes = power_map.split_supplies(text, ports, power_map.PROBED_PINS)
    owners = power_map.parents(feeds, power_map.top_supply(text), power_map.instance_nets(text, ports))
    assert set(feeds) == set(power_map.LABELS)
    assert owners["xinc"] == "xbias" and owners["xdec"] == "xbias"
    assert feeds["xinc"] != feeds["xdec"]
    assert all(owners[name] is None for name in ("xbias", "xfrontend", "xcommutator", "xpulsegen"))


# DECK

TRACKING = """tracking
.include cells/bustle_delta.spice
.control
save v(inc) v(dec) i(vdd)
run
wrdata tracking.txt error v(inc) v(dec)
.endc
"""


def test_deck_adds_the_feeds_to_the_tracking_deck():
    deck = power_map.power_deck(TRACKING, "/run/split.spice", {"xa": "vfeed_xa"}, {"xb": "vprobe_xb"})
    lines = deck.splitlines()
    assert '.include "/run/split.spice"' in lines
    assert "save v(inc) v(dec) i(vdd) i(v.xdut.vfeed_xa) i(v.xdut.vprobe_xb)" in lines
    assert "wrdata tracking.txt error v(inc) v(dec)" in lines
    assert "let feed_xa = i(v.xdut.vfeed_xa)" in lines
    assert lines[-2].startswith("wrdata power_map.txt v(inc) v(dec) vdd_current feed_xa probe_xb ")


def test_deck_without_its_save_line_fails():
    with pytest.raises(events.MeasureError, match="0 lines starting 'save '"):
        power_map.power_deck(TRACKING.replace("save", "* save"), "split.spice", {"xa": "vfeed_xa"}, {})


# TABLE

def pulses(time, edges, width=2e-9, high=1.8):
    out = np.zeros_like(time)
    for t in edges:
        out[(time >= t) & (time < t + width)] = high
    return out


FEEDS = {"xbias": "vdd", "xinc": "vdd_inc", "xdec": "vdd_dec", "xcommutator": "vdd", "xpulsegen": "vdd"}
OWNERS = {"xbias": None, "xinc": "xbias", "xdec": "xbias", "xcommutator": None, "xpulsegen": None}


def converter_table(path, total_offset=0.0, drop=()):
    """Constant block currents, with a 100 uA spike in the pulse generator's supply outside the span."""
    time = np.arange(0, 1.1e-6, 0.1e-9)
    inc = np.arange(0.1e-6, 1.05e-6, 20e-9)
    currents = {"xbias": 50e-6, "xinc": 20e-6, "xdec": 25e-6, "xcommutator": 17e-6,
                "xpulsegen": np.where(time < 0.15e-6, 110e-6, 10e-6)}
    columns = {"time": time, "v(inc)": pulses(time, inc), "v(dec)": pulses(time, inc + 10e-9)}
    columns["vdd_current"] = -(50e-6 + 17e-6 + currents["xpulsegen"]) - total_offset
    for name, value in currents.items():
        columns[f"feed_{name}"] = np.broadcast_to(value, time.shape)
    columns["probe_xcommutator"] = np.full_like(time, 6e-6)
    columns.update({"start": np.full_like(time, 0.2e-6), "stop": np.full_like(time, 1.0e-6),
                    "logic": np.full_like(time, 1.8)})
    for name in drop:
        del columns[name]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_block_currents_events_and_charges(tmp_path, capsys):
    own, total, count, span, probes = power_map.power_map(str(converter_table(tmp_path / "map.txt")), FEEDS, OWNERS)
    assert own["xbias"] == pytest.approx(5e-6)
    assert own["xinc"] == pytest.approx(20e-6) and own["xdec"] == pytest.approx(25e-6)
    assert own["xpulsegen"] == pytest.approx(10e-6)
    assert total == pytest.approx(77e-6)
    assert count == 80
    assert span == pytest.approx(0.8e-6)
    assert probes == {"xcommutator": pytest.approx(6e-6)}

    labels = {"xbias": "bias", "xinc": "comparator_inc", "xdec": "comparator_dec", "xcommutator": "commutator",
              "xpulsegen": "pulsegen"}
    power_map.report_map(own, total, count, span, probes, labels)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bias_ua"]) == pytest.approx(5.0)
    assert float(figures["total_ua"]) == pytest.approx(77.0)
    assert float(figures["events_per_s"]) == pytest.approx(1e8)
    assert float(figures["pulsegen_charge_pc"]) == pytest.approx(0.1)
    assert float(figures["commutator_dac_ua"]) == pytest.approx(6.0)
    assert float(figures["commutator_charge_pc"]) == pytest.approx(0.11)


def test_blocks_that_miss_part_of_the_supply_fail(tmp_path):
    path = converter_table(tmp_path / "map.txt", total_offset=1e-6)
    with pytest.raises(events.MeasureError, match="the supply gives"):
        power_map.power_map(str(path), FEEDS, OWNERS)


def test_table_without_a_feed_fails(tmp_path):
    path = converter_table(tmp_path / "map.txt", drop=["feed_xdec"])
    with pytest.raises(events.MeasureError, match="missing columns feed_xdec"):
        power_map.power_map(str(path), FEEDS, OWNERS)


def test_report_without_the_dac_current_fails(tmp_path):
    path = converter_table(tmp_path / "map.txt", drop=["probe_xcommutator"])
    own, total, count, span, probes = power_map.power_map(str(path), FEEDS, OWNERS)
    with pytest.raises(events.MeasureError, match="DAC reference"):
        power_map.report_map(own, total, count, span, probes, {"xbias": "bias"})


def test_garbled_table_fails():
    with pytest.raises(events.MeasureError, match="not a number"):
        power_map.power_map(str(CASES / "garbled_map.txt"), {"xbias": "vdd"}, {"xbias": None})


def test_missing_table_fails(tmp_path):
    with pytest.raises(events.MeasureError, match="no such file"):
        power_map.power_map(str(tmp_path / "absent.txt"), FEEDS, OWNERS)


def test_charge_without_events_fails():
    with pytest.raises(events.MeasureError):
        power_map.charge_per_event(1e-6, 0, 1e-6)
