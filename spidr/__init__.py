"""Measurement code for the Spidr modulator benches."""
