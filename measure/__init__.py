"""Waveform measurements for the helder-mixer testbenches."""
