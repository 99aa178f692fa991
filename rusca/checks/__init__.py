"""Layout checks that signoff runs as command benches."""
