"""ourquad receive-clock IP: design scripts and measurements."""
