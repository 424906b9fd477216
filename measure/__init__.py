"""Measurements that the benches run after ngspice."""
