# Test inputs written for the project's tests

The folders hold inputs that the tests read. The first four are bench run folders as a deck
would leave them, written to test how the post scripts handle bad input:

- `garbled/noise.txt`, a noise table with a non-numeric field (line 3);
- `short_header/noise.txt`, a noise table whose line 3 has one field fewer than its header;
- `garbled_raw/powerup_raw.txt`, a power-up ASCII raw file with no `Variables:` section;
- `ramp_no_fs/ramp.txt`, a short supply ramp and dip record without its `fs` column.

`pex/magic.spice` and `pex/cell.spice` are a small extraction in Magic's form and its
schematic, for the canonical form of layout/pex.py; tests/test_pex.py writes shuffled and
renamed copies of the extraction itself.

Good tables for the known-answer cases are computed inside the tests themselves.
