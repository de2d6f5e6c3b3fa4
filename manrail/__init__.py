"""Manrail measurement and design scripts."""
