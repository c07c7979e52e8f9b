# detailed_route outputs (OpenROAD 26Q2, -verbose 1)

Each `.log` is OpenROAD's log from `TL-STEP droute` to `TL-STEP write`; each `.rpt` the
`-output_drc` report of the same run.

- `clean.*`: the hold block (trimlag/holdblock.py, trimlag/tcl/block.tcl as committed):
  no violation, an empty report.
- `violations.*`: trimlag/tcl/block.tcl on a 150-stage chain at 60 % utilisation, signal
  routing on Metal2-Metal3 and `-droute_end_iter 0` (one iteration): two shorts and two
  Metal2 spacing violations.
