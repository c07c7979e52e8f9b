# Outputs of one run of the test block (python -m trimlag.block, OpenROAD / OpenSTA 26Q2)

- `openroad_applied.sdc`, `sta_applied.sdc`, `sta_path.log`, `arrivals.txt` (ngspice's
  a -> y arrivals): the files as the run wrote them.
- `openroad.log`: the run's TL-RC blocks (each scene's RC as OpenROAD applied it), the
  rest of the log left out.
- `sta.log`: the run's TL-REPORT (worst path a scene) and TL-SCENE blocks (operating
  point and probe net a scene), the rest of the log left out.
- `block.def`: the routed DEF's header and rows, with four of its components, two of its
  pins and two of its nets (each section's count set to what it holds); tracks, vias and
  the power nets left out.
