# CI on a new machine

`.ci/run` (what CI runs, on a fresh clone) first installs the Debian packages the project
uses when they are missing (`make`, and `libexpat1` and `zlib1g`, which the klayout and
matplotlib wheels link against; the datasheets need no system fonts, Ghostscript or
poppler), then checks every program (klayout, magic, ngspice, openroad, sta, iverilog,
vvp, python3 3.11 or newer, make) and variable (`PDK_ROOT` with the kit, `PYTHON_EXE` with
the klayout module, `FLOW_HOME` with the platform's `setRC.tcl`) it uses, and stops at once
with one line naming the first one missing. Then `make test`, then `UNMET.md`. Nothing is
written under HOME: the Makefile points matplotlib's config and cache, the XDG folders,
pip's cache and KLayout's home at `build/cache/` (a test runs matplotlib and KLayout with
an empty, read-only HOME and finds it empty after). The one tool here that takes a seed,
OpenROAD's detailed router, gets a fixed one (`block.ROUTE_SEED`); placement, global
routing and repair are deterministic, and every tool runs on one thread.

Workers come from the CPU affinity (`os.sched_getaffinity`, so `taskset` narrows them;
`TL_JOBS` overrides): one a core. Every tool process goes through `trimlag.jobs.run`, which
holds one of as many slots as workers while it runs, so the steps can run side by side
without more tools at once than cores: the test session builds the layouts, then starts
every long step the collected tests use together (`tests/conftest.py`: characterisation,
the routed blocks, the kit comparison, the independent bench, the datasheets' temperature
sweeps, DRC and LVS of the rows), longest first, and each fixture waits for its own.

CI_DETAIL_PLACEHOLDER
