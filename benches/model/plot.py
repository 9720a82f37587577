"""A small line plot written as PNG with NumPy and zlib alone, with tick labels in a 3 by 5 pixel font."""

import struct
import zlib

import numpy as np

FONT = {
    "0": ["111", "101", "101", "101", "111"], "1": ["010", "110", "010", "010", "111"],
    "2": ["111", "001", "111", "100", "111"], "3": ["111", "001", "111", "001", "111"],
    "4": ["101", "101", "111", "001", "001"], "5": ["111", "100", "111", "001", "111"],
    "6": ["111", "100", "111", "101", "111"], "7": ["111", "001", "010", "010", "010"],
    "8": ["111", "101", "111", "101", "111"], "9": ["111", "101", "111", "001", "111"],
    "-": ["000", "000", "111", "000", "000"], "+": ["000", "010", "111", "010", "000"],
}
BLACK = (0, 0, 0)


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour, size=1):
        height, width, _ = self.pixels.shape
        x, y = int(round(x)), int(round(y))
        self.pixels[max(0, y - size // 2):min(height, y + size // 2 + 1),
                    max(0, x - size // 2):min(width, x + size // 2 + 1)] = colour

    def line(self, start, end, colour, size=1, dash=0):
        length = max(abs(end[0] - start[0]), abs(end[1] - start[1]), 1)
        for step in range(int(length) + 1):
            if dash and (step // dash) % 2:
                continue
            fraction = step / length
            self.dot(start[0] + fraction * (end[0] - start[0]), start[1] + fraction * (end[1] - start[1]), colour, size)

    def text(self, x, y, words, colour=BLACK, scale=2):
        for index, character in enumerate(words):
            for row, bits in enumerate(FONT[character]):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        self.pixels[y + row * scale:y + (row + 1) * scale,
                                    x + (4 * index + column) * scale:x + (4 * index + column + 1) * scale] = colour

    def png(self, path):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

        with open(path, "wb") as stream:
            stream.write(b"\x89PNG\r\n\x1a\n")
            stream.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)))
            stream.write(chunk(b"IDAT", zlib.compress(raw, 9)))
            stream.write(chunk(b"IEND", b""))


def plot(path, x_range, y_range, x_step, y_step, curves, lines=(), size=(480, 360)):
    """curves: (x values, y values, colour) drawn with markers; lines: ((x0, y0), (x1, y1), colour) dashed."""
    width, height = size
    left, right, top, bottom = 50, 15, 15, 30
    canvas = Canvas(width, height)

    def at(x, y):
        return (left + (x - x_range[0]) / (x_range[1] - x_range[0]) * (width - left - right),
                height - bottom - (y - y_range[0]) / (y_range[1] - y_range[0]) * (height - top - bottom))

    # grid and tick labels
    for x in np.arange(x_range[0], x_range[1] + 1e-9, x_step):
        canvas.line(at(x, y_range[0]), at(x, y_range[1]), (225, 225, 225))
        label = f"{x:.0f}"
        canvas.text(int(at(x, y_range[0])[0]) - 4 * len(label), height - bottom + 8, label)
    for y in np.arange(y_range[0], y_range[1] + 1e-9, y_step):
        canvas.line(at(x_range[0], y), at(x_range[1], y), (225, 225, 225))
        label = f"{y:.0f}"
        canvas.text(left - 8 * len(label) - 6, int(at(x_range[0], y)[1]) - 5, label)
    corners = [at(x_range[0], y_range[0]), at(x_range[1], y_range[0]), at(x_range[1], y_range[1]), at(x_range[0], y_range[1])]
    for start, end in zip(corners, corners[1:] + corners[:1]):
        canvas.line(start, end, BLACK)

    # curves clipped to the axes
    def inside(x, y):
        return x_range[0] <= x <= x_range[1] and y_range[0] <= y <= y_range[1]

    for start, end, colour in lines:
        steps = 200
        for index in range(steps):
            x0 = start[0] + (end[0] - start[0]) * index / steps
            y0 = start[1] + (end[1] - start[1]) * index / steps
            x1 = start[0] + (end[0] - start[0]) * (index + 1) / steps
            y1 = start[1] + (end[1] - start[1]) * (index + 1) / steps
            if inside(x0, y0) and inside(x1, y1) and index % 2 == 0:
                canvas.line(at(x0, y0), at(x1, y1), colour)
    for xs, ys, colour in curves:
        kept = [(x, y) for x, y in zip(xs, ys) if inside(x, y)]
        for (x0, y0), (x1, y1) in zip(kept, kept[1:]):
            canvas.line(at(x0, y0), at(x1, y1), colour, size=2)
        for x, y in kept:
            canvas.dot(*at(x, y), colour, size=6)
    canvas.png(path)
