# The row template and its taps

The numbers are `template/template.tsv`'s (the single source; `SPEC.md` section 2).

Row height 3.36 um (8 tracks of 0.42 um), site `tl_site` 0.48 um wide, rails 0.28 um
on Metal1. Cells are tapless: `tl_tap` (two sites) ties NWell to VDD and the substrate
to VSS. OpenROAD's `tapcell -distance 19.68` (`tap_distance`) puts a row's first tap
19.68 um from its start and the next every 39.36 um, the two rows that share an NWell
alternating, so each NWell and the substrate see a tie every 19.68 um: 2.4 % of an inner
row (the top and bottom rows, with no partner, get a tap every 19.68 um). 41 sites is
the most the kit's latch-up rule LU.a (20 um from P+ Activ to an n-tie) allows at a
row's start: a row whose first cell has P+ Activ at its edge passes the kit DRC with the
tap 41 sites on and fails LU.a at 42 (`tests/test_taps.py`). The tap's pSD is a band
along VDD from `tap_psd_y` (3.05 um; above its n+ tie), so pSD runs unbroken along the
shared VDD edge whatever sits diagonally in the next row; below the band the tap is a
notch of its own width in the row's pSD. The spine's tap was three sites every 15 um:
9.6 % of every row.
