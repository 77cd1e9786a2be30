# Datasheet test case

The files under runs/ are a made-up run record, not the output of any simulation.
values.csv and signoff.md are written by hand, and figures.csv and pixel.csv are typed out by `python3 make_case.py`.
