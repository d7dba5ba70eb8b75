"""Edge and waveform measurements for the ring PLL"""
from .bands import coverage, overlap_min_pct
from .edges import (crossings, duty_cycle, frequency, pair_spacing_errors, period_mean, phase_spacing_error,
                    rise_time, sampled_ripple, worst_duty_error)
from .errors import MeasurementError
from .loop import hold_error, phase_errors, ref_spur_dbc, static_error
from .power import power_mw
from .table import read_raw, read_table
from .trim import NoBracket, null_crossing

__all__ = [
    "MeasurementError", "read_table", "read_raw", "crossings", "frequency", "phase_errors", "hold_error",
    "static_error", "ref_spur_dbc", "duty_cycle", "phase_spacing_error", "pair_spacing_errors", "overlap_min_pct",
    "coverage", "power_mw", "worst_duty_error", "period_mean", "rise_time", "null_crossing", "NoBracket",
    "sampled_ripple",
]
