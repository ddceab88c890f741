"""Behavioural model of hulda-dac: the sign selector, the charge-sharing core, the hold and the buffer."""

from model.conversion import held_outputs
from model.parameters import ParameterError, read

__all__ = ["held_outputs", "read", "ParameterError"]
