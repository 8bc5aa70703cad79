"""Size files: one name and one value a line, '#' starts a comment line."""
import math
import re

# gintar/sizes.tcl reads the same lines with the same two patterns
LINE = re.compile(r"([a-z][a-z0-9_]*)[ \t]+([A-Za-z0-9_.+-]+)\Z")
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
NUMBER = re.compile(r"[-+]?(?:0|[1-9]\d*)?(?:\.\d*)?(?:[eE][-+]?\d+)?\Z")
WORD = re.compile(r"[A-Za-z][A-Za-z0-9_.+-]*\Z")


class SizesError(Exception):
    pass


def parse(text, source="sizes"):
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip(" \t\r")
        if not stripped or stripped.startswith("#"):
            continue
        found = LINE.match(stripped)
        if not found:
            raise SizesError(f"{source}:{number}: expected 'name value', got {stripped!r}")
        name, value = found.groups()
        if name in values:
            raise SizesError(f"{source}:{number}: {name} given twice")
        values[name] = number_or_word(value, f"{source}:{number}: {name}")
    return values


def number_or_word(value, where):
    """A decimal number or a word that starts with a letter; anything else is refused."""
    if NUMBER.match(value) and any(character.isdigit() for character in value):
        number = float(value)
        if not math.isfinite(number):
            raise SizesError(f"{where}: {value} is not a finite number")
        return number
    if WORD.match(value):
        return value
    raise SizesError(f"{where}: {value!r} is neither a decimal number nor a word")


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
        read_back = number_or_word(format_value(value), name)
        if isinstance(value, float):
            if not isinstance(read_back, float) or abs(read_back - value) > 1e-5 * abs(value):
                raise SizesError(f"{name}: {value!r} would not read back")
        elif read_back != value:
            raise SizesError(f"{name}: {value!r} would not read back")
        lines.append(f"{name:<{width}} {format_value(value)}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
