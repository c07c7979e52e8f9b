# OpenSTA and OpenROAD report text (OpenSTA / OpenROAD 26Q2), from the hold block

- `hold_fast_min_paths.rpt`: `report_checks -path_delay min -group_path_count 100
  -endpoint_path_count 1 -fields {slew cap} -digits 4` on the repaired hold block at fast
  (fast Liberty, its OpenRCX SPEF, no derate): eight paths, the least slack first.
- `placed_fast_hold.end`: the `TL-SLACK placed fast hold` block of OpenROAD's log
  (`report_checks -format end`, placement estimate before the repair: every slack VIOLATED).
- `routed_slow_setup.end`: the `TL-SLACK routed slow setup` block of OpenSTA's log.
- `buffer_report.log`: OpenROAD's `report_buffers` output in the log of the main repair,
  up to its `Hold Buffer Report:` line.
