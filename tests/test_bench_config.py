"""What the benches run against what the spec says: corners, temperatures, seeds, corner-RC
pairs and limits, and the spec's brief figures against the brief itself."""
import re
from pathlib import Path

import pytest

from agquar.benches import rc, read
from agquar.flow import Flow
from agquar.spec import check

SPEC = check.load_spec()
BRIEF = Path(__file__).resolve().parents[2] / "shared" / "brief.md"


def test_short_and_long_corners_are_the_specs():
    assert Flow("build/unused").corners == [tuple(c) for c in SPEC["short_corners"]]
    long_ = Flow("build/unused", long=True).corners
    assert sorted(long_) == sorted((p, t) for p in SPEC["processes"] for t in SPEC["temperatures_c"])
    assert len(long_) == 9                      # tt/ss/ff x -40/27/125 C, as the brief asks
    short = {tuple(c) for c in SPEC["short_corners"]}
    assert ("tt", 27) in short and len(short) >= 3    # typical and at least two extremes


def test_monte_carlo_seeds_are_the_specs():
    mc = SPEC["monte_carlo"]
    assert mc["seeds_long"] == 40                       # the brief's 40 fixed-seed runs
    assert Flow("build/unused", long=True).seeds == list(range(mc["first_seed"],
                                                                mc["first_seed"] + 40))
    assert len(Flow("build/unused").seeds) == mc["seeds_short"]


def _deck(corner, temp, seeds=None):
    sch = read.Schedule(dict(edge=0.05, step=0.01, settle=2, period=8, precharge=2,
                             wl_to_sae=1, sae_width=0.5), list(range(8)), 2, 4)
    net = Path(__file__).parent / "cases" / "ports_only.spice"
    return read.deck(net, "spine", sch, corner, temp, SPEC["supply_v"], 5e-15, seeds)


@pytest.mark.parametrize("corner, temp", [tuple(c) for c in SPEC["short_corners"]])
def test_read_deck_runs_the_corner_temperature_and_supply_it_is_given(corner, temp):
    d = _deck(corner, temp)
    assert re.search(rf"^\.lib \S+ {corner}$", d, re.M)
    assert f".temp {temp}\n" in d
    assert f"Vvdd vdd 0 {SPEC['supply_v']}" in d
    mc = _deck(corner, temp, seeds=[1, 2])
    assert re.search(rf"^\.lib \S+ {corner}_mm$", mc, re.M) and "setseed 2\nmc_source" in mc


@pytest.mark.parametrize("process", SPEC["processes"])
def test_extracted_netlist_gets_the_rc_corner_the_spec_pairs_with_each_process(process, tmp_path):
    pex = tmp_path / "x_pex.spice"
    pex.write_text(".subckt x a b\nC1 a b 10f\nR1 a b 100\nX1 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends x\n")
    out = rc.corner_netlist(pex, tmp_path, SPEC, process).read_text()
    f = SPEC["rc_scale"][SPEC["rc_corners"][process]]
    assert f"C1 a b {10 * f['c']:g}f" in out
    assert f"R1 a b {100 * f['r']:g}" in out
    assert "w=1 l=0.15" in out                      # devices untouched
    assert SPEC["rc_corners"] == {"tt": "nom", "ss": "max", "ff": "min"}   # slow devices, slow RC


def test_limits_equal_the_brief_unless_revised_with_a_reason():
    for rid, row in SPEC["rows"].items():
        if row["limit"] != row["brief"]:
            assert row.get("revised_because"), rid
        check._check_revision(rid, row)


def test_spec_brief_figures_are_the_briefs_own_numbers():
    assert BRIEF.is_file(), f"the client's brief is not at {BRIEF} (shared/ beside the clone)"
    text = BRIEF.read_text()
    want = {"wake_time": r"Wake from switch-on to first valid word: at most (\d+) ns",
            "access_time": r"Access from word line to latched data: at most (\d+) ns",
            "energy_per_word": r"Energy per 16-bit word: at most (\d+) pJ",
            "gated_leakage": r"Gated leakage at tt and 27 C: at most (\d+) nA",
            "margin": r"at least (\d+) mV",
            "model_level_error": r"within (\d+) percent of ngspice"}
    for rid, pattern in want.items():
        m = re.search(pattern, text)
        assert m, f"brief no longer states {rid}"
        assert SPEC["rows"][rid]["brief"] == int(m.group(1)), rid
    assert "Zero read errors across those 40 runs" in text
    assert SPEC["rows"]["mc_read_errors"]["brief"] == 0
