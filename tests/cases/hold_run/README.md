# Outputs of one run of the hold block (python -m trimlag.holdblock, OpenROAD / OpenSTA 26Q2)

- `pre_repair.v`: OpenROAD's write_verilog of the block before `repair_timing -hold`.
- `openroad_applied.sdc`, `sta_applied.sdc`: as
  the run wrote them.
- `openroad.log`: the OpenRCX part of the log (its TL-RCX blocks up to TL-DIE).
- `sta.log`: OpenSTA's TL-SCENE blocks (operating point and probe net a scene).
