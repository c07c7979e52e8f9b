# Figures not yet met

One row a figure the mission asks for that the library does not meet yet. No release
is cut while a row stands.

| figure | status |
|---|---|
| Core set of 10 to 30 cells (fill x2/x4, inv x2/x4, buf x1/x4, delays 2/6 stages, hold-fix, capacitor-loaded delay, programmable 2/3-bit, slew-limited buffers), each compared with its kit peer after extraction | drawn and compared: tl_inv_1, tl_inv_2, tl_inv_4, tl_buf_1, tl_buf_2, tl_buf_4, tl_dly2_1, tl_dly4_1, tl_dly6_1, tl_hold1_1, tl_hold2_1, tl_tiehi, tl_tielo (with tl_tap, tl_fill_1, tl_fill_2, tl_fill_4); to come: capacitor-loaded delay, programmable 2/3-bit, slew-limited buffers |
| Mission faults: 3-bit select swap, weighted-buffer enable tie | cells not drawn (the cut between stages 2 and 3 of tl_dly4_1 is caught) |
| `tl_dly2_1` delay per area at typical twice the kit's best (>= 53 ps/um2; sd3 26.5) | 17.8 ps/um2 (143 ps in 8.06 um2, 0.67 times sd3): two stages keep the kit's output edge only with a stage 1 of about 130 ps (README, Cells); `tl_dly4_1` 55.7 and `tl_dly6_1` 71.0 ps/um2 meet it |
