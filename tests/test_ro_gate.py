# Ring period gate on the committed library

import csv
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

import eclink.ro
from eclink import bounds
from eclink.cli import main
from eclink.cores import available_cores
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.csm import arc_setup
from eclink.link.deck import run_state_deck
from eclink.link.evaluate import EDGES
from eclink.ro.predict import predict
from eclink.ro.ring import (RUN_PERIODS, TABLE_FIELDS, compare_rings, format_table, read_ring_cases, ring_misses,
                            run_ring, write_table)
from eclink.ro.stage import STAGE_ITERATIONS, stage_pass

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ecl_tt.lib"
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
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"
    kit = Kit()
    cases = read_ring_cases(CASES / "rings.csv", kit.tlef)
    for case in cases:
        netlist = NETLISTS / f"{kit.full_name(case.stage)}.spice"
        assert netlist.is_file(), f"{netlist} was not extracted; run make extract before the ring gate"
    return kit, cases


def mapping_delays(kit, prediction):
    """Delays of one stage driven by the settled waveforms, in the model and in the link deck, receiver outputs open."""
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
    return model, deck


@pytest.fixture(scope="module")
def gate(setting):
    """Every prediction and ring deck of the gate, the statement's rings through one eclink ro run.

    The CLI run predicts the statement's link and runs its two rings, and the gate takes that very
    prediction and those runs, so that no held-output pass or ring deck runs twice.
    """
    kit, cases = setting
    statement = {case.stages: case.name for case in cases if case.key == (STAGE, LINK)}
    others = [case for case in cases if case.key != (STAGE, LINK)]
    keys = list(dict.fromkeys(case.key for case in others))
    links = {case.key: case.link for case in others}
    print(f"ring gate: {len(keys) + 1} stage and link pairs of {len(cases)} ring cases, the statement's pair through "
          f"eclink ro, one ngspice thread a run")

    # Predict each other pair and run its rings, the pair with the most stages first
    def chain(key):
        prediction = predict(LIBRARY, kit, key[0], links[key], netlist_dir=NETLISTS, run_root=OUT / "run")
        stage = prediction.stage
        setup = arc_setup(LIBRARY, kit, stage.cell, stage.arc, NETLISTS)
        runs = {}
        for case in others:
            if case.key == key:
                runs[case.name] = run_ring(setup, case.link, case.stages, prediction.period(case.stages), kit,
                                           OUT / f"ring_{case.name}")
        return prediction, runs

    keys.sort(key=lambda key: -max(case.stages for case in others if case.key == key))
    shutil.rmtree(OUT / "cli", ignore_errors=True)
    with ThreadPoolExecutor(max_workers=available_cores()) as pool:
        chains = {key: pool.submit(chain, key) for key in keys}

        # Run the statement's rings through the command line, keeping its prediction and runs
        recorded = {}
        run_predict, run_rings = eclink.ro.predict, eclink.ro.simulate_rings

        def predicted(*arguments, **options):
            recorded["prediction"] = run_predict(*arguments, **options)
            recorded["mapping"] = pool.submit(mapping_delays, kit, recorded["prediction"])
            return recorded["prediction"]

        def simulated(*arguments, **options):
            recorded["runs"] = run_rings(*arguments, **options)
            return recorded["runs"]

        arguments = ["ro", "--stage", STAGE, "--stages", ",".join(map(str, COUNTS)), "--link", LINK, "--simulate",
                     "--lib", str(LIBRARY), "--netlists", str(NETLISTS), "--run-dir", str(OUT / "cli"),
                     "--measured", str(CASES / "frequencies.csv")]
        print(f"ring gate: eclink {' '.join(arguments)}")
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(eclink.ro, "predict", predicted)
            patch.setattr(eclink.ro, "simulate_rings", simulated)
            cli = CliRunner().invoke(main, arguments)
        done = {key: future.result() for key, future in chains.items()}

    print(cli.stdout)
    assert cli.exit_code == 0, cli.output
    predictions = {(STAGE, LINK): recorded["prediction"]}
    runs = {statement[run.stages]: run for run in recorded["runs"]}
    for key, (prediction, chain_runs) in done.items():
        predictions[key] = prediction
        runs.update(chain_runs)
    return SimpleNamespace(predictions=predictions, runs=runs, cli=cli, mapping=recorded["mapping"])


@pytest.fixture(scope="module")
def predictions(gate):
    return gate.predictions


@pytest.fixture(scope="module")
def rows(setting, gate):
    _, cases = setting
    rows = [compare_rings(gate.predictions[case.key], [gate.runs[case.name]], {case.stages: case.name})[0]
            for case in cases]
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


def test_every_ring_within_bound(gate, rows):
    for row in rows:
        spare = gate.runs[row.name].spare_periods
        print(f"ring gate: {row.name} ({row.stages} stages) {100 * row.error:+.2f}% against the "
              f"{bounds.RING.percent:g}% bound, last crossing {spare:.2f} predicted periods before the end of its "
              f"{RUN_PERIODS}-period run")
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


def test_mapping_against_a_deck_driven_by_the_same_waveform(gate):
    """One stage driven by the settled waveforms, in the model and in the link deck, with open receiver outputs."""
    model, deck = gate.mapping.result()
    for edge in EDGES:
        error = model[edge] / deck[edge] - 1.0
        print(f"ring gate: mapping {edge}: model {model[edge] * 1e12:.2f} ps, deck driven by the same waveform "
              f"{deck[edge] * 1e12:.2f} ps ({100 * error:+.2f}%)")
        assert abs(error) <= MAPPING_BOUND


def test_cli_prints_measured_beside_prediction(gate, predictions, rows):
    measured = CASES / "frequencies.csv"
    lines = gate.cli.stdout.splitlines()
    table = {int(line.split()[0]): line.split() for line in lines if line.split() and line.split()[0] in ("21", "41")
             and len(line.split()) == 5}
    print(f"ring gate: frequency rows {table[21]} and {table[41]}")
    assert lines[0] == f"library: {LIBRARY}"
    assert table[21][3] == "195.30" and table[41][3] == "100.05"
    prediction = predictions[(STAGE, LINK)]
    simulated = {row.stages: row.simulated_ns for row in rows if row.link == LINK}
    for count in COUNTS:
        assert table[count][1] == f"{1e-6 / prediction.period(count):.2f}"
        assert table[count][2] == f"{1e3 / simulated[count]:.2f}"
    assert lines[-1] == (f"ro: 2 stage counts predicted, 2 rings simulated, all within the {bounds.RING.percent:g}% "
                         f"ring bound, 2 of them measured in {measured}")


def test_cli_progress_lines(gate, predictions):
    """The steps of the real run on standard error, each naming the folder of a run that it made."""
    lines = gate.cli.stderr.splitlines()
    print("\n".join(f"ring gate: step {line}" for line in lines))

    # Leave out the lines that a long ngspice run writes while it lasts
    steps = [line for line in lines if not line.startswith("ngspice: ")]
    stage = OUT / "cli" / "run" / "stage_clkinv_4_met3_200u_20f"
    passes = predictions[(STAGE, LINK)].passes
    expected = [f"ro: stage pass {count}, held-output run in {stage / f'pass{count}'}" for count in range(1, passes + 1)]
    assert steps[0] == "ro: table slews of clkinv_4 A:Y"
    assert steps[1:1 + passes] == expected
    rings = {count: OUT / "cli" / f"ring_clkinv_4_{count}_met3_200u_20f" for count in COUNTS}
    rings_steps = steps[1 + passes:]
    assert re.fullmatch(rf"ro: {len(COUNTS)} ring decks, [12] at once", rings_steps[0])
    starts = sorted(line for line in rings_steps if " stages in " in line)
    assert starts == sorted(f"ro: ring deck of {count} stages in {rings[count]}" for count in COUNTS)
    ends = sorted(line.split(" done after ")[0] for line in rings_steps if " done after " in line)
    assert ends == sorted(f"ro: ring deck of {count} stages" for count in COUNTS)
    assert len(rings_steps) == 1 + 2 * len(COUNTS)
    for count in range(1, passes + 1):
        assert (stage / f"pass{count}" / "held_output.log").is_file()
    assert not (stage / f"pass{passes + 1}").exists()
    for folder in rings.values():
        assert (folder / "ring.log").is_file()
    assert not any(line in gate.cli.stdout.splitlines() for line in steps)
