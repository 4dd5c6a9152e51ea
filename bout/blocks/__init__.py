"""Blocks drawn from the primitives."""
