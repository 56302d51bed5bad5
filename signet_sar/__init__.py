"""Measurements and bench helpers of signet-sar."""
