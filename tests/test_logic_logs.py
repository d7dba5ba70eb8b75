"""Tests of the logic bench's log readers"""
import pytest

from pllmeasure import MeasurementError
from pllmeasure.logiclog import (case_names, case_result, cell_count, cosim_measures, latch_cells, reset_result,
                                 structure)

FINISH = "tests/logic/logic_tb.sv:447: $finish called at 33800000 (1ps)"

PASSING = f"""case boundary_32_above_4
  target 3.200 GHz at +4.0% from the boundary of 0010 and 0011, scale 0.9575
  ok   locked (after 30.8 us)
  ok   band done, band_fail clear (STATUS 05)
RESULT boundary_32_above_4 PASS checks=2 failed=0 time_us=33.8
{FINISH}
"""

FAILING = """case capped_oscillator
  ok   lost_lock set (after 62.0 us)
  FAIL locked never asserted
RESULT capped_oscillator FAIL checks=2 failed=1 time_us=98.4
"""

RESET = """  reset, no clock edge yet           unknown bits 0 (b 0100 m 00 u 110 hold 1 s 1100 swap 0 clk 0 read 00000000)
  released, address 1                unknown bits 2 (b 0100 m 00 u 110 hold 1 s 1100 swap 0 clk 0 read 010001xx)
wrapper_mismatches = 0
unknown_after_reset = 2
"""

STAT = """
     2030 3.16E+04 cells
       65  825.552   sg13g2_a21o_1
     1676 1.00E+04   sg13g2_nand2_1
      289 1.42E+04   sg13g2_dfrbpq_1

   Chip area for module '\\pll_logic': 31600.000000
"""

LIBERTY = """library (demo) {
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
    }
  }
  cell (sg13g2_dlhq_1) {
    latch (IQ,IQN) {
    }
  }
}
"""


# Case list and case logs
def test_case_list_is_read():
    assert case_names("CASES registers cold_start_24\n" + FINISH) == ["registers", "cold_start_24"]


@pytest.mark.parametrize("text", ["", "CASES\n", "CASES a a\n", "ERROR no case given\n"])
def test_bad_case_list_fails(text):
    with pytest.raises(MeasurementError):
        case_names(text)


def test_passing_case_is_read():
    assert case_result(PASSING, "boundary_32_above_4") == (True, 2, 0, 33.8)


def test_failing_case_is_read():
    assert case_result(FAILING, "capped_oscillator") == (False, 2, 1, 98.4)


def test_missing_log_fails():
    with pytest.raises(MeasurementError):
        case_result("", "registers")


def test_log_without_result_fails():
    with pytest.raises(MeasurementError):
        case_result(PASSING.replace("RESULT", "RESUL"), "boundary_32_above_4")


def test_unknown_line_fails():
    with pytest.raises(MeasurementError):
        case_result(PASSING.replace(FINISH, "VVP ERROR: segmentation fault"), "boundary_32_above_4")


def test_counts_must_agree_with_the_checks():
    with pytest.raises(MeasurementError):
        case_result(PASSING.replace("checks=2", "checks=3"), "boundary_32_above_4")
    with pytest.raises(MeasurementError):
        case_result(FAILING.replace("FAIL checks=2 failed=1", "PASS checks=2 failed=1"), "capped_oscillator")


def test_case_without_checks_does_not_pass():
    text = "case registers\nRESULT registers PASS checks=0 failed=0 time_us=1.0\n"
    with pytest.raises(MeasurementError):
        case_result(text, "registers")


def test_log_of_another_case_fails():
    with pytest.raises(MeasurementError):
        case_result(PASSING, "boundary_32_below_4")


# Reset test
def test_reset_log_is_read():
    assert reset_result(RESET) == (2, 0)


@pytest.mark.parametrize("text", ["", RESET.replace("unknown_after_reset = 2\n", ""),
                                  RESET + "unknown_after_reset = 0\n", RESET + "garbage\n",
                                  "wrapper_mismatches = 0\nunknown_after_reset = 0\n"])
def test_bad_reset_log_fails(text):
    with pytest.raises(MeasurementError):
        reset_result(text)


# d_cosim run
def test_cosim_measures_are_read():
    text = "pump_u0             =  1.200000e+00\nclock_low           =  0.000000e+00\n"
    assert cosim_measures(text, ["pump_u0", "clock_low"]) == {"pump_u0": 1.2, "clock_low": 0.0}


def test_missing_cosim_measure_fails():
    with pytest.raises(MeasurementError):
        cosim_measures("pump_u0             =  1.200000e+00\n", ["pump_u0", "clock_low"])


# Synthesis
def test_cell_count_is_read():
    total, cells = cell_count(STAT)
    assert total == 2030 and cells["sg13g2_dfrbpq_1"] == 289


def test_cells_that_do_not_add_up_fail():
    with pytest.raises(MeasurementError):
        cell_count(STAT.replace("2030 3.16E+04", "2031 3.16E+04"))


def test_missing_statistics_fail():
    with pytest.raises(MeasurementError):
        cell_count("")


def test_unmapped_latch_is_counted():
    text = STAT.replace("2030 3.16E+04", "2031 3.16E+04") + ""
    text = text.replace("      289 1.42E+04   sg13g2_dfrbpq_1",
                        "      289 1.42E+04   sg13g2_dfrbpq_1\n        1 -   $_DLATCH_P_")
    assert cell_count(text)[1]["$_DLATCH_P_"] == 1


def test_latch_cells_come_from_the_liberty():
    assert latch_cells(LIBERTY) == {"sg13g2_dlhq_1"}
    with pytest.raises(MeasurementError):
        latch_cells(LIBERTY.replace("latch", "ff"))


def test_structure_report_is_read():
    text = "Checking module pll_logic...\nWarning: found logic loop in module pll_logic:\nFound and reported 1 problems.\n0 objects.\n"
    assert structure(text) == (1, 0)


@pytest.mark.parametrize("text", ["", "Found and reported 0 problems.\n", "0 objects.\n"])
def test_incomplete_structure_report_fails(text):
    with pytest.raises(MeasurementError):
        structure(text)
