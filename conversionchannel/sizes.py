"""Writing device sizes from a sizing script into a hand-written circuit file.

Each device line keeps its nodes, model and comment; only the named parameters change."""

import re
import sys
from pathlib import Path


def fmt(value):
    return f"{value:.3g}" if isinstance(value, float) else str(value)


def apply(text, sizes):
    """TEXT with the parameters of each device in SIZES replaced, {device: {param: value in um or count}}."""
    lines = text.split("\n")
    missing = set(sizes)
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in sizes:
            continue
        body, comment = (line.split(";", 1) + [None])[:2] if ";" in line else (line, None)
        for name, value in sizes[words[0]].items():
            unit = "u" if name in ("w", "l") else ""
            pattern = rf"(?<=\s){name}=\S+"
            if not re.search(pattern, body):
                raise ValueError(f"device {words[0]} has no parameter {name}")
            body = re.sub(pattern, f"{name}={fmt(value)}{unit}", body)
        lines[index] = body if comment is None else f"{body.rstrip()} ;{comment}"
        missing.discard(words[0])
    if missing:
        raise ValueError(f"devices not found in the circuit: {', '.join(sorted(missing))}")
    return "\n".join(lines)


def write(path, sizes, argv=None):
    """Write SIZES into PATH, or with --check only report whether the file already holds them."""
    argv = sys.argv[1:] if argv is None else argv
    path = Path(path)
    old = path.read_text()
    new = apply(old, sizes)
    if "--check" in argv:
        if new != old:
            sys.exit(f"{path} does not hold the sizes that its sizing script gives")
        print(f"{path}: sizes agree")
        return
    path.write_text(new)
    print(f"{path}: sizes written")
