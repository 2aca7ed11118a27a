"""Simple reStructuredText tables"""

import re


def table_rows(lines):
    """Rows of the first simple table in some lines, split at its column borders, keyed by header."""
    borders = [number for number, line in enumerate(lines) if line and set(line) <= {"=", " "}]
    starts = [match.start() for match in re.finditer("=+", lines[borders[0]])] + [None]

    def cut(line):
        return [line[start:end].strip() for start, end in zip(starts, starts[1:])]

    header = cut(lines[borders[0] + 1])
    return [dict(zip(header, cut(line))) for line in lines[borders[1] + 1:borders[2]]]
