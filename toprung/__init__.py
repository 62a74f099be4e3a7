"""Measurements and production trim for the toprung DAC."""
