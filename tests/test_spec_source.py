"""Every number of the specification table against its stated source.

1. Each row's `spec` figure (and so its limit, which equals it) against the client's statement
   of work, ../shared/brief.md: the sentence that states it is quoted here and must still be
   there, and the number in it must equal the row's.  Every row of spec.yaml must have a
   source here (a new row without one fails); fault_* rows share one (caught = 1).
2. The operating conditions (supply, processes, temperatures, typical corner, seeds) against
   the same text.
3. The corner-RC pairs and scale factors against the kit's OpenRCX tables, the source the spec
   names (libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre), computed here as
   the spec's comment says.

No SDC or derate exists yet (no Liberty view is built: the list holds it); when one lands, its
values join section 2.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from agquar.spec import check

SPEC = check.load_spec()
REPO = Path(__file__).resolve().parents[1]
BRIEF = REPO.parent / "shared" / "brief.md"

# row -> (the brief's sentence, with (\d+) where it states the number, the figure it gives).
# A sentence without a number states a count of zero (0) or a question with no figure (None).
SOURCES = {
    "pattern_errors": (r"Acceptance: every word reads back equal to the image", 0),
    "wake_time": (r"Wake from switch-on to first valid word: at most (\d+) ns", None),
    "access_time": (r"Access from word line to latched data: at most (\d+) ns", None),
    "energy_per_word": (r"Energy per 16-bit word: at most (\d+) pJ", None),
    "gated_leakage": (r"Gated leakage at tt and 27 C: at most (\d+) nA", None),
    "margin": (r"minus 3 sigma of comparator offset from 40 fixed-seed Monte Carlo runs: "
               r"at least (\d+) mV", None),
    "mc_read_errors": (r"Zero read errors across those 40 runs", 0),
    "model_level_error": (r"predicts each level's voltage within (\d+) percent of ngspice", None),
    "drc_errors_klayout": (r"each layout has zero errors on the kit's full DRC deck", 0),
    "drc_errors_magic": (r"each layout has zero errors on the kit's full DRC deck", 0),
    "lvs_mismatches": (r"matches its schematic in LVS with pins and device sizes \(no property "
                       r"errors, no black box of own cells\)", 0),
    "block_drc_klayout": (r"each layout has zero errors on the kit's full DRC deck", 0),
    "block_drc_magic": (r"each layout has zero errors on the kit's full DRC deck", 0),
    "block_lvs_mismatches": (r"matches its schematic in LVS with pins and device sizes \(no "
                             r"property errors, no black box of own cells\)", 0),
    "area_saving": (r"The area saving is a question to answer, not a promise", None),
    "read_at_1v0": (r"Operation at 1\.0 V", 0),
}
# The brief sets no number for the Liberty rows: their tolerance is "the subject's check of an
# independent ngspice run", i.e. the cross-check's tolerance in spec.yaml (tolerances.crosscheck).
LIBERTY = {"liberty_access_error", "liberty_setup_error"}
LIBERTY_SENTENCE = (r"The Liberty access and setup entries are within the tolerance set by the "
                    r"subject's check of an independent ngspice run")
FAULT_SENTENCE = r"Each planted fault below must fail the named check"


@pytest.fixture(scope="module")
def brief():
    if not BRIEF.is_file():
        pytest.fail(f"the client's statement of work is not at {BRIEF} (shared/ beside the clone)")
    return re.sub(r"\s+", " ", BRIEF.read_text())


def stated(brief, sentence):
    m = re.search(sentence, brief)
    assert m, f"the brief no longer says: {sentence}"
    return int(m.group(1)) if m.groups() else None


@pytest.mark.parametrize("rid", list(SPEC["rows"]))
def test_every_rows_figure_is_the_briefs(brief, rid):
    row = SPEC["rows"][rid]
    if row["kind"] == "design":                       # no figure of the brief: derived
        assert row["spec"] is None and row.get("derive"), rid
        return
    if rid.startswith("fault_"):
        stated(brief, FAULT_SENTENCE)
        assert (row["spec"], row["limit"], row["sense"]) == (1, 1, "min"), rid
        return
    if rid in LIBERTY:
        stated(brief, LIBERTY_SENTENCE)
        assert row["spec"] == row["limit"] == round(100 * SPEC["tolerances"]["crosscheck"]), rid
        return
    assert rid in SOURCES, f"{rid}: no source in the brief named for this row"
    sentence, figure = SOURCES[rid]
    number = stated(brief, sentence)
    want = number if number is not None else figure
    assert row["spec"] == want and row["limit"] == want, (rid, row["spec"], want)


def test_the_sources_name_only_rows_of_the_spec():
    assert set(SOURCES) <= set(SPEC["rows"])


def test_the_conditions_are_the_briefs(brief):
    assert stated(brief, r"at a reduced (\d)\.2 V supply") == 1
    assert SPEC["supply_v"] == 1.2 and "reduced 1.2 V supply" in brief
    assert "reads every word at tt, ss and ff and at -40 and 125 C" in brief
    assert SPEC["processes"] == ["tt", "ss", "ff"]
    assert (min(SPEC["temperatures_c"]), max(SPEC["temperatures_c"])) == (-40, 125)
    assert stated(brief, r"Gated leakage at tt and (\d+) C") == SPEC["typical_corner"][1]
    assert SPEC["typical_corner"][0] == "tt"
    assert stated(brief, r"comparator offset from (\d+) fixed-seed Monte Carlo runs") == \
        SPEC["monte_carlo"]["seeds_long"]
    assert "at typical and at least two extreme corners" in brief
    assert len(SPEC["extreme_corners"]) >= 2


# ------------------------------------------------------------------ the corner-RC pairs
RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"


def rcx_tables(path: Path) -> dict:
    """(metal, 'OVER'/'UNDER'/..., 'n') -> rows of [distance, coupling C, fringe C, R]."""
    out, key = {}, None
    for line in path.read_text().splitlines():
        s = line.strip()
        m = re.fullmatch(r"Metal (\d) (\w+) (\d+(?: \d+)?)", s)
        if m:
            key = (int(m.group(1)), m.group(2), m.group(3))
            out[key] = []
        elif s.startswith("END DIST"):
            key = None
        elif key and re.fullmatch(r"[-+0-9.e]+( [-+0-9.e]+){3}", s):
            out[key].append([float(x) for x in s.split()])
    return out


@pytest.fixture(scope="module")
def rcx():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("nokit: PDK_ROOT is not set; the kit's OpenRCX tables are the source")
    paths = {c: Path(root) / RCX.format(c) for c in ("min", "nom", "max")}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    if missing:
        pytest.fail(f"nokit: {', '.join(missing)} missing")
    return {c: rcx_tables(p) for c, p in paths.items()}


def at_min_pitch(tables, metal):
    """The met<metal>-over-substrate row at minimum pitch: the distance twice the table's
    first (the minimum width), as [distance, coupling, fringe, R]."""
    rows = tables[(metal, "OVER", "0")]
    return next(r for r in rows if abs(r[0] - 2 * rows[0][0]) < 1e-9)


def test_rc_pairs_slow_devices_with_the_largest_wire_rc():
    assert SPEC["rc_corners"] == {"tt": "nom", "ss": "max", "ff": "min"}
    s = SPEC["rc_scale"]
    assert s["nom"] == {"c": 1.0, "r": 1.0}
    assert s["min"]["c"] < 1 < s["max"]["c"] and s["min"]["r"] < 1 < s["max"]["r"]


@pytest.mark.parametrize("corner", ["min", "max"])
def test_rc_scale_is_the_kits_openrcx_ratio(rcx, corner):
    """c: the mean over met1 and met2 of total C (coupling + fringe) at minimum pitch, against
    nominal, to one decimal; r: met1's R against nominal, to two decimals (spec.yaml)."""
    ratios = []
    for metal in (1, 2):
        got, nom = at_min_pitch(rcx[corner], metal), at_min_pitch(rcx["nom"], metal)
        assert got[0] == nom[0]
        ratios.append((got[1] + got[2]) / (nom[1] + nom[2]))
    assert round(sum(ratios) / len(ratios), 1) == SPEC["rc_scale"][corner]["c"], ratios
    r = at_min_pitch(rcx[corner], 1)[3] / at_min_pitch(rcx["nom"], 1)[3]
    assert round(r, 2) == SPEC["rc_scale"][corner]["r"], r
