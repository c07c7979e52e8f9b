# Not yet built or met

One row for every cell, fault, acceptance figure and goal of `SPEC.md` that the library
has not built or does not meet yet, with its id, and nothing else; it is empty only when
all are. `tests/test_spec.py` proves it complete (`python3 -m trimlag.spec`). No release
is cut while a row stands.

| id | what | status |
|---|---|---|
| C18, A3, G8 | `tl_dlycap_1`, the capacitor-loaded delay; its increment against C_L·ΔV/I; its delay per area >= 53 ps/um2 | not built |
| G9 | `tl_pdly2_1`'s area at most 27 um2 (a third of the same function from the kit's cells) | 51.61 um2 (32 sites): its 32 devices, 22 of them PMOS (two starved stages of one kind, each with its switches and resets), fill the two PMOS tiers from end to end (*Cell design notes*); the step, A's input capacitance and the output edges meet theirs (G14) |
| C21 | `tl_buf_8`, buffer drive 8, the slew-limited buffers' control | not built |
| C22, A4, G11 | `tl_slbuf_8`, three equal segments switched on in turn; the 7 and 15 nH supply-inductance bench; its bounce and delay against `tl_buf_8` | not built |
| C23, F3, G12 | `tl_slbufw_8`, three segments weighted small-first; its first enable tap tied to its last as a planted fault; its peak current, bounce and delay | not built |
| C24 | `tl_hold0_1`, a short hold-fix step near a real block's violations | not built |
| G13, G15 | the real block's hold repair with every trim-lag cell available against the kit-only repair: inserted area at most 0.5 times, slow setup slack after routing at least the kit-only's | inserted area ratio 1.446 (41 `tl_hold2_1`, 991.9 um2, against 42 `sg13g2_dlygate4sd3_1`, 685.8 um2), setup slack gain -3.199 ns (-1.489 against 1.710 ns), `reports/realblock.md`: the repair's score picks `tl_hold2_1`, the densest delay cell carrying a delay footprint, whose 1.59 ns step at fast (4.1 ns at slow) is far longer than gcd's violations of about 0.27 ns; the short hold-fix cell (C24) is to come |
| C25 | `tl_tdly4_1`, thermometer-coded delay line (next release) | not built |
| C26 | `tl_slbuf4_8`, four-segment slew-limited buffer (next release) | not built |
| C27 | `tl_dlytile_1`, pitch-matched delay-line tile (next release) | not built |
| G1 | `tl_dly2_1` delay per area at typical >= 53 ps/um2 (twice the kit's best delay gate) | 17.79 ps/um2 (143 ps in 8.06 um2, 0.67 times `sg13g2_dlygate4sd3_1`'s 26.5): with two stages the output keeps the kit gate's edge only with a first stage of about 130 ps (*Cell design notes*); `tl_dly4_1` (55.7) and `tl_dly6_1` (71.0) meet it |
| G21 | each CI corner's characterisation session at most 0.5 times one deck a cell's | 0.906 at typical (517 -> 468 s), 0.921 at slow (584 -> 538 s), `docs/sessions.md`: a point's transient runs its whole window at the 5 ps largest step whatever the code; windows a code or a larger step in the tails are yet to be shown to keep every table figure within 0.1 % |
