#!/usr/bin/env python3
"""RST tables of the figures that `make crossed` printed, one table a bench, for doc/crossed_corners.rst.

Usage: make crossed | tee crossed.log; python3 doc/crossed_tables.py crossed.log ota settle levelshift
The tables in that document were made by this script from such a log."""

import re
import sys

CORNERS = ["ss_hot", "ff_cold", "tt_wcs", "tt_bcs", "fs_hot"]
LINE = re.compile(r"([a-z]+) ([a-z_]+): (.+)")


def read(path):
    """{bench: {corner: [(figure, value)]}} from the printed lines, in the order printed."""
    figures = {}
    for line in open(path):
        match = LINE.fullmatch(line.strip())
        if not match or match[2] not in CORNERS:
            continue
        pairs = [item.split("=", 1) for item in match[3].split(", ")]
        if any(len(pair) != 2 for pair in pairs):
            raise SystemExit(f"unparsed line: {line.strip()}")
        figures.setdefault(match[1], {})[match[2]] = [(key, value.replace("..", " to ")) for key, value in pairs]
    return figures


def table(per_corner):
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise SystemExit(f"no figures at {', '.join(missing)}")
    names = [key for key, _ in per_corner[CORNERS[0]]]
    values = {corner: dict(per_corner[corner]) for corner in CORNERS}
    rows = [["figure"] + CORNERS] + [[name] + [values[corner].get(name, "-") for corner in CORNERS]
                                     for name in names]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    figures = read(sys.argv[1])
    for bench in sys.argv[2:]:
        if bench not in figures:
            raise SystemExit(f"no figures of the {bench} bench in {sys.argv[1]}")
        print(table(figures[bench]))
        print()


if __name__ == "__main__":
    main()
