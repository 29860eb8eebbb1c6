"""Tacvel measurement and noise code."""
