"""Sizing of rectifier3 by the combined loop and by plain differential evolution."""
