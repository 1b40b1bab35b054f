"""Waveform measurements of the PLL's benches."""
