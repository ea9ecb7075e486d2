# Committed datasheets and stated levels, against second simulations and the descriptions

import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bench_output import description

from ngspice_run import KIT, flop_band, run_ngspice

REPO = Path(__file__).resolve().parents[2]
CELLS = ["hr_maj3_x1", "hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"]
VDD = 1.2
HEADER_TEXT = f'.lib "{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt\n.temp 25\n.options tnom=25\n'


def test_every_cell_has_a_datasheet():
    assert sorted(path.stem for path in (REPO / "doc" / "datasheets").glob("*.md")) == sorted(CELLS)


def test_datasheets_from_the_build_are_the_committed_ones(hrcells, tmp_path):
    # the command line of make datasheets, whose Liberty paths the datasheets name
    for cell in CELLS:
        library = "hr_cells" if cell == "hr_maj3_x1" else "hr_cells_ratioed"
        target = tmp_path / f"{cell}.md"
        result = hrcells("datasheet", "--cell", cell, "--lef", f"build/lef/{cell}.lef",
                         "--picture", f"../../build/doc/{cell}.png", "--out", target,
                         "--lib", f"build/lib/{library}_typ_1p20V_25C.lib",
                         "--lib", f"build/lib/{library}_slow_1p08V_125C.lib")
        assert result.returncode == 0, result.stderr
        assert target.read_bytes() == (REPO / "doc" / "datasheets" / f"{cell}.md").read_bytes(), cell


def test_levels_are_the_stated_swings():
    config = tomllib.loads((REPO / "signoff" / "hrcells.toml").read_text())
    levels = {entry["name"]: entry["levels"] for entry in config.get("cell", []) if "levels" in entry}
    ratioed = {cell: description(cell)["threshold"] for cell in CELLS if "threshold" in description(cell)}
    assert sorted(levels) == sorted(ratioed)
    for cell, threshold in ratioed.items():
        assert levels[cell] == {threshold["output"]: threshold["swing_v"]}, cell


def datasheet_row(cell, corner, pin):
    """The timing row of one related pin at one corner, by column name."""
    text = (REPO / "doc" / "datasheets" / f"{cell}.md").read_text()
    section = text.split(f"### {corner}\n", 1)[1].split("\n### ", 1)[0]
    header = next(line for line in section.splitlines() if line.startswith("| from |"))
    names = [name.strip() for name in header.strip("|").split("|")]
    row = next(line for line in section.splitlines() if line.startswith(f"| {pin} |"))
    return dict(zip(names, (value.strip() for value in row.strip("|").split("|"))))


@pytest.fixture(scope="module")
def band(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band")
    header = folder / "header.spice"
    header.write_text(HEADER_TEXT)
    return flop_band(folder / "flop", header, VDD)


def edge_pwl(rising, transition_ns, lower=0.40, upper=0.55):
    """PWL points of the input edge of signoff/driver_edge.toml from 0.1 ns, stretched so that it takes
    transition_ns between the ratioed library's slew thresholds as voltages: shares 0.40 and 0.55 of
    the rising edge, and 0.45 and 0.60 of the falling one, which is the rising one upside down."""
    stops = tomllib.loads((REPO / "signoff" / "driver_edge.toml").read_text())["models"]["waveform"]
    times, shares = np.array([stop[0] for stop in stops]), np.array([stop[1] for stop in stops])
    a, b = (lower, upper) if rising else (1 - upper, 1 - lower)
    scale = transition_ns / (np.interp(b, shares, times) - np.interp(a, shares, times))
    levels = shares if rising else 1 - shares
    return f"0 {VDD * levels[0]} " + " ".join(f"{0.1 + (t - times[0]) * scale:.6f}n {VDD * v:.6f}"
                                              for t, v in zip(times, levels))


def x1_edge(folder, others, rising):
    """X1 of hr_chk1of4_x1 at the datasheet's point: times of the input's and output's crossings."""
    netlist = REPO / "build" / "extracted" / "hr_chk1of4_x1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    # the datasheet's point is the second of the ratioed library's transition index
    library = (REPO / "views" / "lib" / "hr_cells_ratioed_typ_1p20V_25C.lib").read_text()
    transition = float(re.search(r'index_1 \("([^"]+)"\)', library)[1].split(",")[1])
    sources = "".join(f"V{name} {name.lower()} 0 {VDD * value}\n" for name, value in others.items())
    run_ngspice(folder, f"""* hr_chk1of4_x1 one edge on X1
{HEADER_TEXT}.include "{netlist}"
Vdd vdd 0 {VDD}
Vx1 x1 0 PWL({edge_pwl(rising, transition)})
{sources}Cload q 0 0.0234p
Xdut x1 x2 x3 x4 clk q vdd 0 hr_chk1of4_x1
.control
tran 0.2p 3n 0 0.2p
wrdata edge.txt v(x1) v(q)
.endc
.end
""")
    data = np.loadtxt(folder / "edge.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def crossing(time, wave, level):
    """The first time the wave passes level, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0][0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def test_fifty_percent_to_band_matches_a_second_simulation(band, tmp_path):
    # X1 moves Q when CLK and the other inputs add up to one; the datasheet gives the slowest state
    vil, vih = band
    states = []
    for clk, x2, x3, x4 in itertools.product((0, 1), repeat=4):
        if clk + x2 + x3 + x4 == 1:
            states.append({"CLK": clk, "X2": x2, "X3": x3, "X4": x4})
    reads = {}
    for rising_input in (True, False):
        slowest = None
        for number, others in enumerate(states):
            time, vin, vout = x1_edge(tmp_path / f"{rising_input}_{number}", others, rising_input)
            delay = crossing(time, vout, VDD / 2) - crossing(time, vin, VDD / 2)
            target = vil if rising_input else vih
            to_band = crossing(time, vout, target) - crossing(time, vout, VDD / 2)
            if slowest is None or delay > slowest[0]:
                slowest = (delay, to_band)
        reads[rising_input] = slowest
    row = datasheet_row("hr_chk1of4_x1", "typ_1p20V_25C", "X1")
    # Q falls when X1 rises, and rises when X1 falls
    assert float(row["cell_fall ns"]) * 1e-9 == pytest.approx(reads[True][0], rel=0.03)
    assert float(row["cell_rise ns"]) * 1e-9 == pytest.approx(reads[False][0], rel=0.03)
    to_vil, to_vih = reads[True][1], reads[False][1]
    assert float(row["50% to VIL ns"]) * 1e-9 == pytest.approx(to_vil, rel=0.08)
    assert float(row["50% to VIH ns"]) * 1e-9 == pytest.approx(to_vih, rel=0.08)
    # the two edges differ by more than the tolerance, so a swap of them fails above
    assert abs(to_vil - to_vih) > 0.2 * min(to_vil, to_vih)
