"""Measurements on the waveforms that the meagate benches write."""
