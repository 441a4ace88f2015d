from measure.edges import Skew, crossings, differential_crossings, high_time_error, pulse_areas, skew
from measure.lock import (Lock, correction_sign, cycle_counts, equilibrium_frequency, free_periods, held_drift, lock_held,
                          lock_offset, offset_from_null, period_pattern, phase_offsets)
from measure.power import average_current, average_power, block_power
from measure.spur import SPUR_PERIODS, Spur, SpurResult, reference_spur
from measure.waveform import read_wrdata

__all__ = [
    "SPUR_PERIODS",
    "Lock",
    "Skew",
    "Spur",
    "SpurResult",
    "average_current",
    "average_power",
    "block_power",
    "correction_sign",
    "crossings",
    "cycle_counts",
    "differential_crossings",
    "equilibrium_frequency",
    "free_periods",
    "held_drift",
    "high_time_error",
    "lock_held",
    "lock_offset",
    "offset_from_null",
    "period_pattern",
    "phase_offsets",
    "pulse_areas",
    "read_wrdata",
    "reference_spur",
    "skew",
]
