"""Divot voltage reference: the production trim procedure (divot.trim)."""
