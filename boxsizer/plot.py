# Small PNG charts

import math
import struct
import zlib

import numpy as np

# Palette: five fixed colours, then one for each series
PALETTE = [
    (255, 255, 255), (0, 0, 0), (215, 215, 215), (200, 0, 0), (110, 110, 110),
    (31, 119, 180), (255, 127, 14), (44, 160, 44), (148, 103, 189), (140, 86, 75), (227, 119, 194),
    (188, 189, 34), (23, 190, 207), (0, 0, 128), (128, 128, 0), (0, 100, 60),
]
WHITE, BLACK, GRID, LIMIT, GRAY = 0, 1, 2, 3, 4
SERIES = list(range(5, len(PALETTE)))

# Glyphs of 5 by 7 pixels, one row a number, the leftmost pixel in bit 4. Letters with a
# descender have two rows more, which hang below the line.
FONT = {
    " ": (0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00), "!": (0x04, 0x04, 0x04, 0x04, 0x00, 0x00, 0x04),
    "%": (0x18, 0x19, 0x02, 0x04, 0x08, 0x13, 0x03), "(": (0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02),
    ")": (0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08), "+": (0x00, 0x04, 0x04, 0x1F, 0x04, 0x04, 0x00),
    ",": (0x00, 0x00, 0x00, 0x00, 0x0C, 0x04, 0x08), "-": (0x00, 0x00, 0x00, 0x1F, 0x00, 0x00, 0x00),
    ".": (0x00, 0x00, 0x00, 0x00, 0x00, 0x0C, 0x0C), "/": (0x00, 0x01, 0x02, 0x04, 0x08, 0x10, 0x00),
    ":": (0x00, 0x0C, 0x0C, 0x00, 0x0C, 0x0C, 0x00), "=": (0x00, 0x00, 0x1F, 0x00, 0x1F, 0x00, 0x00),
    "_": (0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x1F),
    "0": (0x0E, 0x11, 0x13, 0x15, 0x19, 0x11, 0x0E), "1": (0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "2": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F), "3": (0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E),
    "4": (0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02), "5": (0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E),
    "6": (0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E), "7": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08),
    "8": (0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E), "9": (0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C),
    "A": (0x0E, 0x11, 0x11, 0x11, 0x1F, 0x11, 0x11), "B": (0x1E, 0x11, 0x11, 0x1E, 0x11, 0x11, 0x1E),
    "C": (0x0E, 0x11, 0x10, 0x10, 0x10, 0x11, 0x0E), "D": (0x1C, 0x12, 0x11, 0x11, 0x11, 0x12, 0x1C),
    "E": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x1F), "F": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x10),
    "G": (0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F), "H": (0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11),
    "I": (0x0E, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E), "J": (0x07, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "K": (0x11, 0x12, 0x14, 0x18, 0x14, 0x12, 0x11), "L": (0x10, 0x10, 0x10, 0x10, 0x10, 0x10, 0x1F),
    "M": (0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11), "N": (0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11),
    "O": (0x0E, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "P": (0x1E, 0x11, 0x11, 0x1E, 0x10, 0x10, 0x10),
    "Q": (0x0E, 0x11, 0x11, 0x11, 0x15, 0x12, 0x0D), "R": (0x1E, 0x11, 0x11, 0x1E, 0x14, 0x12, 0x11),
    "S": (0x0F, 0x10, 0x10, 0x0E, 0x01, 0x01, 0x1E), "T": (0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "U": (0x11, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "V": (0x11, 0x11, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "W": (0x11, 0x11, 0x11, 0x15, 0x15, 0x15, 0x0A), "X": (0x11, 0x11, 0x0A, 0x04, 0x0A, 0x11, 0x11),
    "Y": (0x11, 0x11, 0x11, 0x0A, 0x04, 0x04, 0x04), "Z": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x10, 0x1F),
    "a": (0x00, 0x00, 0x0E, 0x01, 0x0F, 0x11, 0x0F), "b": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x1E),
    "c": (0x00, 0x00, 0x0E, 0x10, 0x10, 0x11, 0x0E), "d": (0x01, 0x01, 0x0D, 0x13, 0x11, 0x11, 0x0F),
    "e": (0x00, 0x00, 0x0E, 0x11, 0x1F, 0x10, 0x0E), "f": (0x06, 0x09, 0x08, 0x1C, 0x08, 0x08, 0x08),
    "g": (0x00, 0x00, 0x0F, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x0E), "h": (0x10, 0x10, 0x16, 0x19, 0x11, 0x11, 0x11),
    "i": (0x04, 0x00, 0x0C, 0x04, 0x04, 0x04, 0x0E), "j": (0x02, 0x00, 0x06, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "k": (0x10, 0x10, 0x12, 0x14, 0x18, 0x14, 0x12), "l": (0x0C, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "m": (0x00, 0x00, 0x1A, 0x15, 0x15, 0x11, 0x11), "n": (0x00, 0x00, 0x16, 0x19, 0x11, 0x11, 0x11),
    "o": (0x00, 0x00, 0x0E, 0x11, 0x11, 0x11, 0x0E), "p": (0x00, 0x00, 0x1E, 0x11, 0x11, 0x11, 0x1E, 0x10, 0x10),
    "q": (0x00, 0x00, 0x0F, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x01), "r": (0x00, 0x00, 0x16, 0x19, 0x10, 0x10, 0x10),
    "s": (0x00, 0x00, 0x0E, 0x10, 0x0E, 0x01, 0x1E), "t": (0x08, 0x08, 0x1C, 0x08, 0x08, 0x09, 0x06),
    "u": (0x00, 0x00, 0x11, 0x11, 0x11, 0x13, 0x0D), "v": (0x00, 0x00, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "w": (0x00, 0x00, 0x11, 0x11, 0x15, 0x15, 0x0A), "x": (0x00, 0x00, 0x11, 0x0A, 0x04, 0x0A, 0x11),
    "y": (0x00, 0x00, 0x11, 0x11, 0x11, 0x11, 0x0F, 0x01, 0x0E), "z": (0x00, 0x00, 0x1F, 0x02, 0x04, 0x08, 0x1F),
}
SCALE = 2
ADVANCE = 6 * SCALE
HEIGHT = 7 * SCALE


def glyph(character):
    if character not in FONT:
        raise ValueError(f"the chart font has no glyph for {character!r}")
    rows = FONT[character] + (0,) * (9 - len(FONT[character]))
    bits = np.array([[(row >> (4 - column)) & 1 for column in range(5)] for row in rows], dtype=bool)
    return np.kron(bits, np.ones((SCALE, SCALE), dtype=bool))


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width), WHITE, dtype=np.uint8)

    def text(self, x, y, words, color=BLACK, align="left", vertical=False):
        """Draw words with (x, y) at the top of the line, or at its right end going up when vertical."""
        width = ADVANCE * len(words)
        if not vertical:
            left = {"left": x, "center": x - width // 2, "right": x - width}[align]
            for index, character in enumerate(words):
                self.stamp(glyph(character), left + index * ADVANCE, y, color)
            return
        bottom = {"left": y, "center": y + width // 2, "right": y + width}[align]
        for index, character in enumerate(words):
            self.stamp(np.rot90(glyph(character)), x, bottom - (index + 1) * ADVANCE + SCALE, color)

    def stamp(self, mask, left, top, color):
        height, width = self.pixels.shape
        rows, columns = np.nonzero(mask)
        rows, columns = rows + top, columns + left
        inside = (rows >= 0) & (rows < height) & (columns >= 0) & (columns < width)
        self.pixels[rows[inside], columns[inside]] = color

    def segment(self, start, end, color, width=2, dash=0, clip=None):
        (x0, y0), (x1, y1) = start, end
        length = math.hypot(x1 - x0, y1 - y0)
        steps = max(2, int(length * 2) + 1)
        along = np.linspace(0.0, 1.0, steps)
        xs, ys = x0 + along * (x1 - x0), y0 + along * (y1 - y0)
        if dash:
            keep = (along * length // dash) % 2 == 0
            xs, ys = xs[keep], ys[keep]
        self.plot_points(xs, ys, color, width, clip)

    def plot_points(self, xs, ys, color, width, clip=None):
        height, total = self.pixels.shape
        left, top, right, bottom = clip or (0, 0, total - 1, height - 1)
        offsets = range(-(width // 2), width - width // 2)
        for dx in offsets:
            for dy in offsets:
                columns = np.rint(np.asarray(xs) + dx).astype(int)
                rows = np.rint(np.asarray(ys) + dy).astype(int)
                inside = (columns >= left) & (columns <= right) & (rows >= top) & (rows <= bottom)
                self.pixels[rows[inside], columns[inside]] = color

    def png(self):
        height, width = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

        header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
        palette = b"".join(bytes(colour) for colour in PALETTE)
        return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette) \
            + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


class Chart:
    """One set of axes on a canvas, inside box (left, top, right, bottom) in pixels."""

    def __init__(self, canvas, box, x_range, y_range, log_x=False):
        self.canvas, self.box, self.log_x = canvas, box, log_x
        self.x_range = tuple(math.log10(value) for value in x_range) if log_x else x_range
        self.y_range = y_range

    def px(self, x):
        x = np.log10(x) if self.log_x else np.asarray(x, dtype=float)
        left, _, right, _ = self.box
        low, high = self.x_range
        return left + (x - low) / (high - low) * (right - left)

    def py(self, y):
        _, top, _, bottom = self.box
        low, high = self.y_range
        return bottom - (np.asarray(y, dtype=float) - low) / (high - low) * (bottom - top)

    def axes(self, x_ticks, y_ticks, x_label, y_label, x_names=None):
        """Draw grid, frame, tick labels and axis labels; x_names puts a vertical name at each x tick."""
        left, top, right, bottom = self.box
        canvas = self.canvas
        for x in x_ticks:
            canvas.segment((self.px(x), top), (self.px(x), bottom), GRID, 1)
        for y in y_ticks:
            canvas.segment((left, self.py(y)), (right, self.py(y)), GRID, 1)
        for corner_a, corner_b in (((left, top), (right, top)), ((right, top), (right, bottom)),
                                   ((right, bottom), (left, bottom)), ((left, bottom), (left, top))):
            canvas.segment(corner_a, corner_b, BLACK, 2)

        # Label the ticks
        if x_names:
            for x, name in zip(x_ticks, x_names):
                canvas.text(int(self.px(x)) - HEIGHT // 2, bottom + 8, name, vertical=True, align="right")
        else:
            for x in x_ticks:
                canvas.text(int(self.px(x)), bottom + 8, prefixed(x) if self.log_x else tick_text(x), align="center")
        for y in y_ticks:
            canvas.text(left - 8, int(self.py(y)) - HEIGHT // 2, tick_text(y), align="right")

        # Label the axes
        below = bottom + 8 + (max(len(name) for name in x_names) * ADVANCE if x_names else HEIGHT) + 10
        canvas.text((left + right) // 2, below, x_label, align="center")
        widest = max(len(tick_text(y)) for y in y_ticks) * ADVANCE
        canvas.text(left - widest - 16 - HEIGHT, (top + bottom) // 2, y_label, vertical=True, align="center")

    def line(self, xs, ys, color, width=2, dash=0):
        xs, ys = self.px(xs), self.py(ys)
        for index in range(len(xs) - 1):
            self.canvas.segment((xs[index], ys[index]), (xs[index + 1], ys[index + 1]), color, width, dash, self.box)

    def points(self, xs, ys, color, size=5):
        self.canvas.plot_points(self.px(xs), self.py(ys), color, size, self.box)

    def limit(self, y, text):
        self.line(self.x_range_data(), [y, y], LIMIT, 2, dash=8)
        left, top, right, _ = self.box
        self.canvas.text(right - 6, int(self.py(y)) - HEIGHT - 4, text, LIMIT, align="right")

    def x_range_data(self):
        low, high = self.x_range
        return [10**low, 10**high] if self.log_x else [low, high]

    def legend(self, entries, left, top):
        for index, (name, color) in enumerate(entries):
            y = top + index * (HEIGHT + 8)
            self.canvas.segment((left, y + HEIGHT // 2), (left + 24, y + HEIGHT // 2), color, 3)
            self.canvas.text(left + 32, y, name)


def tick_text(value):
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        exponent = math.floor(math.log10(abs(value)) + 1e-9)
        mantissa = value / 10**exponent
        return (f"{mantissa:g}e{exponent}" if abs(mantissa - 1) > 1e-9 else f"1e{exponent}")
    return f"{value:.6g}"


def prefixed(value):
    """1000 as 1k, 1e6 as 1M, for the decades of a log axis."""
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= factor:
            return f"{value / factor:g}{prefix}"
    return f"{value:g}"


def ticks(low, high, count=6):
    """Round tick values from low to high, about count of them, and the range they span."""
    if high <= low:
        spread = abs(low) * 0.05 or 1.0
        low, high = low - spread, high + spread
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw)
    first, last = math.floor(low / step), math.ceil(high / step)
    values = [round(index * step, 12) for index in range(first, last + 1)]
    return values, (values[0], values[-1])


def decades(low, high):
    """Powers of ten from the one at or below low to the one at or above high."""
    first, last = math.floor(math.log10(low) + 1e-9), math.ceil(math.log10(high) - 1e-9)
    return [10.0**power for power in range(first, last + 1)]
