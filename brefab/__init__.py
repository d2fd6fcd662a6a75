"""Brefab hybrid clock PLL: benches, measurements and loop model."""
