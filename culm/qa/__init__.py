"""Library QA against direct runs."""
