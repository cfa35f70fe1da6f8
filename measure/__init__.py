"""Measurements of the readout column's benches: product code, each figure by its definition."""
