"""Checks: kit DRC, kit LVS, our tap check, abutment arrays."""
