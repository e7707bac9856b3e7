"""OpenROAD flow bench of the logic."""
