# Bench figures and cell descriptions, shared by the command-line tests

import re
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+(\.\d+)?)$")


def figures(stdout, names, integers=()):
    """The 'name = value' lines of a bench's stdout, which must hold exactly these names. Only the
    names in integers may print a whole number without a decimal point."""
    lines = stdout.splitlines()
    matches = [FIGURE_LINE.match(line) for line in lines]
    assert all(matches), f"unparsed figure lines: {stdout!r}"
    assert all(m[3] or m[1] in integers for m in matches), f"figure without decimals: {stdout!r}"
    found = {m[1]: float(m[2]) for m in matches}
    assert sorted(found) == sorted(names), stdout
    return found


def description(cell):
    return tomllib.loads((REPO / "cells" / cell / f"{cell}.toml").read_text())


def function_value(cell, values):
    """The output from the function line of the cell's description, for pin values 0 or 1."""
    expression = description(cell)["function"].split("=", 1)[1]
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(python, {}, {name: bool(value) for name, value in values.items()})))


def assert_stopped(result, cause, record):
    """The command stopped with one error line naming cause, and wrote no record."""
    assert result.returncode == 1, result.stdout
    assert result.stdout == "", result.stdout
    assert result.stderr.startswith("hrcells: error: "), result.stderr
    assert re.search(cause, result.stderr), f"stderr does not name {cause}: {result.stderr!r}"
    assert not record.exists()


def pull_up_off(folder):
    """hr_maj3_x1 with the gate of its output pull-up (the PMOS from VDD to Y, gated by yb) tied to VDD,
    so Y is left to leakage in the words where it should be 1."""
    source = REPO / "build" / "extracted" / "hr_maj3_x1.spice"
    assert source.is_file(), f"{source} is missing (run make extract)"
    lines = source.read_text().splitlines()
    pull_up = [k for k, line in enumerate(lines)
               if re.match(r"^X\S+ VDD yb Y VDD sg13_lv_pmos ", line)]
    assert len(pull_up) == 1, "no single output pull-up in the extracted hr_maj3_x1"
    words = lines[pull_up[0]].split()
    words[2] = "VDD"
    lines[pull_up[0]] = " ".join(words)
    damaged = folder / "hr_maj3_x1_pull_up_off.spice"
    damaged.write_text("\n".join(lines) + "\n")
    return damaged
