"""Sprygm: sizing, netlists, layout and sign-off inputs for the qsmult current multiplier (SKY130)."""
