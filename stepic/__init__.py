"""Measurement code for the Stepic readout channel."""
