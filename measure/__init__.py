from measure.edges import Skew, crossings, differential_crossings, high_time_error, pulse_areas, skew
from measure.lock import (Lock, correction_sign, cycle_counts, free_periods, lock_held, lock_offset, period_pattern,
                          phase_offsets)
from measure.power import average_power
from measure.spur import SPUR_PERIODS, Spur, SpurResult, reference_spur
from measure.waveform import read_wrdata

__all__ = [
    "SPUR_PERIODS",
    "Lock",
    "Skew",
    "Spur",
    "SpurResult",
    "average_power",
    "correction_sign",
    "crossings",
    "cycle_counts",
    "differential_crossings",
    "free_periods",
    "high_time_error",
    "lock_held",
    "lock_offset",
    "period_pattern",
    "phase_offsets",
    "pulse_areas",
    "read_wrdata",
    "reference_spur",
    "skew",
]
