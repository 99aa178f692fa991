"""Measurements that our benches make after ngspice: fits and figures read from a run's own output."""
