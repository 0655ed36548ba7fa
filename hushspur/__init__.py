"""Measurement and ngspice helpers of the hushspur benches."""
