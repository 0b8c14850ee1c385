"""Checks and studies of built cells and blocks."""
