"""Hex ROM images: one word per line, in address order.

Format: each non-blank line holds one word as hex digits; '#' or '//' starts a comment.  A word is
`outputs` cells of 2 bits each, cell k in bits [2k+1:2k].  The two bits are the Gray code of the
cell's level (00 -> level 0 = no transistor, 01 -> 1, 11 -> 2, 10 -> 3) so that a one-level slip
costs one bit.  Address a selects word line a // mux and column-select a % mux.
"""
import re
from dataclasses import dataclass
from pathlib import Path

GRAY_OF_LEVEL = (0b00, 0b01, 0b11, 0b10)
LEVEL_OF_GRAY = {g: lvl for lvl, g in enumerate(GRAY_OF_LEVEL)}
HEX_WORD = re.compile(r"^[0-9a-fA-F]+$")


class ImageError(ValueError):
    """A bad image: the message names the file and the line."""


@dataclass(frozen=True)
class Geometry:
    rows: int       # word lines
    cols: int       # bitlines
    mux: int        # bitlines per output

    @property
    def outputs(self):
        return self.cols // self.mux

    @property
    def words(self):
        return self.rows * self.mux

    @property
    def word_bits(self):
        return 2 * self.outputs


SPINE = Geometry(rows=4, cols=2, mux=2)


@dataclass(frozen=True)
class Image:
    path: str
    geometry: Geometry
    words: tuple            # word values in address order

    def level(self, row, col):
        """Level (0..3) stored at word line `row`, bitline `col`."""
        g = self.geometry
        out, sel = divmod(col, g.mux)
        word = self.words[row * g.mux + sel]
        return LEVEL_OF_GRAY[(word >> (2 * out)) & 0b11]

    def levels(self):
        g = self.geometry
        return [[self.level(r, c) for c in range(g.cols)] for r in range(g.rows)]


def _strip(line):
    return line.split("#", 1)[0].split("//", 1)[0].strip()


def read_image(path, geometry=SPINE):
    """Parse and validate a whole image before anything is drawn or written."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ImageError(f"{path}: cannot read image: {e}") from None
    words, last_line = [], 0
    max_word = (1 << geometry.word_bits) - 1
    for n, raw in enumerate(text.splitlines(), start=1):
        tok = _strip(raw)
        if not tok:
            continue
        last_line = n
        if not HEX_WORD.match(tok):
            raise ImageError(f"{path}:{n}: not a hex word: {raw.strip()!r}")
        value = int(tok, 16)
        if value > max_word:
            raise ImageError(f"{path}:{n}: word 0x{tok} does not fit {geometry.word_bits} bits "
                             f"(level out of range for {geometry.outputs} two-bit cells)")
        if len(words) == geometry.words:
            raise ImageError(f"{path}:{n}: too many words: the array holds {geometry.words}")
        words.append(value)
    if len(words) != geometry.words:
        raise ImageError(f"{path}:{last_line or 1}: {len(words)} words, the array holds "
                         f"{geometry.words} ({geometry.rows} rows x {geometry.mux} column selects)")
    return Image(str(path), geometry, tuple(words))
