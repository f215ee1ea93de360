"""Post-processors of the deck benches, run as modules from the project's root."""
