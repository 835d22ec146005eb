"""Kaurel PLL: block tables, loop model, jitter estimate and the benches that signoff runs."""
