"""Hex ROM images: one word per line, in address order.

Format: UTF-8 text; each non-blank line holds one word as hex digits, at most ceil(word_bits/4)
of them counting leading zeros; '#' or '//' starts a comment.  A word is `outputs` cells of 2 bits
each, cell k in bits [2k+1:2k].  The two bits are the Gray code of the cell's level (00 -> level 0
= no transistor, 01 -> 1, 11 -> 2, 10 -> 3) so that a one-level slip costs one bit.  Address a
selects word line a // mux and column-select a % mux.
"""
import re
from dataclasses import dataclass
from pathlib import Path

GRAY_OF_LEVEL = (0b00, 0b01, 0b11, 0b10)
LEVEL_OF_GRAY = {g: lvl for lvl, g in enumerate(GRAY_OF_LEVEL)}
HEX_WORD = re.compile(r"^[0-9a-fA-F]+$")
# A 16x16 image with comments is a few KiB; the cap keeps a wrong file from being read whole.
MAX_IMAGE_BYTES = 1 << 20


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
# The product: 16 word lines x 16 bitlines, 2:1 column mux -> 32 words of 8 two-bit cells.
ARRAY16 = Geometry(rows=16, cols=16, mux=2)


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


def _lines(path):
    """Yield (line number, text), reading at most MAX_IMAGE_BYTES.  Bytes are decoded one line at
    a time so that a non-UTF-8 byte is reported with its line, not just its file offset."""
    try:
        fh = open(path, "rb")
    except OSError as e:
        raise ImageError(f"{path}: cannot read image: {e.strerror or e}") from None
    with fh:
        n, left = 0, MAX_IMAGE_BYTES
        while raw := fh.readline(left + 1):      # the +1 shows a file that runs past the cap
            n, left = n + 1, left - len(raw)
            if left < 0:
                raise ImageError(f"{path}:{n}: image larger than {MAX_IMAGE_BYTES} bytes")
            try:
                yield n, raw.decode("utf-8")
            except UnicodeDecodeError as e:
                raise ImageError(f"{path}:{n}: not UTF-8 text: byte 0x{raw[e.start]:02x} "
                                 f"at column {e.start + 1}") from None


def _word(tok, path, n, geometry):
    """The value of one hex word; ImageError (file:line) unless it fits the word exactly."""
    if not HEX_WORD.match(tok):
        raise ImageError(f"{path}:{n}: not a hex word: {tok!r}")
    digits = (geometry.word_bits + 3) // 4
    if len(tok) > digits:       # 00002 is not a 2-bit word even though its value fits
        raise ImageError(f"{path}:{n}: word {tok!r} has {len(tok)} hex digits; a "
                         f"{geometry.word_bits}-bit word has at most {digits} "
                         f"(leading zeros count)")
    value = int(tok, 16)
    if value >> geometry.word_bits:
        raise ImageError(f"{path}:{n}: word 0x{tok} does not fit {geometry.word_bits} bits "
                         f"(level out of range for {geometry.outputs} two-bit cells)")
    return value


def read_image(path, geometry=SPINE):
    """Parse and validate a whole image before anything is drawn or written."""
    path = Path(path)
    words, last_line = [], 0
    for n, text in _lines(path):
        tok = _strip(text)
        if not tok:
            continue
        last_line = n
        value = _word(tok, path, n, geometry)
        if len(words) == geometry.words:
            raise ImageError(f"{path}:{n}: too many words: the array holds {geometry.words}")
        words.append(value)
    if len(words) != geometry.words:
        raise ImageError(f"{path}:{last_line or 1}: {len(words)} words, the array holds "
                         f"{geometry.words} ({geometry.rows} rows x {geometry.mux} column selects)")
    return Image(str(path), geometry, tuple(words))


def read_or_clear(path, geometry, outputs):
    """read_image(path, geometry); on a bad image the generator's earlier `outputs` are deleted
    first (no earlier result may pass for this one) and the ImageError goes on."""
    try:
        return read_image(path, geometry)
    except ImageError:
        for old in outputs:
            Path(old).unlink(missing_ok=True)
        raise


def generator_main(build, description, argv=None):
    """The command line of a generator `build(image, rundir) -> (netlist, gds)`: exit 0 when
    written, 2 with a file:line message on a bad image."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("image")
    ap.add_argument("rundir")
    a = ap.parse_args(argv)
    try:
        sch, gds = build(a.image, a.rundir)
    except ImageError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {sch} and {gds}")
    return 0
