"""Measurements of the ABECOL benches."""
