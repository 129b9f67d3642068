"""Waveform reading, clock measurements and bench post scripts for devtick."""
