"""Measurements of balanced-iq's benches."""
