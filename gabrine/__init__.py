"""Stimulus and measurements for the Gabrine flash ADC benches."""

NBITS = 4
CODES = 1 << NBITS
