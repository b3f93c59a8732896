"""Waveform reduction for the Akiden benches."""
