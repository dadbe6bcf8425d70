"""Measurements on ngspice output for the benches."""

from measure.figures import BANDWIDTH_DROP_DB, bandwidth_3db, conversion_gain_db, worst
from measure.ngspice_log import parse_log, read_log
from measure.waveform import (
    LO_FREQUENCY,
    MeasureError,
    average,
    dc_offset,
    read_wrdata,
    resample,
    tone,
)

__all__ = [
    "BANDWIDTH_DROP_DB",
    "LO_FREQUENCY",
    "MeasureError",
    "average",
    "bandwidth_3db",
    "conversion_gain_db",
    "dc_offset",
    "parse_log",
    "read_log",
    "read_wrdata",
    "resample",
    "tone",
    "worst",
]
