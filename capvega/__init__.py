"""Measurement code for the capvega VGA testbenches."""
