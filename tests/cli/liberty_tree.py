# A small Liberty reader for the tests: groups, simple and complex attributes, and table lookup

import functools
import re
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    """One Liberty group: its type and arguments, simple attributes, complex attributes, children."""

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def only(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise ValueError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name}")
        return found[0]


def parse(text, source="Liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise ValueError(f"{source}: ends inside a group")
        token = tokens[position]
        if expected is not None and token != expected:
            raise ValueError(f"{source}: '{expected}' expected at token {position}, found '{token}'")
        position += 1
        return token

    def body(group):
        while position < len(tokens) and tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take(":")
                group.attrs[name] = take().strip('"')
                take(";")
                continue
            take("(")
            args = []
            while tokens[position] != ")":
                token = take()
                if token != ",":
                    args.append(token.strip('"'))
            take(")")
            if position < len(tokens) and tokens[position] == "{":
                take("{")
                child = Group(name, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                if position < len(tokens) and tokens[position] == ";":
                    take(";")
                group.complex[name] = args
        return group

    top = body(Group("file", []))
    if position != len(tokens) or len(top.groups) != 1:
        raise ValueError(f"{source}: not one library group")
    return top.groups[0]


@functools.cache
def library(path):
    return parse(Path(path).read_text(), str(path))


def numbers(text):
    return [float(word) for word in text.split(",")]


def table(library_group, group):
    """(variable_1, variable_2, index_1, index_2, values) of a table group, its variables from the template."""
    template = library_group.only("lu_table_template", group.args[0])
    values = np.array([numbers(row) for row in group.complex["values"]])
    index_1 = numbers(group.complex["index_1"][0])
    index_2 = numbers(group.complex["index_2"][0])
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"{group.kind} table of shape {values.shape} on a {len(index_1)} by {len(index_2)} index")
    return template.attrs["variable_1"], template.attrs["variable_2"], index_1, index_2, values


def lower(index, x):
    """First index of the segment a lookup at x interpolates on."""
    return int(np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2))


def bilinear(index_1, index_2, values, x, y):
    """Liberty lookup: bilinear inside the table and linear past its edges."""
    index_1, index_2, values = (np.asarray(item, dtype=float) for item in (index_1, index_2, values))
    i = lower(index_1, x)
    j = lower(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float(np.array([1 - u, u]) @ values[i:i + 2, j:j + 2] @ np.array([1 - v, v]))


def lookup(library_group, timing, kind, **variables):
    """One table of a timing group, looked up at the named template variables."""
    variable_1, variable_2, index_1, index_2, values = table(library_group, timing.only(kind))
    return bilinear(index_1, index_2, values, variables[variable_1], variables[variable_2])


def output_pin(library_group, cell):
    """The name of the one output pin of cell."""
    pins = [pin for pin in library_group.only("cell", cell).children("pin") if pin.attrs.get("direction") == "output"]
    if len(pins) != 1:
        raise ValueError(f"{cell} has {len(pins)} output pins")
    return pins[0].args[0]


def timing(library_group, cell, pin, related, types=("combinational",)):
    """The one timing group of pin in cell from related whose timing_type is one of types."""
    groups = [group for group in library_group.only("cell", cell).only("pin", pin).children("timing")
              if group.attrs.get("related_pin") == related
              and group.attrs.get("timing_type", "combinational") in types]
    if len(groups) != 1:
        raise ValueError(f"{cell}/{pin} has {len(groups)} timing groups from {related} of types {types}")
    return groups[0]
