"""Re-simulate one timing arc on its own, outside the characterisation deck.

    python3 -m trimlag.arcsim NETLIST CELL --related A --pin Y --edge rise
                              --slew 0.04 --load 0.005 [--corner typ] [--side B=1,...]

A plain transient bench: the related input ramps with the given 20-80 %
transition, the other inputs sit at the given levels, the output drives a
capacitor; the 50 %-50 % delay of the requested output edge is returned in ns.
Used to check that a Liberty table entry is reproduced (5 % or 2 ps).
"""
import argparse
import re
from pathlib import Path

from . import BUILD, spice
from .errors import FlowError, fail

SLEW_LOW, SLEW_HIGH = 0.2, 0.8


def delay(netlist, cell, related, pin, edge, slew_ns, load_pf, corner="typ", side=None,
          run_dir=None, output_rises_on_input_rise=False) -> float:
    """Delay (ns) of `pin` making `edge` ('rise'/'fall') after `related` switches.
    The input edge is the one that makes that output edge: for a negative-unate arc
    pass output_rises_on_input_rise=False."""
    c = spice.corner(corner)
    ports, subckt = spice.read_subckt(Path(netlist), cell)
    vdd = c.vdd
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    in_rises = (edge == "rise") == output_rises_on_input_rise
    v0, v1 = (0, vdd) if in_rises else (vdd, 0)
    nets = {p: p.lower() for p in ports}
    lines = [f"* arc {cell} {related}->{pin} {edge}", spice.header(c).rstrip(), subckt.rstrip(),
             "VDD vdd 0 {}".format(vdd), "VSS vss 0 0",
             f"VIN {nets[related]} 0 pwl(0 {v0} 0.1n {v0} {0.1 + ramp:.6f}n {v1})"]
    for p, v in (side or {}).items():
        lines.append(f"VS_{p} {nets[p]} 0 {vdd if v else 0}")
    nets = {**nets, "VDD": "vdd", "VSS": "vss"}
    lines.append(f"X1 {' '.join(nets[p] for p in ports)} {cell}")
    lines.append(f"CL {nets[pin]} 0 {load_pf}p")
    tend = 0.1 + ramp + 2 + 60 * load_pf
    lines += [".control", "set num_threads=1", f"tran 0.001n {tend:.4f}n",
              f"meas tran d trig v({nets[related]}) val={vdd / 2} {'rise' if in_rises else 'fall'}=1 "
              f"targ v({nets[pin]}) val={vdd / 2} {edge}=1",
              'echo "D $&d" > arc.txt', ".endc", ".end", ""]
    run_dir = Path(run_dir or BUILD / "arcsim" / f"{cell}_{corner}")
    spice.run("\n".join(lines), run_dir, "arc")
    m = re.search(r"^D\s+(\S+)", (run_dir / "arc.txt").read_text(), re.M)
    if not m:
        raise FlowError(f"arc simulation of {cell} gave no delay")
    return float(m.group(1)) * 1e9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--related", required=True)
    ap.add_argument("--pin", required=True)
    ap.add_argument("--edge", choices=("rise", "fall"), required=True)
    ap.add_argument("--slew", type=float, required=True)
    ap.add_argument("--load", type=float, required=True)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--positive", action="store_true", help="positive-unate arc")
    ap.add_argument("--side", default="")
    args = ap.parse_args(argv)
    side = {k: int(v) for k, v in (s.split("=") for s in args.side.split(",") if s)}
    try:
        d = delay(args.netlist, args.cell, args.related, args.pin, args.edge, args.slew, args.load,
                  args.corner, side, output_rises_on_input_rise=args.positive)
    except FlowError as exc:
        fail(str(exc))
    print(f"{d:.5f} ns")


if __name__ == "__main__":
    main()
