"""What the benches run against what the spec says: corners, temperatures, seeds, corner-RC
pairs and limits; the spec against the brief itself; the short form against the committed
long-form report (each binding row's worst corner)."""
import re
from pathlib import Path

import pytest
from scipy.stats import chi2

from agquar.array import slice as slice_mod
from agquar.benches import rc, read
from agquar.flow import Flow
from agquar.spec import check

SPEC = check.load_spec()
REPO = Path(__file__).resolve().parents[1]
BRIEF = REPO.parent / "shared" / "brief.md"
LONG_REPORT = REPO / "reports" / "long.md"


def test_short_and_long_corners_are_the_specs():
    assert Flow("build/unused").corners == [tuple(c) for c in SPEC["short_corners"]]
    long_ = Flow("build/unused", long=True).corners
    assert sorted(long_) == sorted((p, t) for p in SPEC["processes"] for t in SPEC["temperatures_c"])
    assert len(long_) == 9                      # tt/ss/ff x -40/27/125 C, as the brief asks
    short = {tuple(c) for c in SPEC["short_corners"]}
    assert ("tt", 27) in short and len(short) >= 3    # typical and at least two extremes


def test_short_form_is_typical_the_extremes_and_each_rows_worst_corner():
    """CI's short form = the typical corner, the brief's two extremes, and the corner where each
    binding row, and each design row the short form measures at its short corners (not the
    comparator rows, which have their own list), was worst in the committed long-form report;
    nothing more, nothing less."""
    assert LONG_REPORT.is_file(), "reports/long.md (make long) is not committed"
    worst = check.parse_worst(LONG_REPORT.read_text())
    gated_pvt = [r for r, v in SPEC["rows"].items()
                   if v["corners"] == "pvt" and (v["kind"] == "binding" or
                                                 (v["kind"] == "design" and not v.get("short")))]
    assert set(worst) <= set(SPEC["rows"]), worst
    want = {tuple(SPEC["typical_corner"])} | {tuple(c) for c in SPEC["extreme_corners"]}
    for rid in gated_pvt:
        if rid in worst:
            p, t = worst[rid].split("/")
            want.add((p, int(t)))
    assert {tuple(c) for c in SPEC["short_corners"]} == want, (worst, SPEC["short_corners"])


@pytest.mark.parametrize("stage", ["mc", "cmp"])
def test_short_monte_carlo_and_comparator_benches_run_at_typical_and_each_rows_worst_corner(stage):
    """The short form's Monte Carlo (rows marked short: mc) and nominal in-situ comparator
    benches (short: cmp) run at the typical corner and the corner where each of their rows was
    worst in the committed long-form report, no more; the comparator benches also at every
    Monte Carlo corner (the Monte Carlo centres its bisection on their trip points)."""
    worst = check.parse_worst(LONG_REPORT.read_text())
    rows = {"mc": {"margin", "mc_read_errors"}, "cmp": {"cmp_decision_time", "cmp_kickback"}}
    assert {r for r, v in SPEC["rows"].items() if v.get("short") == stage} == rows[stage]
    want = {tuple(SPEC["typical_corner"])}
    for rid in rows[stage]:
        if rid in worst:
            p, t = worst[rid].split("/")
            want.add((p, int(t)))
    if stage == "cmp":
        want |= {tuple(c) for c in SPEC["mc_short_corners"]}
    got = {tuple(c) for c in SPEC[f"{stage}_short_corners"]}
    assert got == want, (worst, got)
    assert want <= {tuple(c) for c in SPEC["short_corners"]}


def test_every_short_mark_names_a_corner_list():
    """A row marked short: X takes the spec's X_short_corners; a mark with no list is refused."""
    for rid, row in SPEC["rows"].items():
        if row.get("short"):
            assert check.required_corners(SPEC, row) == [check.corner_key(c) for c in
                                                          SPEC[f"{row['short']}_short_corners"]]
    with pytest.raises(check.SpecError, match="bogus_short_corners"):
        check.required_corners(SPEC, dict(SPEC["rows"]["margin"], short="bogus"))


def test_the_extremes_are_slow_cold_and_fast_hot():
    assert SPEC["typical_corner"] == ["tt", 27]
    cold, hot = min(SPEC["temperatures_c"]), max(SPEC["temperatures_c"])
    assert sorted(map(tuple, SPEC["extreme_corners"])) == sorted([("ss", cold), ("ff", hot)])
    assert (cold, hot) == (-40, 125)                       # the brief's -40 and 125 C
    assert SPEC["processes"] == ["tt", "ss", "ff"]         # the brief's tt, ss and ff


def test_short_monte_carlo_has_seeds_enough_for_sigma_within_a_factor_of_two():
    """With n seeds the sample sigma is within a factor of 2 of the true one at 95 % only for
    n >= N (chi-square, n - 1 degrees of freedom); fewer seeds could hide a doubled offset."""
    n_min = next(n for n in range(2, 100) if ((n - 1) / chi2.ppf(0.05, n - 1)) ** 0.5 < 2)
    assert SPEC["monte_carlo"]["seeds_short"] >= n_min >= 7
    assert SPEC["monte_carlo"]["seeds_short"] <= SPEC["monte_carlo"]["seeds_long"]


def test_monte_carlo_seeds_are_the_specs():
    mc = SPEC["monte_carlo"]
    assert mc["seeds_long"] == 40                       # the brief's 40 fixed-seed runs
    assert Flow("build/unused", long=True).seeds == list(range(mc["first_seed"],
                                                                mc["first_seed"] + 40))
    assert len(Flow("build/unused").seeds) == mc["seeds_short"]


def _deck(corner, temp, seeds=None):
    sch = read.Schedule(dict(edge=0.05, step=0.01, tmax=0.1, settle=2, period=8, precharge=2,
                             wl_to_sae=1, sae_width=0.5, sense_at=0.1), list(range(8)), 2, 4)
    net = Path(__file__).parent / "cases" / "ports_only.spice"
    return read.deck(net, net, "spine", "array_load", sch, [0, 1, 2, 3, 3, 2, 1, 0], corner,
                     temp, SPEC["supply_v"], 5e-15, slice_mod.CONTROL, seeds)


@pytest.mark.parametrize("corner, temp", [tuple(c) for c in SPEC["short_corners"]])
def test_read_deck_runs_the_corner_temperature_and_supply_it_is_given(corner, temp):
    d = _deck(corner, temp)
    assert re.search(rf"^\.lib \S+ {corner}$", d, re.M)
    assert f".temp {temp}\n" in d
    for supply in ["vdd"] + slice_mod.DRIVER_SUPPLIES:     # every supply at the spec's voltage
        assert f"V{supply} {supply} 0 {SPEC['supply_v']}\n" in d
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
        assert SPEC["rows"][rid]["spec"] == int(m.group(1)), rid
    assert "Zero read errors across those 40 runs" in text
    assert SPEC["rows"]["mc_read_errors"]["spec"] == 0


# The brief's sentence for each binding row of Use case 2 and its sense: "at most" is a max row,
# "at least" a min row, "zero" a max row at 0.
BRIEF_ROWS = {
    "wake_time": ("Wake from switch-on to first valid word: at most", "max", "pvt"),
    "access_time": ("Access from word line to latched data: at most", "max", "pvt"),
    "energy_per_word": ("Energy per 16-bit word: at most", "max", "pvt"),
    "gated_leakage": ("Gated leakage at tt and 27 C: at most", "max", [["tt", 27]]),
    "margin": ("minus 3 sigma of comparator offset from 40 fixed-seed Monte Carlo runs: at least",
               "min", "pvt"),
    "mc_read_errors": ("Zero read errors across those 40 runs", "max", "pvt"),
    "pattern_errors": ("every word reads back equal to the image", "max", "pvt"),
}


@pytest.mark.parametrize("rid", list(BRIEF_ROWS))
def test_each_rows_sense_kind_and_corners_follow_the_brief(rid):
    text = BRIEF.read_text()
    phrase, sense, corners = BRIEF_ROWS[rid]
    assert phrase in text, f"the brief no longer says: {phrase}"
    row = SPEC["rows"][rid]
    assert (row["sense"], row["kind"], row["corners"]) == (sense, "binding", corners), rid
    assert "all binding" in text                          # Use case 2: "Acceptance figures, all binding"


def test_faults_and_signoff_rows_are_binding_and_stretch_rows_print_only():
    for rid, row in SPEC["rows"].items():
        if rid.startswith("fault_"):
            assert (row["sense"], row["limit"], row["kind"]) == ("min", 1, "binding"), rid
        if rid.startswith(("drc_", "lvs_")):
            assert (row["sense"], row["limit"], row["kind"]) == ("max", 0, "binding"), rid
    assert {r for r, v in SPEC["rows"].items() if v["kind"] == "stretch"} == \
        {"area_saving", "read_at_1v0"}
