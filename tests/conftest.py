"""Shared fixtures: one short-form flow run serves every end-to-end test of the session."""
from pathlib import Path

import pytest

from agquar.flow import Flow

RUN = Path(__file__).resolve().parents[1] / "build" / "ci"


@pytest.fixture(scope="session")
def flow():
    f = Flow(RUN)
    status = f.do("main")
    return f, status
