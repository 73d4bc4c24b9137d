"""Waveform measurements for the ingtot benches."""
