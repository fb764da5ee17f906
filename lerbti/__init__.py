"""Netlist, measurement and ngspice helpers for the lerbti benches."""
