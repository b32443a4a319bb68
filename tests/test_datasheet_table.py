"""Margins and worst figures of the datasheet's row table."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "datasheet_table", Path(__file__).resolve().parent.parent / "scripts/datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_margin_against_each_kind_of_limit():
    assert table.margin({"max": 3.0, "unit": "%"}, 0.75) == pytest.approx((75.0, "% of the limit"))
    assert table.margin({"min": 45.0}, 54.0) == pytest.approx((20.0, "% of the limit"))
    assert table.margin({"min": -1.0, "max": 1.0}, 0.4)[0] == pytest.approx(60.0)
    assert table.margin({"min": -1.0, "max": 1.0}, -0.9)[0] == pytest.approx(10.0)
    assert table.margin({"min": 0.0, "unit": "ns"}, 0.13) == pytest.approx((0.13, "ns"))
    assert table.margin({"max": 10.0}, 17.7)[0] == pytest.approx(-77.0)


@pytest.mark.parametrize("values", [[0.2, 0.9, -0.5], [-0.5, 0.9, 0.2], [0.9, -0.5, 0.2]])
def test_worst_in_any_order(values):
    assert table.worst({"min": -1.0, "max": 1.0}, values) == 0.9
    q_values = [1.06, 0.76, 1.0]
    assert table.worst({"min": 0.75, "max": 1.15}, q_values) == 0.76
    assert table.worst({"min": 0.75, "max": 1.15}, q_values[::-1]) == 0.76
    assert table.worst({"max": 3.0}, list(reversed(values))) == 0.9
