"""Characteriser of the dynamic-logic library."""
