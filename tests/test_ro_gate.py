# Ring period gate on the fresh build

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from click.testing import CliRunner

from eclink import bounds
from eclink.cli import main
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.csm import arc_setup
from eclink.link.deck import run_state_deck
from eclink.link.evaluate import EDGES
from eclink.ro.predict import predict
from eclink.ro.ring import (TABLE_FIELDS, compare_rings, format_table, read_ring_cases, ring_misses, run_ring,
                            write_table)
from eclink.ro.stage import STAGE_ITERATIONS, stage_pass

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "ecl_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "ro"
CASES = ROOT / "tests" / "cases" / "ro"

# The statement's rings, which stay in the gate
STAGE = "clkinv_4"
COUNTS = (21, 41)
LINK = "tx=met3:200u,lump=20f"

# Mapping of a stage onto its own waveform, against a deck driven by the same waveform
MAPPING_BOUND = 0.02


@pytest.fixture(scope="module")
def setting():
    assert LIBRARY.is_file(), f"{LIBRARY} was not built; run make lib before the ring gate"
    kit = Kit()
    cases = read_ring_cases(CASES / "rings.csv", kit.tlef)
    for case in cases:
        netlist = NETLISTS / f"{kit.full_name(case.stage)}.spice"
        assert netlist.is_file(), f"{netlist} was not extracted; run make extract before the ring gate"
    return kit, cases


@pytest.fixture(scope="module")
def predictions(setting):
    kit, cases = setting
    keys = list(dict.fromkeys(case.key for case in cases))
    links = {case.key: case.link for case in cases}
    print(f"ring gate: predicting {len(keys)} stage and link pairs of {len(cases)} ring cases, one ngspice thread each")

    def one(key):
        return predict(LIBRARY, kit, key[0], links[key], netlist_dir=NETLISTS, run_root=OUT / "run")

    with ThreadPoolExecutor(max_workers=min(len(keys), available_cores())) as pool:
        return dict(zip(keys, pool.map(one, keys)))


@pytest.fixture(scope="module")
def rows(setting, predictions):
    kit, cases = setting
    print(f"ring gate: running {len(cases)} ring decks, one ngspice thread each")

    def one(case):
        prediction = predictions[case.key]
        stage = prediction.stage
        setup = arc_setup(LIBRARY, kit, stage.cell, stage.arc, NETLISTS)
        folder = OUT / f"ring_{case.name}"
        run = run_ring(setup, case.link, case.stages, prediction.period(case.stages), kit, folder)
        return compare_rings(prediction, [run], {case.stages: case.name})[0]

    with ThreadPoolExecutor(max_workers=available_cores()) as pool:
        rows = list(pool.map(one, cases))
    path = write_table(rows, OUT / "rings.csv")
    print(f"ring gate: {path}")
    print(format_table(rows))
    return rows


def test_statement_rings_are_cases(setting):
    _, cases = setting
    statement = [case for case in cases if case.stage == STAGE and case.link.text == LINK]
    assert sorted(case.stages for case in statement) == list(COUNTS)
    assert len(cases) >= len(COUNTS) + 3


def test_predictions_settle(predictions):
    for (stage, link), prediction in predictions.items():
        delays = prediction.delays
        print(f"ring gate: {stage} {link} settled after {prediction.passes} passes, delays rise "
              f"{delays['rise'] * 1e12:.2f} ps, fall {delays['fall'] * 1e12:.2f} ps")
        assert 2 <= prediction.passes <= STAGE_ITERATIONS
        assert prediction.period(21) == pytest.approx(21 * (delays["rise"] + delays["fall"]), rel=1e-12)


def test_every_ring_within_bound(rows):
    for row in rows:
        print(f"ring gate: {row.name} ({row.stages} stages) {100 * row.error:+.2f}% against the "
              f"{bounds.RING.percent:g}% bound")
    misses = ring_misses(rows)
    assert not misses, [(row.name, f"{100 * row.error:+.2f}%", row.run_dir) for row in misses]


def test_simulated_periods_scale_with_stages(rows):
    short, long = (next(row for row in rows if row.link == LINK and row.stages == count) for count in COUNTS)
    ratio = long.simulated_ns / short.simulated_ns
    print(f"ring gate: simulated period ratio {ratio:.4f}, stage ratio {long.stages / short.stages:.4f}")
    assert ratio == pytest.approx(long.stages / short.stages, rel=0.02)


def test_table_file(setting, rows):
    _, cases = setting
    with (OUT / "rings.csv").open(newline="") as handle:
        table = list(csv.reader(handle))
    print(f"ring gate: rings.csv holds {len(table) - 1} rows")
    assert table[0] == TABLE_FIELDS
    assert [line[0] for line in table[1:]] == [case.name for case in cases]


def test_mapping_against_a_deck_driven_by_the_same_waveform(setting, predictions):
    """One stage driven by the settled waveforms, in the model and in the link deck, with open receiver outputs."""
    kit, _ = setting
    prediction = predictions[(STAGE, LINK)]
    library = parse_file(LIBRARY)
    stage = prediction.stage
    setup = arc_setup(LIBRARY, kit, stage.cell, stage.arc, NETLISTS)
    inputs = prediction.waveforms
    loads = {edge: prediction.loads_pf[edge] for edge in EDGES}
    model, _, _ = stage_pass(setup, kit, library, prediction.link, inputs, loads, OUT / "mapping" / "model",
                             receiver_load_pf=None, couts=prediction.couts)
    link = prediction.link.stage_link(setup.cell, setup.arc, setup.related, prediction.run_slews["rise"])
    corner = library.attr("default_operating_conditions")
    deck = run_state_deck(link, kit, str(LIBRARY), corner, OUT / "mapping" / "deck", netlist_dir=NETLISTS,
                          inputs=inputs)
    for edge in EDGES:
        error = model[edge] / deck[edge] - 1.0
        print(f"ring gate: mapping {edge}: model {model[edge] * 1e12:.2f} ps, deck driven by the same waveform "
              f"{deck[edge] * 1e12:.2f} ps ({100 * error:+.2f}%)")
        assert abs(error) <= MAPPING_BOUND


def test_cli_prints_measured_beside_prediction(setting, predictions, rows):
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
    prediction = predictions[(STAGE, LINK)]
    for count in COUNTS:
        assert table[count][1] == f"{1e-6 / prediction.period(count):.2f}"
    assert lines[-1] == f"ro: 2 stage counts predicted, 2 of them measured in {measured}"
