"""A small PNG writer with a 3 by 5 pixel font, since no plotting package is installed."""
import struct
import zlib

FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    "/": "001001010100100", "(": "010100100100010", ")": "010001001001010", "_": "000000000000111",
    " ": "000000000000000", "a": "000011101101011", "d": "001001111101111", "e": "000111111100111",
    "f": "011100110100100", "g": "000111101111001", "i": "010000010010010", "l": "110010010010111",
    "m": "000101111101101", "n": "000110101101101", "p": "000111101111100", "r": "000111100100100",
    "s": "000111110011111", "t": "010111010010011", "u": "000101101101111", "v": "000101101101010",
    "w": "000101101111101", "x": "000101010101101",
    "A": "010101111101101", "D": "110101101101110", "I": "111010010010111", "L": "100100100100111",
    "V": "101101101101010", "W": "101101101111101",
}


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = bytearray([255] * (width * height * 3))

    def dot(self, x, y, colour):
        if 0 <= x < self.width and 0 <= y < self.height:
            offset = 3 * (y * self.width + x)
            self.pixels[offset:offset + 3] = bytes(colour)

    def line(self, x0, y0, x1, y1, colour):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for k in range(steps + 1):
            self.dot(round(x0 + (x1 - x0) * k / steps), round(y0 + (y1 - y0) * k / steps), colour)

    def text(self, x, y, string, colour=(0, 0, 0), scale=2, font=None):
        font = font or FONT
        for character in string:
            glyph = font.get(character, font[" "])
            for index, bit in enumerate(glyph):
                if bit == "1":
                    for dx in range(scale):
                        for dy in range(scale):
                            self.dot(x + (index % 3) * scale + dx, y + (index // 3) * scale + dy, colour)
            x += 4 * scale

    def save(self, path, comment):
        raw = b"".join(b"\x00" + bytes(self.pixels[3 * y * self.width:3 * (y + 1) * self.width])
                       for y in range(self.height))

        def chunk(kind, data):
            return (struct.pack(">I", len(data)) + kind + data
                    + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))

        with open(path, "wb") as image:
            image.write(b"\x89PNG\r\n\x1a\n")
            image.write(chunk(b"IHDR", struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)))
            image.write(chunk(b"tEXt", b"Comment\x00" + comment.encode()))
            image.write(chunk(b"IDAT", zlib.compress(raw, 9)))
            image.write(chunk(b"IEND", b""))
