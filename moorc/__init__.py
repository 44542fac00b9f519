"""Measurements and bench commands of the Moorc readout."""
