"""makfrac measurement and loop model."""
