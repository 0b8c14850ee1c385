"""Blocks made of the primitives."""
