"""Rislok loop model, measurements and reference arithmetic."""
