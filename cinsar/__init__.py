"""Cinsar production trim and bench measurements."""
