"""Divot voltage reference: trim procedure and bench measurements."""
