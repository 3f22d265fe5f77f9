"""IO pad library."""
