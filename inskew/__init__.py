"""Inskew: a P/N-tuned inverter and clock-buffer library for IHP SG13G2."""
