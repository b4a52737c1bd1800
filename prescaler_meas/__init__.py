"""Measurement code for the divide-by-6 prescaler's benches."""

from .waveform import MeasurementError, read_wrdata
from .edges import crossings
from .division import DivisionResult, judge_division, settle_cycles
from .sensitivity import BisectionError, minimum_amplitude
