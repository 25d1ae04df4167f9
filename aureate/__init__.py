"""Measurements for the aureate-ladder complex band-pass filter."""
