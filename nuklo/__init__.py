"""NUKLO bench measurements."""
