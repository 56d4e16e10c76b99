"""Shared fixtures: one short-form flow run serves every end-to-end test of the session, and one
run of the independent cross-check decks on its netlists serves the cross-check and mutation
tests."""
from pathlib import Path

import pytest

from agquar.flow import Flow

RUN = Path(__file__).resolve().parents[1] / "build" / "ci"


@pytest.fixture(scope="session")
def flow():
    f = Flow(RUN)
    status = f.do("main")
    return f, status


@pytest.fixture(scope="session")
def crosscheck(flow):
    """(flow figures, cross-check figures): every figure at the typical corner and at its row's
    worst corner, on the flow run's own netlists."""
    from agquar.benches.xcheck import run as xcheck
    f, _ = flow
    got = xcheck.figures(f.run, xcheck.plan(), f.path("xcheck"), long=f.long)
    rows = xcheck.compare(f.run, got)      # kept beside the run for the designer who reads it
    f.path("xcheck", "compare.md").write_text(xcheck.compare_md(rows))
    return xcheck.flow_figures(f.run), got
