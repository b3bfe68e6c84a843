# Power-on hold longer than the search's wait allowed for

## Failure
Once every bench started from a supply ramp with an uncharged circuit, the power-on hold let go
32 us after the ramp at tt and ss and 29 us at ff, 13 us at ff_hot (powerup bench, schematic).
The benches release reset 30 us after the ramp, so the trim bench at tt failed its check that the
hold had let go, and the search's first frame (about 40 us after the ramp) kept only 7 us of
margin at ss.

## Cause
The timer MIM (3.8u square, about 22 fF) is discharged by one 0.3u/30u finger of the vbn master,
which carries about 0.6 nA rather than the 1 nA that the first sizing assumed, and p must fall
about 0.9 V before the starved read trips.

## Fix
The MIM is 3u square (0.62 times the area), for a hold of about 20 us at tt and ss. The powerup
bench runs to 100 us and prints hold_release_us at every corner, and the trim bench's
search_margin_us row checks that the search's first frame comes after the release.
