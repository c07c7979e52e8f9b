"""Icarus Verilog (`iverilog -gspecify`) on the programmable delay's Verilog model as
trimlag/verilog.py writes it (figures synthetic, tests/pdly_lib.py: no simulation): each
code's `if` path is taken while its select holds, the `ifnone` path only while no code's
condition holds (a select at x), and a plain path beside the conditioned ones is taken
whenever it is the smaller delay, which is why the model does not use one."""
import re
import subprocess
from pathlib import Path

import pdly_lib
from trimlag import kit, liberty, verilog


SELECTS = ("00", "01", "10", "11", "0x", "x1")      # S1 S0: each code, then a select at x
EDGES = "#3; t0 = $realtime; A = 1'b1; #3; t0 = $realtime; A = 1'b0; #3;"
BENCH = """`timescale 1ns/1ps
module tb;
  reg A = 1'b0, S0 = 1'b0, S1 = 1'b0;
  wire X;
  realtime t0 = 0.0;
  tl_pdly2_1 u (.X(X), .A(A), .S0(S0), .S1(S1));
  always @(X) $display("S1S0=%b%b X=%b after %0d ps", S1, S0, X, $rtoi(($realtime - t0) * 1000.0 + 0.5));
  initial begin
    #3;
""" + "".join(f"    S1 = 1'b{s[0]}; S0 = 1'b{s[1]}; {EDGES}\n" for s in SELECTS) + """    $finish;
  end
endmodule
"""


def simulate(model: Path, run_dir: Path) -> list:
    """[(select, X, ps)] of every X edge after an A edge, from iverilog -gspecify and vvp."""
    bench = run_dir / "tb.v"
    bench.write_text(BENCH)
    vvp = run_dir / "tb.vvp"
    subprocess.run([kit.tool("iverilog"), "-gspecify", "-s", "tb", "-o", str(vvp), str(model),
                    str(bench)], check=True, capture_output=True, text=True)
    out = subprocess.run([kit.tool("vvp"), "-n", str(vvp)], check=True, capture_output=True,
                         text=True).stdout
    got = re.findall(r"^S1S0=(\w\w) X=([01]) after (\d+) ps$", out, re.M)
    return [(s, x, int(ps)) for s, x, ps in got if x != "x"][1:]     # the first: X leaves x


def test_icarus_takes_each_codes_if_path_and_ifnone_only_with_no_condition_holding(tmp_path):
    res = pdly_lib.result()
    lib = liberty.write([res], tmp_path / "pdly.lib")
    model = verilog.write(lib, tmp_path / "pdly.v")
    i, j = res["index_1"].index(verilog.SLEW_NS), res["index_2"].index(verilog.LOAD_PF)

    def ps(code):
        arc = pdly_lib.code_of(res, code)
        return round(arc["cell_rise"][i][j] * 1000), round(arc["cell_fall"][i][j] * 1000)
    want = []
    for select, code in zip(SELECTS, (0, 1, 2, 3, 3, 3)):
        rise, fall = ps(code)           # with a select at x: the ifnone path, code 3's figures
        want += [(select, "1", rise), (select, "0", fall)]
    assert simulate(model, tmp_path) == want


def test_icarus_takes_a_faster_plain_path_beside_the_conditioned_ones(tmp_path):
    """The same model with `ifnone` made a plain path of 1 ps: every code then moves X
    after 1 ps, so a plain path would be right only while it is the slowest."""
    lib = liberty.write([pdly_lib.result()], tmp_path / "pdly.lib")
    model = verilog.write(lib, tmp_path / "pdly.v")
    text = model.read_text()
    plain = re.sub(r"ifnone \(A => X\) = \([^)]*\);", "(A => X) = (0.001, 0.001);", text)
    assert plain != text
    model.write_text(plain)
    got = simulate(model, tmp_path)
    assert len(got) == 12 and {ps for *_, ps in got} == {1}, got
