"""Measurement and trim code for the zarvel anti-alias filter."""
