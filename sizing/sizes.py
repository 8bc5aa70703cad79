"""Size files: one name and one value a line, '#' starts a comment line."""
import re

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class SizesError(Exception):
    pass


def parse(text, source="sizes"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split()
        if len(words) != 2 or not NAME.match(words[0]):
            raise SizesError(f"{source}:{number}: expected 'name value', got '{stripped}'")
        name, value = words
        if name in values:
            raise SizesError(f"{source}:{number}: {name} given twice")
        values[name] = float(value) if NUMBER.match(value) else value
    return values


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return parse(handle.read(), path)
    except OSError as problem:
        raise SizesError(f"{path}: {problem.strerror}") from problem


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write(path, values, heading):
    lines = [f"# {line}" for line in heading.splitlines()]
    width = max(len(name) for name in values)
    for name, value in values.items():
        if not NAME.match(name):
            raise SizesError(f"bad size name '{name}'")
        lines.append(f"{name:<{width}} {format_value(value)}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
