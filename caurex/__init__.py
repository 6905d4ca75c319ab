from .converter import (
    BITS,
    LSB,
    THRESHOLDS,
    VIN_HIGH,
    VIN_LOW,
    Conversions,
    code_error_lsb,
    conversions,
    enob,
    ideal_code,
    sndr_db,
)
from .linearity import Linearity, histogram_linearity
from .record import Record, RecordError, parse_wrdata, read_wrdata, rising_crossings, sample_at
from .threshold import (
    BisectError,
    Threshold,
    ideal_tap,
    parse_bisect_lines,
    parse_tap_volts,
    threshold_from_bisection,
    worst_threshold_error,
)
