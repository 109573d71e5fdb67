"""Waveform measurements for the ARTFUL reference benches."""
