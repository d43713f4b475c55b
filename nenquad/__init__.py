"""Measurement code for the nenquad benches."""
