"""Measurement, search and model code of the granite-relax relaxation DAC."""
