"""Measurement code for the buck-hold benches."""
