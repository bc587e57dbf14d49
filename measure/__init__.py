"""Waveform reading, tone extraction and figures for the sign-off benches."""
