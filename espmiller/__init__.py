"""Measurements, search and stress checks of the espmiller divide-by-two."""
