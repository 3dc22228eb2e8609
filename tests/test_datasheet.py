import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

TEMPLATE = "run: {{run}}\n{{converter}}\n{{controller}}\n"


def row(text, parameter):
    return next(line for line in text.splitlines() if line.startswith(f"| {parameter} |"))


def test_least_typical_greatest_over_corners():
    text = datasheet.fill(TEMPLATE, datasheet.read_values(CASES / "values_small.csv"), "a run")
    cells = [cell.strip() for cell in row(text, "DAC slope, input-referred, smaller of up and down").split("|")]
    assert cells[3:8] == ["9.19", "11.9", "15.9", "at least 7.5", "mV/ns"]


def test_order_of_corners_does_not_matter():
    text = datasheet.fill(TEMPLATE, datasheet.read_values(CASES / "values_small.csv"), "a run")
    cells = [cell.strip() for cell in row(text, "loop delay, crossing to DAC reversal").split("|")]
    assert cells[3:6] == ["3.76", "4.74", "6.3"]


def test_source_names_the_extracted_blocks():
    text = datasheet.fill(TEMPLATE, datasheet.read_values(CASES / "values_small.csv"), "a run")
    assert row(text, "loop delay, crossing to DAC reversal").endswith(
        "| extracted comparators and commutator, other blocks schematic |")
    assert datasheet.source("comparator_slow_delay", "schematic") == "extracted comparators, bias schematic"
    assert datasheet.source("slope", "model") == "model"


def test_unmeasured_row_is_said_so():
    text = datasheet.fill(TEMPLATE, datasheet.read_values(CASES / "values_small.csv"), "a run")
    assert "not measured in this run" in row(text, "SNDR, 0.2 to 2 MHz band")
    assert text.startswith("run: a run")


def test_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_template_without_tables_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("no markers", datasheet.read_values(CASES / "values_small.csv"), "a run")
