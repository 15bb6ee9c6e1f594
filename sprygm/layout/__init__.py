"""Sprygm's own layout: rule values, device primitives, placement, routing, cells and checks."""
