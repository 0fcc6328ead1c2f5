"""Waveform measurements for the spurquad benches."""
