"""OpenSTA on a hand chain of four tl_inv_1."""
from pathlib import Path


from trimlag import liberty, sta
from trimlag.characterise import load_result

CASES = Path(__file__).parent / "cases"


def test_inverter_chain(tmp_path):
    lib = liberty.write([load_result(CASES / "tl_inv_1.typ.json")], tmp_path / "typ.lib")
    report = sta.worst_path([lib], CASES / "inv_chain.v", "inv_chain", CASES / "inv_chain.sdc",
                            tmp_path / "sta")
    assert report.count("(tl_inv_1)") == 8          # A and Y of four instances
    arrival = sta.arrival(report)
    assert 0.08 < arrival < 0.2                      # four inverters, ~30 ps each
