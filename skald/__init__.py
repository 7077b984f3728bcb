"""Skald: balanced dual-rail QDI standard cells for IHP SG13G2."""
