"""Measurements on ngspice waveforms for the livlo benches."""
