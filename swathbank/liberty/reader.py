"""A small Liberty reader: groups, simple and complex attributes, comments and line joins."""

import re
from dataclasses import dataclass, field

from swathbank.spice import StudyError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise StudyError(f"{self.kind} {' '.join(self.names)}: {len(found)} groups {label}, not one")
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise StudyError(f"{self.kind} {' '.join(self.names)}: no attribute {name}")
        return self.attributes[name]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                return
            line = text.count("\n", 0, position) + 1
            raise StudyError(f"line {line}: cannot read {rest[:30]!r}")
        position = match.end()
        comment, string, mark, join, word = match.groups()
        if comment or join:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise StudyError("the Liberty text ends early")
        kind, value = stream[position]
        if expected is not None and value != expected:
            raise StudyError(f"expected {expected!r}, found {value!r}")
        position += 1
        return kind, value

    def arguments():
        take("(")
        values = []
        while stream[position][1] != ")":
            kind, value = take()
            if kind == "mark" and value != ",":
                raise StudyError(f"unexpected {value!r} in a list")
            if value != ",":
                values.append(value)
        take(")")
        return values

    def group(kind, names):
        result = Group(kind, names)
        take("{")
        while True:
            if position >= len(stream):
                raise StudyError(f"group {kind} is not closed")
            if stream[position][1] == "}":
                take("}")
                return result
            _, name = take()
            if stream[position][1] == ":":
                take(":")
                _, value = take()
                take(";")
                result.attributes[name] = value
            elif stream[position][1] == "(":
                values = arguments()
                if position < len(stream) and stream[position][1] == "{":
                    result.groups.append(group(name, values))
                else:
                    if position < len(stream) and stream[position][1] == ";":
                        take(";")
                    result.attributes.setdefault(name, values)
            else:
                raise StudyError(f"unexpected {stream[position][1]!r} after {name!r}")

    _, kind = take()
    top = group(kind, arguments())
    if position != len(stream):
        raise StudyError("text follows the library group")
    return top


def timing(cell, pin, related=None, timing_type=None):
    """The one timing group of a cell's pin from a related pin and of a timing type, where given."""
    found = [group for group in cell.one("pin", pin).find("timing")
             if (related is None or group.value("related_pin") == related)
             and (timing_type is None or group.attributes.get("timing_type") == timing_type)]
    if len(found) != 1:
        raise StudyError(f"{' '.join(cell.names)} {pin}: {len(found)} {timing_type or 'timing'} groups "
                         f"from {related or 'any pin'}, not one")
    return found[0]


def table(group):
    """Rows of a table group's values."""
    rows = group.value("values")
    try:
        return [[float(number) for number in row.split(",")] for row in rows]
    except ValueError:
        raise StudyError(f"{group.kind} {' '.join(group.names)}: cannot read the values {rows!r}") from None
