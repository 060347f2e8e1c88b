"""lumcsa bench measurements."""
