"""CleanDot measurements, trim search and bench helpers."""

NOMINAL_A = {"high": 2.5e-3, "low": 1.25e-3}
CLOCK_S = 100e-9
