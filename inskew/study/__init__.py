"""P/N width ratio study."""
