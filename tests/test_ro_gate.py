# Ring period gate on the fresh build

import csv
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink import bounds
from eclink.cli import main
from eclink.kit import Kit
from eclink.ro.predict import SLEW_ITERATIONS, parse_ring_link, predict
from eclink.ro.ring import TABLE_FIELDS, compare_rings, format_table, ring_misses, simulate_rings, write_table

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "ro"
CASES = ROOT / "tests" / "cases" / "ro"

STAGE = "clkinv_4"
COUNTS = (21, 41)
LINK = "tx=met3:200u,lump=20f"


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.is_file(), f"{LIBRARY} was not built; run make lib before the ring gate"
    netlist = NETLISTS / f"sky130_fd_sc_hd__{STAGE}.spice"
    assert netlist.is_file(), f"{netlist} was not extracted; run make extract before the ring gate"
    kit = Kit()
    return kit, parse_ring_link(LINK, kit.tlef)


@pytest.fixture(scope="module")
def prediction(setting):
    kit, link = setting
    print(f"ring gate: predicting {STAGE} rings with {LINK}, two held-output runs")
    return predict(LIBRARY, kit, STAGE, link, netlist_dir=NETLISTS, run_root=OUT / "run")


@pytest.fixture(scope="module")
def rows(setting, prediction):
    kit, _ = setting
    print(f"ring gate: running the {' and '.join(map(str, COUNTS))}-stage rings, one ngspice thread each")
    runs = simulate_rings(prediction, kit, COUNTS, OUT, netlist_dir=NETLISTS, jobs=len(COUNTS))
    rows = compare_rings(prediction, runs)
    path = write_table(rows, OUT / "rings.csv")
    print(f"ring gate: {path}")
    print(format_table(rows))
    return rows


def test_prediction_settles(prediction):
    slews, delays = prediction.slews, prediction.delays
    print(f"ring gate: slews rise {slews.rise:.5f} ns, fall {slews.fall:.5f} ns in {slews.iterations} iterations, "
          f"delays rise {delays['rise'] * 1e12:.2f} ps, fall {delays['fall'] * 1e12:.2f} ps")
    assert 1 <= slews.iterations <= SLEW_ITERATIONS
    assert prediction.run_slews["rise"] == pytest.approx(slews.fall, abs=1e-6)
    assert prediction.run_slews["fall"] == pytest.approx(slews.rise, abs=1e-6)
    for count in COUNTS:
        assert prediction.period(count) == pytest.approx(count * (delays["rise"] + delays["fall"]), rel=1e-12)


def test_every_ring_within_bound(rows):
    assert [row.stages for row in rows] == list(COUNTS)
    for row in rows:
        print(f"ring gate: {row.stages} stages {100 * row.error:+.2f}% against the {bounds.RING.percent:g}% bound")
    misses = ring_misses(rows)
    assert not misses, [(row.stages, f"{100 * row.error:+.2f}%", row.run_dir) for row in misses]


def test_simulated_periods_scale_with_stages(rows):
    short, long = rows
    ratio = long.simulated_ns / short.simulated_ns
    print(f"ring gate: simulated period ratio {ratio:.4f}, stage ratio {long.stages / short.stages:.4f}")
    assert ratio == pytest.approx(long.stages / short.stages, rel=0.02)


def test_table_file(rows):
    with (OUT / "rings.csv").open(newline="") as handle:
        table = list(csv.reader(handle))
    print(f"ring gate: rings.csv holds {len(table) - 1} rows")
    assert table[0] == TABLE_FIELDS
    assert [int(line[0]) for line in table[1:]] == list(COUNTS)


def test_cli_prints_measured_beside_prediction(setting, prediction, rows):
    measured = CASES / "frequencies.csv"
    arguments = ["ro", "--stage", STAGE, "--stages", ",".join(map(str, COUNTS)), "--link", LINK,
                 "--lib", str(LIBRARY), "--netlists", str(NETLISTS), "--run-dir", str(OUT / "cli"),
                 "--measured", str(measured)]
    print(f"ring gate: eclink {' '.join(arguments)}")
    result = CliRunner().invoke(main, arguments)
    print(result.output)
    assert result.exit_code == 0, result.output
    lines = result.output.splitlines()
    table = {int(line.split()[0]): line.split() for line in lines if line.split() and line.split()[0] in ("21", "41")
             and len(line.split()) == 5}
    assert table[21][3] == "195.30" and table[41][3] == "100.05"
    assert table[21][2] == "-"
    for count in COUNTS:
        assert table[count][1] == f"{1e-6 / prediction.period(count):.2f}"
    assert lines[-1] == f"ro: 2 stage counts predicted, 2 of them measured in {measured}"
