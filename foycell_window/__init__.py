"""Measurements and model of the foycell-window battery monitor."""
