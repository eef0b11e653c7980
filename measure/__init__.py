"""Comtaf measurements: quantizer error, transitions, linearity, ENOB, power and wrdata files."""

from .clocked import ClockedTransitions, clocked_transitions, code_bracket
from .errors import MeasureError
from .linearity import Linearity, crossing, linearity, offset_and_full_scale, transitions, transitions_from_decisions
from .power import average_power
from .quantizer import CODES, LSB_V, THRESHOLDS_V, CodeError, code_error, ideal_codes
from .spectrum import Dynamic, enob_fft, enob_sine_fit
from .stimulus import SINE_START_PHASE, coverage, sine_samples
from .wrdata import WrData, read_wrdata

__all__ = [
    "CODES", "LSB_V", "SINE_START_PHASE", "THRESHOLDS_V", "ClockedTransitions", "CodeError", "Dynamic", "Linearity",
    "MeasureError", "WrData", "average_power", "clocked_transitions", "code_bracket", "code_error", "coverage", "crossing",
    "enob_fft", "enob_sine_fit", "ideal_codes", "linearity", "offset_and_full_scale", "read_wrdata", "sine_samples",
    "transitions", "transitions_from_decisions",
]
