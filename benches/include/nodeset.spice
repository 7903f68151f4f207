* ---------------------------------------------------------------------------------------
* nodeset.spice  start values from the run's own power-up
* ---------------------------------------------------------------------------------------
* engafe/bench.py writes start.inc into the run folder
.include start.inc
