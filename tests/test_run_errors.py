"""Run errors of the flow CLI: bad input, a missing kit, a missing or crashing tool each end in one
`error: ...` line on stderr and exit code 2 (1 is kept for a failed check), with no traceback and
no result left behind.  Also: no tool call is limited by seconds, and ngspice's count limits bite.

Fast by design: the build stage draws the small slice in about a second, and every other stage
here stops at its first tool, which is missing or fake.
"""
import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

from agquar.benches import ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def flow(run, *args, **env):
    """Run the flow CLI in a child process; `env` entries replace the environment's."""
    full = dict(os.environ, OMP_NUM_THREADS="1", **env)
    return subprocess.run([sys.executable, "-m", "agquar.flow", "--run", str(run), *args],
                          cwd=REPO, env=full, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def one_error_line(proc):
    """The single stderr line of a run error (exit 2, no traceback)."""
    assert proc.returncode == 2, (proc.returncode, proc.stderr)
    assert "Traceback" not in proc.stderr, proc.stderr
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), proc.stderr
    return lines[0]


def fake_tool(bindir, name, body):
    exe = bindir / name
    exe.write_text(f"#!/bin/sh\n{body}\n")
    exe.chmod(0o755)
    return exe


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    run = tmp_path_factory.mktemp("run")
    proc = flow(run, "build")
    assert proc.returncode == 0, proc.stderr
    return run


# ------------------------------------------------------------------ the flow CLI
def test_nokit_in_drc_is_one_line_exit_2(built, tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    line = one_error_line(flow(built, "drc", PDK_ROOT=str(nokit)))
    assert "nokit" in line
    assert not (built / "drc" / "drc_result.json").exists()
    assert not (built / "figures" / "drc.json").exists()


def test_nokit_in_build_is_one_line_exit_2(tmp_path):
    """The schematics are netlisted with the kit's xschemrc: a missing kit says nokit."""
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    line = one_error_line(flow(tmp_path / "run", "build", PDK_ROOT=str(nokit)))
    assert "nokit" in line
    assert not (tmp_path / "run" / "spine.gds").exists()


@pytest.mark.parametrize("stage, tool, log", [
    ("drc", "klayout", "drc/klayout_drc.log"),
    ("pex", "magic", "pex/magic_extract.log"),
    ("lvs", "magic", "lvs/magic_extract.log"),
])
def test_crashing_tool_is_named_with_its_log(built, tmp_path, stage, tool, log):
    fake_tool(tmp_path, tool, "echo starting\nkill -SEGV $$")
    line = one_error_line(flow(built, stage, PATH=f"{tmp_path}:{os.environ['PATH']}"))
    assert f"{tool}: crashed" in line and str(built / log) in line, line


def test_failing_tool_is_named_with_its_log(built, tmp_path):
    fake_tool(tmp_path, "magic", "echo 'Error: tech file unreadable'\nexit 1")
    line = one_error_line(flow(built, "pex", PATH=f"{tmp_path}:{os.environ['PATH']}"))
    assert "magic: exit code 1" in line and str(built / "pex" / "magic_extract.log") in line


def test_missing_tool_is_named(built, tmp_path):
    line = one_error_line(flow(built, "drc", PATH=str(tmp_path)))      # an empty PATH folder
    assert "klayout: tool not found on PATH" in line


@pytest.mark.parametrize("bad, where", [
    ("bad_digits.hex", "bad_digits.hex:4:"),
    ("bad_utf8.hex", "bad_utf8.hex:6:"),
])
def test_bad_image_is_one_line_and_clears_the_build(tmp_path, bad, where):
    assert flow(tmp_path, "build").returncode == 0
    line = one_error_line(flow(tmp_path, "--image", str(CASES / bad), "build"))
    assert where in line
    assert not (tmp_path / "spine.gds").exists() and not (tmp_path / "spine.spice").exists()


# ------------------------------------------------------------------ limits by count, not seconds
def test_no_tool_call_is_limited_by_seconds():
    hits = []
    for src in sorted((REPO / "agquar").rglob("*.py")):
        tree = ast.parse(src.read_text(), str(src))
        for node in ast.walk(tree):
            if isinstance(node, ast.Call) and any(k.arg == "timeout" for k in node.keywords):
                hits.append(f"{src.relative_to(REPO)}:{node.lineno}: call with timeout=")
            if isinstance(node, ast.arg) and node.arg == "timeout":
                hits.append(f"{src.relative_to(REPO)}:{node.lineno}: parameter timeout")
    assert not hits, "\n".join(hits)


RC_DECK = """* count limits on a small RC: no kit needed
{limits}
V1 a 0 pulse(0 1 0 10p 10p 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
{cap}
tran 0.1n 20n
.endc
.end
"""


def test_count_limits_are_accepted_and_the_point_cap_fails_the_run(tmp_path):
    ok = ngspice.run(RC_DECK.format(limits=ngspice.count_limits(), cap=""), tmp_path, "ok")
    assert "unsupported" not in ok and "itl" not in ok.lower()    # no warning on the option line
    with pytest.raises(ngspice.BenchError, match=r"ngspice: .*interrupted.*capped\.log"):
        ngspice.run(RC_DECK.format(limits=ngspice.count_limits(), cap=ngspice.point_cap(10)),
                    tmp_path, "capped")


def test_newton_cap_below_ngspice_floor_is_refused():
    with pytest.raises(ValueError, match="100"):
        ngspice.count_limits(newton=10)


def test_crashing_ngspice_is_named_with_its_log(tmp_path, monkeypatch):
    fake_tool(tmp_path, "ngspice", "kill -SEGV $$")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(ngspice.BenchError, match=r"ngspice: .*signal 11.*crash\.log"):
        ngspice.run(RC_DECK.format(limits="", cap=""), tmp_path / "run", "crash")
