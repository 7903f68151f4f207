* start values: written into the run folder by engafe/bench.py from the run's own power-up
.include start.inc
