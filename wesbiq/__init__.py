"""Wesbiq trim search and measurements."""
