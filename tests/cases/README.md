# Test inputs written for the project's tests

Each folder is a bench run folder as a deck would leave it, written to test how the post
scripts handle bad input. The folders hold the following files:

- `garbled/noise.txt`, a noise table with a non-numeric field (line 3);
- `short_header/noise.txt`, a noise table whose line 3 has one field fewer than its header;
- `garbled_raw/powerup_raw.txt`, a power-up ASCII raw file with no `Variables:` section;
- `ramp_no_fs/ramp.txt`, a short supply ramp and dip record without its `fs` column.

Good tables for the known-answer cases are computed inside the tests themselves.
