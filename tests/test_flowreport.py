"""Tests of the flow bench's report readers"""
from pathlib import Path

import pytest

from pllmeasure import MeasurementError
from pllmeasure.flowreport import (check_lines, derate_pct, drc_report_count, metric, metrics, route_violations,
                                   worst, worst_slacks)

CASES = Path(__file__).parent / "cases/flow"


def text(name):
    return (CASES / name).read_text()


# Worst slacks from report_worst_slack
def test_negative_setup_and_positive_hold_are_read():
    setup, hold = worst_slacks(text("worst_mixed.rpt"))
    assert setup == pytest.approx(-0.1234, abs=1e-9)
    assert hold == pytest.approx(0.0567, abs=1e-9)


@pytest.mark.parametrize("name", ["worst_inf.rpt", "worst_garbled.rpt", "worst_no_hold.rpt"])
def test_untimed_garbled_or_partial_slack_report_fails(name):
    with pytest.raises(MeasurementError):
        worst_slacks(text(name))


@pytest.mark.parametrize("report", ["", "tns max 0.0000\n", "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
                                    "worst slack 1.0\nworst slack min 0.1\n"])
def test_empty_repeated_or_unlabelled_slack_fails(report):
    with pytest.raises(MeasurementError):
        worst_slacks(report)


# Worst over the corners
@pytest.mark.parametrize("values", [{"slow": 0.9731, "fast": 2.5985}, {"fast": 2.5985, "slow": 0.9731}])
def test_worst_slack_is_the_smaller_in_either_order(values):
    assert worst(values) == (pytest.approx(0.9731), "slow")


@pytest.mark.parametrize("values", [{"slow": -0.05, "fast": 0.0733}, {"fast": 0.0733, "slow": -0.05}])
def test_worst_keeps_a_negative_slack(values):
    value, corner = worst(values)
    assert value == pytest.approx(-0.05) and corner == "slow"


@pytest.mark.parametrize("values", [{}, {"slow": None, "fast": 0.1}, {"slow": float("nan"), "fast": 0.1}])
def test_worst_of_nothing_or_a_missing_corner_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)


# Derate from the constraints as timed
def test_derate_from_write_sdc():
    assert derate_pct(text("derate_5.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_uneven_derate_gives_the_smallest_margin():
    # early 3% on cells, 4% on nets, late 8%: 3%, not 4, 8 or a factor 0.97 read as 97
    assert derate_pct(text("derate_uneven.sdc")) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_cells_only.sdc", "derate_late_only.sdc"])
def test_derate_that_leaves_a_scope_out_fails(name):
    with pytest.raises(MeasurementError):
        derate_pct(text(name))


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -early\nset_timing_derate -late 1.05\n",
                                 "set_timing_derate -early 95\nset_timing_derate -late 1.05\n",
                                 "set_timing_derate -early 0.95 -cell_check\nset_timing_derate -late 1.05\n"])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(MeasurementError):
        derate_pct(sdc)


def test_early_factor_above_one_gives_a_negative_derate():
    assert derate_pct("set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n") == pytest.approx(-2.0)


# Routing violations from the metrics and the DRC report
def test_clean_route_has_no_violations():
    assert route_violations(metrics(text("route_clean.json")), "") == 0


def test_three_drc_errors_are_counted_and_match_the_report():
    assert drc_report_count(text("drc_three.rpt")) == 3
    assert route_violations(metrics(text("route_three.json")), text("drc_three.rpt")) == 3


def test_antenna_nets_add_to_the_count():
    data = metrics(text("route_three.json")) | {"detailedroute__antenna__violating__nets": 2}
    assert route_violations(data, text("drc_three.rpt")) == 5


def test_metrics_and_report_that_disagree_fail():
    with pytest.raises(MeasurementError):
        route_violations(metrics(text("route_clean.json")), text("drc_three.rpt"))
    with pytest.raises(MeasurementError):
        route_violations(metrics(text("route_three.json")), "")


@pytest.mark.parametrize("change", [{"detailedroute__route__drc_errors": None},
                                    {"detailedroute__route__drc_errors": "0"},
                                    {"detailedroute__antenna__violating__nets": -1}])
def test_missing_or_garbled_route_metric_fails(change):
    data = metrics(text("route_clean.json")) | change
    if change.get("detailedroute__route__drc_errors", 0) is None:
        del data["detailedroute__route__drc_errors"]
    with pytest.raises(MeasurementError):
        route_violations(data, "")


def test_drc_report_without_entries_fails():
    with pytest.raises(MeasurementError):
        drc_report_count("bbox = (1, 2) - (3, 4) on Layer Metal2\n")


# Area from the final metrics
def test_die_area_is_read():
    data = metrics(text("final.json"))
    assert metric(data, "finish__design__die__area") == pytest.approx(127000)
    assert metric(data, "finish__design__instance__area__stdcell") == pytest.approx(43456.7)


@pytest.mark.parametrize("body", ["", "{", "[1, 2]", '{"finish__design__die__area": "big"}',
                                  '{"finish__design__die__area": true}', '{"other": 1}'])
def test_missing_or_garbled_metrics_fail(body):
    with pytest.raises(MeasurementError):
        metric(metrics(body), "finish__design__die__area")


def test_check_lines_counts_printed_problems():
    assert check_lines("\n\n") == []
    assert len(check_lines("Warning: There are 2 unconstrained endpoints.\n  clk\n")) == 2
