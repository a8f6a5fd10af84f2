"""Measurements that the column readout's benches call."""
