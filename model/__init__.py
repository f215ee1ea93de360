"""Puck-Fold's model: the mixer's equations, with parameters that the benches gather from block runs."""
