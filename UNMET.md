# Figures not yet met

One row a figure the mission asks for that the library does not meet yet. No release
is cut while a row stands.

| figure | status |
|---|---|
| Core set of 10 to 30 cells (fill x2/x4, tie-high/low, inv x2/x4, buf x1/x2/x4, delays 2/4/6 stages, hold-fix, capacitor-loaded delay, programmable 2/3-bit, slew-limited buffers) | only tl_inv_1, tl_tap, tl_fill_1 drawn |
| Datasheets with the -40 to 125 C delay spread of every cell | not written |
| Comparison of every cell after extraction with the nearest sg13g2_stdcell cell | not tabulated |
| Mission faults: 3-bit select swap, cut node between delay stages 2 and 3, weighted-buffer enable tie | cells not drawn |
