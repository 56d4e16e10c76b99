"""Each reduction of the cross-check, turned the wrong way by a patch, fails its unit tests.

A mutant is a patch (tests/xcheck_mutants/<name>.patch) that swaps one min for a max (or counts
the first seed alone) in a copy of agquar/benches/xcheck/run.py; tests/test_xcheck_rules.py,
run on that copy, must fail, and on the unpatched copy it must pass.  The patches are deliberate
test bugs: they are applied to copies only, never to the product.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
MUTANTS = REPO / "tests" / "xcheck_mutants"
TARGET = "agquar/benches/xcheck/run.py"


def apply_patch(tree, patch):
    """Apply the one hunk of `patch` to the copy at `tree`: its old lines must occur exactly once
    in the target (no offset guessing: a patch that no longer fits fails here)."""
    lines = patch.read_text().splitlines()
    k = lines.index(f"--- a/{TARGET}")
    assert lines[k + 1] == f"+++ b/{TARGET}", patch.name
    hunk = [l for l in lines[k + 3:] if l[:1] in (" ", "-", "+")]
    assert lines[k + 2].startswith("@@ ") and hunk, patch.name
    old = "\n".join(l[1:] for l in hunk if l[0] in " -") + "\n"
    new = "\n".join(l[1:] for l in hunk if l[0] in " +") + "\n"
    f = tree / TARGET
    src = f.read_text()
    assert src.count(old) == 1, (patch.name, src.count(old))
    f.write_text(src.replace(old, new))


def tree_copy(dst, patch=None):
    """agquar/ and the rule tests (with the image they read) copied to dst, `patch` applied."""
    shutil.copytree(REPO / "agquar", dst / "agquar",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(REPO / "tests" / "cases", dst / "tests" / "cases")
    shutil.copy(REPO / "tests" / "test_xcheck_rules.py", dst / "tests" / "test_xcheck_rules.py")
    if patch is not None:
        apply_patch(dst, patch)
    return dst


def rule_tests(tree):
    """(exit status, last line) of tests/test_xcheck_rules.py run on the copy at `tree`."""
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/test_xcheck_rules.py"], cwd=tree, capture_output=True, text=True,
                       env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tree),
                            "HOME": str(tree)}, stdin=subprocess.DEVNULL)
    return p.returncode, (p.stdout.strip().splitlines() or [""])[-1]


PATCHES = sorted(MUTANTS.glob("*.patch"))


def test_every_patch_says_it_is_a_test_bug():
    assert len(PATCHES) >= 11
    for p in PATCHES:
        assert p.read_text().startswith("Deliberate test bug"), p.name


def test_the_unpatched_copy_passes(tmp_path):
    code, last = rule_tests(tree_copy(tmp_path / "tree"))
    assert code == 0 and "passed" in last, last


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_mutant_fails_the_rule_tests(patch, tmp_path):
    tree = tree_copy(tmp_path / "tree", patch)
    assert "# test bug" in (tree / TARGET).read_text()
    code, last = rule_tests(tree)
    assert code == 1 and "failed" in last, (patch.stem, code, last)
