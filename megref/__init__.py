"""Megref production and characterisation code."""
