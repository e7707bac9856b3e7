"""quiet-tally behavioural model and measurement code."""
