"""Hex image reader: good image levels, and bad input named by file and line, nothing written."""
from pathlib import Path

import pytest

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
])
def test_bad_image_names_file_and_line(name, line, words):
    with pytest.raises(ImageError) as e:
        read_image(CASES / name)
    assert f"{name}:{line}:" in str(e.value)
    assert words in str(e.value)


def test_missing_image_is_named(tmp_path):
    with pytest.raises(ImageError, match="nothere.hex"):
        read_image(tmp_path / "nothere.hex")
