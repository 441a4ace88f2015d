from measure.edges import Skew, crossings, differential_crossings, skew
from measure.lock import Lock, lock_held
from measure.spur import Spur, SpurResult, reference_spur
from measure.waveform import read_wrdata

__all__ = [
    "Lock",
    "Skew",
    "Spur",
    "SpurResult",
    "crossings",
    "differential_crossings",
    "lock_held",
    "read_wrdata",
    "reference_spur",
    "skew",
]
