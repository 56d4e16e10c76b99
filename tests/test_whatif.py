"""The what-if runner (agquar/benches/whatif.py): its edits land on the copy and only there, each
named value exists once, the comparator-wire strip removes exactly the comparators' capacitors,
and a missing input or figure is a run error, never an empty table."""
import json

import pytest

from agquar.benches import whatif
from agquar.benches.whatif import WhatIfError

SIZES = """\
# head
cmp_lvt:          # ref_r01
  w_sp: 3.0       # set pfets
  l_sp: 0.35
cmp_nvt:
  w_sp: 3.0       # set pfets
timing:
  wl_to_sae: 1.8  # word line to sae
"""

SPEC = """\
short_corners: [[tt, 27], [ss, -40]]
mc_short_corners: [[tt, 27], [ss, 125]]
rows:
  margin:
    mc_short_corners: not top level
"""

NETLIST = """\
.subckt spine vdd vss dl ref_r01 t1
C0 t1 ref_r23 0.1f
C1 vdd_wl drv_wl3_s0 7.7f
C2 cmp_r01_lp cmp_r01_ln 7.6f
C3 dl ref_r01 0.2f
C4 cmp_r01_ap dl 1.7f
c5 t1b wl0 3f
C6 cmp_r23_x vss 9f
X0 cmp_r01_lp sae cmp_r01_ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
"""


def test_set_sizes_changes_one_key_of_one_section_and_keeps_its_comment():
    out = whatif.set_sizes(SIZES, "cmp_nvt.w_sp", 6.0)
    assert "  w_sp: 6.0       # set pfets" in out
    assert out.count("w_sp: 3.0") == 1                       # cmp_lvt's stays
    assert out.index("w_sp: 3.0") < out.index("cmp_nvt:")
    assert whatif.set_sizes(SIZES, "timing.wl_to_sae", 3.5).endswith(
        "  wl_to_sae: 3.5  # word line to sae\n")


@pytest.mark.parametrize("key", ["cmp_lvt.w_nope", "nosection.w_sp", "timing.w_sp"])
def test_set_sizes_refuses_a_value_that_is_not_there(key):
    with pytest.raises(WhatIfError):
        whatif.set_sizes(SIZES, key, 1.0)


def test_set_spec_replaces_the_top_level_line_only():
    out = whatif.set_spec(SPEC, "mc_short_corners", "[[ss, 125]]")
    assert "mc_short_corners: [[ss, 125]]\n" in out
    assert "    mc_short_corners: not top level" in out
    with pytest.raises(WhatIfError):
        whatif.set_spec(SPEC, "nokey", "1")


def test_strip_removes_the_comparators_capacitors_and_nothing_else():
    out, n = whatif.strip_comparator_wire(NETLIST)
    assert n == 5                                   # C0 C2 C4 c5 C6
    kept = [l.split()[0] for l in out.splitlines()]
    assert kept == [".subckt", "C1", "C3", "X0", ".ends"]


def test_strip_of_a_netlist_without_comparator_capacitors_is_an_error():
    with pytest.raises(WhatIfError):
        whatif.strip_comparator_wire(".subckt x a b\nC1 a b 1f\n.ends\n")


def test_strip_view_needs_the_extraction(tmp_path):
    with pytest.raises(WhatIfError):
        whatif.strip_view(tmp_path)


@pytest.mark.parametrize("name", sorted(whatif.WHATIFS))
def test_every_what_if_edits_its_copy_and_not_the_tree(name, tmp_path):
    before = (whatif.ROOT / "agquar/design/sizes.yaml").read_text()
    tree = whatif.make_copy(name, tmp_path)
    assert (whatif.ROOT / "agquar/design/sizes.yaml").read_text() == before
    from agquar.design import sizes
    s = sizes.load(tree / "agquar/design/sizes.yaml")          # the copy still validates
    for key, v in whatif.WHATIFS[name].get("sizes", {}).items():
        sec, k = key.split(".")
        assert s[sec][k] == v
    for stage in whatif.WHATIFS[name]["stages"]:
        assert stage in ("build", "drc", "lvs", "pex", "bench", "cmp", "mc")


def test_summary_without_the_rows_figures_is_an_error(tmp_path):
    (tmp_path / "figures").mkdir()
    (tmp_path / "manifest.json").write_text(json.dumps({"run_id": "x"}))
    (tmp_path / "figures" / "cmp.json").write_text(json.dumps({"figures": [
        dict(row="cmp_kickback", corner="tt/27", value=12.0)]}))
    with pytest.raises(WhatIfError, match="cmp_decision_time"):
        whatif.summary("as_drawn", tmp_path)


def test_summary_prints_each_row_at_each_corner(tmp_path):
    (tmp_path / "figures").mkdir()
    (tmp_path / "manifest.json").write_text(json.dumps({"run_id": "abc"}))
    (tmp_path / "figures" / "cmp.json").write_text(json.dumps({"figures": [
        dict(row="cmp_kickback", corner="tt/27", value=12.0),
        dict(row="cmp_decision_time", corner="tt/27", value=1.5),
        dict(row="cmp_decision_time", corner="ss/125", value=2.25)]}))
    text = whatif.summary("as_drawn", tmp_path)
    assert "run abc" in text
    assert "| cmp_decision_time | 2.25 | 1.5 |" in text
    assert "| cmp_kickback | - | 12 |" in text


def test_an_unknown_what_if_is_a_run_error(tmp_path):
    with pytest.raises(WhatIfError):
        whatif.run("nowhatif", tmp_path)


def test_a_stage_that_cannot_run_stops_the_what_if(tmp_path):
    # an image that does not exist: the copy's flow exits 2 at build
    with pytest.raises(WhatIfError, match="stage build exited 2"):
        whatif.run("as_drawn", tmp_path, image=tmp_path / "none.hex")
