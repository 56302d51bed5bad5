"""Measurements of the signet-sar benches."""
