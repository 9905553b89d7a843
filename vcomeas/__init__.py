from .tuning import fine_gain, fine_range, overlap_pct, reversals, worst
from .wave import (
    MeasureError,
    NotSettled,
    average,
    clock_settle,
    column,
    crossings,
    cycle_duties,
    duty_cycle,
    envelope,
    frequency,
    frequency_ratio,
    read_wrdata,
    settled_amplitude,
    swing_pct,
    t90,
    window,
)
