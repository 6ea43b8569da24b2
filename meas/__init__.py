"""Swakeep's own measurements: they turn ngspice waveforms into figures."""
