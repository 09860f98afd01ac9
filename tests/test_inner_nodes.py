# =============================================================================
# test_inner_nodes.py    Inner nodes of a known hierarchy
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import inner_nodes  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_hierarchy():
    library = inner_nodes.subcircuits([CASES / "inner_nodes_top.spice"])
    names = inner_nodes.inner_nodes(library, "top", "xdut")
    assert names == ["xdut.mid", "xdut.xa.nb", "xdut.xb.nb"]


def test_output_lines(tmp_path):
    out = tmp_path / "ic.inc"
    assert inner_nodes.main(["top", "xdut", str(out), str(CASES / "inner_nodes_top.spice")]) == 0
    lines = [line for line in out.read_text().split("\n") if line.startswith(".ic")]
    assert lines == [".ic v(xdut.mid)={init*vdd}", ".ic v(xdut.xa.nb)={init*vdd}", ".ic v(xdut.xb.nb)={init*vdd}"]


def test_missing_file_fails(tmp_path):
    assert inner_nodes.main(["top", "xdut", str(tmp_path / "ic.inc"), str(tmp_path / "none.spice")]) == 1


def test_missing_subcircuit_fails(tmp_path):
    assert inner_nodes.main(["nothere", "xdut", str(tmp_path / "ic.inc"), str(CASES / "inner_nodes_top.spice")]) == 1


def test_match_keeps_only_named_nodes(tmp_path):
    out = tmp_path / "ic.inc"
    assert inner_nodes.main(["top", "xdut", str(out), str(CASES / "inner_nodes_top.spice"), "--match", r"\.nb$", "--value", "0"]) == 0
    lines = [line for line in out.read_text().split("\n") if line.startswith(".ic")]
    assert lines == [".ic v(xdut.xa.nb)=0", ".ic v(xdut.xb.nb)=0"]


def test_match_of_nothing_fails(tmp_path):
    assert inner_nodes.main(["top", "xdut", str(tmp_path / "ic.inc"), str(CASES / "inner_nodes_top.spice"), "--match", "absent"]) == 1
