"""Hex image reader: good image levels, and bad input named by file and line, nothing written."""
from pathlib import Path

import pytest

from agquar.array import image as image_mod
from agquar.array import slice as slice_mod
from agquar.array.image import GRAY_OF_LEVEL, ImageError, read_image

CASES = Path(__file__).parent / "cases"


def test_spine_image_has_every_level_on_both_bitlines():
    img = read_image(CASES / "spine.hex")
    levels = img.levels()
    assert levels == [[0, 1], [2, 3], [3, 2], [1, 0]]
    for col in range(2):
        assert {levels[r][col] for r in range(4)} == {0, 1, 2, 3}


def test_gray_code_changes_one_bit_per_level_step():
    for a, b in zip(GRAY_OF_LEVEL, GRAY_OF_LEVEL[1:]):
        assert bin(a ^ b).count("1") == 1


@pytest.mark.parametrize("name, line, words", [
    ("bad_char.hex", 4, "not a hex word"),
    ("bad_level.hex", 5, "level out of range"),
    ("bad_long.hex", 9, "too many words"),
    ("bad_short.hex", 7, "7 words"),
    ("bad_digits.hex", 4, "has 2 hex digits; a 2-bit word has at most 1"),
    ("bad_utf8.hex", 6, "not UTF-8 text: byte 0xe9"),
])
def test_bad_image_names_file_and_line(name, line, words):
    with pytest.raises(ImageError) as e:
        read_image(CASES / name)
    assert f"{name}:{line}:" in str(e.value)
    assert words in str(e.value)


def test_missing_image_is_named(tmp_path):
    with pytest.raises(ImageError, match="nothere.hex"):
        read_image(tmp_path / "nothere.hex")


def test_oversized_image_stops_at_the_cap(monkeypatch):
    # the cap is lowered rather than a megabyte case file committed
    monkeypatch.setattr(image_mod, "MAX_IMAGE_BYTES", 200)
    with pytest.raises(ImageError, match=r"spine.hex:\d+: image larger than 200 bytes"):
        read_image(CASES / "spine.hex")


@pytest.mark.parametrize("bad", ["bad_digits.hex", "bad_utf8.hex"])
def test_bad_image_clears_a_stale_slice(bad, tmp_path):
    # stale files stand in for an earlier good build: no tool or kit is needed to check this
    for name in ("spine.gds", "spine.spice"):
        (tmp_path / name).write_text("stale")
    with pytest.raises(ImageError, match=bad):
        slice_mod.build(CASES / bad, tmp_path)
    assert list(tmp_path.iterdir()) == []
