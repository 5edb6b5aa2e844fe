"""Bench helpers for the receive-clock DLL: ngspice runs and edge measurements."""
