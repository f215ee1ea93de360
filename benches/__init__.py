"""Benches of Puck-Fold, run as modules from the project's root (python3 -m benches.NAME)."""
