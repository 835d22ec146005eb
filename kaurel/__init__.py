"""Kaurel PLL: raw file reader and loop measurements."""
