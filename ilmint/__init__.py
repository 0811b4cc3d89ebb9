"""Measurement code of the ilmint energy channel."""
