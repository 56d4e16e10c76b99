"""Guards over the whole tree: no run is limited by seconds, in the product or in its tests; and
CI's set-up fails when an install fails.

1. A run limited by wall-clock seconds passes on an idle machine and fails on a busy one: the
   same design would get two verdicts.  Every run is bounded by count instead (the kit module
   agquar/signoff/kit.py says how each tool is).  The scan reads every Python file under
   agquar/ and tests/ with `ast` (a `timeout=` keyword or parameter, signal.alarm/setitimer,
   a pytest timeout mark) and the shell and make files of CI (a `timeout` command,
   `--timeout`).  Small examples show the scan flags what it must.
2. .ci/setup with a pip that fails, or a package that does not import, exits 1 and says so; no
   CI script hides a failure behind `|| true`.
"""
from __future__ import annotations

import ast
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PY_TREES = ("agquar", "tests")
SHELL_FILES = (".ci/setup", ".ci/run", "Makefile")
TIME_CALLS = {("signal", "alarm"), ("signal", "setitimer")}
SHELL_TIMEOUT = re.compile(r"(^|[\s;&|(`])(timeout\s+\d|--timeout\b)")


# ------------------------------------------------------------------ 1. no limit by seconds
def seconds_limits(source: str, name: str = "<src>") -> list[str]:
    """'file:line: what' for each limit by seconds in Python source."""
    hits = []
    for node in ast.walk(ast.parse(source, name)):
        if isinstance(node, ast.Call):
            if any(k.arg == "timeout" for k in node.keywords):
                hits.append(f"{name}:{node.lineno}: call with timeout=")
            f = node.func
            if isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name) and \
                    (f.value.id, f.attr) in TIME_CALLS:
                hits.append(f"{name}:{node.lineno}: {f.value.id}.{f.attr}()")
        if isinstance(node, ast.arg) and node.arg == "timeout":
            hits.append(f"{name}:{node.lineno}: parameter timeout")
        if isinstance(node, ast.Attribute) and node.attr == "timeout" and \
                isinstance(node.value, ast.Attribute) and node.value.attr == "mark":
            hits.append(f"{name}:{node.lineno}: pytest timeout mark")
    return hits


def shell_seconds_limits(text: str, name: str = "<sh>") -> list[str]:
    return [f"{name}:{i}: {line.strip()}" for i, line in enumerate(text.splitlines(), 1)
            if not line.lstrip().startswith("#") and SHELL_TIMEOUT.search(line)]


def python_files():
    files = [p for tree in PY_TREES for p in sorted((REPO / tree).rglob("*.py"))]
    assert any(p.parts[-2] == "tests" for p in files) and any("agquar" in p.parts for p in files)
    return files


def test_no_run_is_limited_by_seconds_in_the_product_or_its_tests():
    hits = []
    for p in python_files():
        hits += seconds_limits(p.read_text(), str(p.relative_to(REPO)))
    for rel in SHELL_FILES:
        hits += shell_seconds_limits((REPO / rel).read_text(), rel)
    assert not hits, "limits by seconds (use a count: steps, points, iterations):\n" + \
        "\n".join(hits)


def test_the_scan_reads_this_file_and_the_runner_tests():
    names = {p.relative_to(REPO).as_posix() for p in python_files()}
    assert {"tests/test_guards.py", "tests/test_signoff_runners.py", "agquar/flow.py"} <= names


FLAGGED = {
    "subprocess": "subprocess.run(['ngspice', '-b', deck], timeout=120)\n",
    "communicate": "out, err = proc.communicate(timeout=5)\n",
    "parameter": "def run(deck, timeout=None):\n    pass\n",
    "keyword only": "def run(deck, *, timeout):\n    pass\n",
    "alarm": "import signal\nsignal.alarm(60)\n",
    "itimer": "import signal\nsignal.setitimer(signal.ITIMER_REAL, 1.0)\n",
    "mark": "import pytest\n@pytest.mark.timeout(60)\ndef test_x():\n    pass\n",
}
PASSED = {
    "count limit": "ngspice.run(deck, rundir, 'x', may_fail=())\nstop = 'stop after 1000'\n",
    "a word": "# no timeout here\nmsg = 'a timeout is not used'\n",
    "time measured": "import time\nt0 = time.monotonic()\n",
}
SHELL_FLAGGED = ["timeout 600 make test", "  x=$(timeout 5 ngspice -b a.cir)",
                 "pytest --timeout=60 tests", "make test; timeout 9 true"]
SHELL_PASSED = ["# timeout 600 make test", "echo 'no time limit'", "make test"]


@pytest.mark.parametrize("name", sorted(FLAGGED))
def test_the_scan_flags_a_limit_by_seconds(name):
    assert seconds_limits(FLAGGED[name]), FLAGGED[name]


@pytest.mark.parametrize("name", sorted(PASSED))
def test_the_scan_passes_counts_and_words(name):
    assert seconds_limits(PASSED[name]) == []


def test_the_shell_scan_flags_a_timeout_command():
    for line in SHELL_FLAGGED:
        assert shell_seconds_limits(line), line
    for line in SHELL_PASSED:
        assert shell_seconds_limits(line) == [], line


# ------------------------------------------------------------------ 2. set-up fails loudly
HIDDEN = re.compile(r"\|\|\s*true\b")


def test_no_failure_is_hidden_in_ci():
    """`cmd || true` would let a failed install or check pass set-up; the one `|| :` in
    .ci/setup belongs to grep, whose 'no line left' is no failure."""
    hits = [f"{rel}:{i}: {line.strip()}" for rel in SHELL_FILES
            for i, line in enumerate((REPO / rel).read_text().splitlines(), 1)
            if HIDDEN.search(line) and not line.lstrip().startswith("#")]
    assert not hits, "\n".join(hits)
    setup = (REPO / ".ci" / "setup").read_text()
    assert [l for l in setup.splitlines() if "|| :" in l] == \
        [l for l in setup.splitlines() if l.startswith("quiet() { grep -v")]


def setup_with(tmp_path, pip_exit: int, import_exit: int):
    """Run .ci/setup with a stand-in python3 first on PATH: `-m pip` exits pip_exit, `-c`
    (the import check) exits import_exit.  Nothing is installed."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "python3"
    exe.write_text("#!/bin/sh\n"
                   'if [ "$1 $2" = "-m pip" ]; then echo "ERROR: No matching distribution '
                   f'found for numpy"; exit {pip_exit}; fi\n'
                   f'if [ "$1" = "-c" ]; then echo "ModuleNotFoundError"; exit {import_exit}; fi\n'
                   "exit 0\n")
    exe.chmod(0o755)
    env = dict(os.environ, PATH=f"{bindir}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(REPO / ".ci" / "setup")], capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL, cwd=tmp_path)


def test_a_failed_pip_install_fails_setup(tmp_path):
    proc = setup_with(tmp_path, pip_exit=1, import_exit=0)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "setup: FAILED: pip could not install" in proc.stdout
    assert "No matching distribution" in proc.stdout             # pip's own words are shown


def test_a_package_that_does_not_import_fails_setup(tmp_path):
    proc = setup_with(tmp_path, pip_exit=0, import_exit=1)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "does not import" in proc.stdout


def test_setup_passes_on_the_install_and_import_steps_when_both_succeed(tmp_path):
    """The same stand-in with both steps succeeding gets past them (to the tool check, whose
    verdict depends on the machine)."""
    proc = setup_with(tmp_path, pip_exit=0, import_exit=0)
    assert "FAILED: pip" not in proc.stdout and "does not import" not in proc.stdout
