# Link points and their gates

import csv
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import bounds
from ..cores import job_count
from ..errors import EclinkError
from .equation import wire_resistance_ratio
from .model import Link, parse_lump, parse_wire

FIELDS = ["set", "name", "driver", "arc", "tx", "lump", "rx", "load", "slew_ns"]
SETS = ("fit", "unseen", "unseen2")

# Rows of the current-source gate, and the set that judges the classes
UNSEEN = ("unseen", "unseen2")
CLASS_SET = "unseen2"


class PointsError(EclinkError):
    pass


@dataclass(frozen=True)
class Point:
    set: str
    name: str
    link: Link


def read_points(path, kit):
    """Link points from a CSV file; a garbled row is an error naming its line."""
    path = Path(path)
    if not path.exists():
        raise PointsError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise PointsError(f"{path}: the header is {reader.fieldnames}, not {FIELDS}")
        points = []
        for number, row in enumerate(reader, start=2):
            if None in row or any(value is None or not value.strip() for value in row.values()):
                raise PointsError(f"{path}:{number}: the row does not have {len(FIELDS)} filled fields")
            if row["set"] not in SETS:
                raise PointsError(f"{path}:{number}: set {row['set']!r} is not one of {', '.join(SETS)}")
            if ":" not in row["load"]:
                raise PointsError(f"{path}:{number}: load {row['load']!r} is not CELL:PIN")
            receiver, receiver_pin = row["load"].split(":", 1)
            try:
                slew = float(row["slew_ns"])
                link = Link(
                    kit.full_name(row["driver"]), row["arc"], parse_wire(row["tx"], kit.tlef), parse_lump(row["lump"]),
                    parse_wire(row["rx"], kit.tlef), kit.full_name(receiver), receiver_pin, slew,
                )
            except (EclinkError, ValueError) as error:
                raise PointsError(f"{path}:{number}: {error}") from None
            if not slew > 0:
                raise PointsError(f"{path}:{number}: slew {slew} ns is not positive")
            points.append(Point(row["set"], row["name"], link))
    names = [point.name for point in points]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PointsError(f"{path}: names used twice: {', '.join(repeated)}")
    if not points:
        raise PointsError(f"{path} holds no point")
    return points


@dataclass(frozen=True)
class Result:
    point: Point
    edge: str
    deck: float
    csm: float
    equation: float
    ratio: float
    deck_state: str = ""
    csm_state: str = ""
    reduced: float | None = None
    shield: float | None = None
    sta: float | None = None
    sta_two_pole: float | None = None

    @property
    def csm_error(self):
        return (self.csm - self.deck) / self.deck

    @property
    def equation_error(self):
        return (self.equation - self.deck) / self.deck

    @property
    def reduced_error(self):
        return (self.reduced - self.deck) / self.deck

    @property
    def in_class(self):
        """Whether the link lies in the class of the reduced model and of equation (1), by its shielding ratio."""
        if self.shield is None:
            raise PointsError(f"{self.point.name} {self.edge}: no shielding ratio, so no class")
        return bounds.inside_shield_class(self.shield)

    def csm_ratio(self, bound=bounds.LINK):
        """Error over its allowed error; above 1 misses the bound."""
        return abs(self.csm - self.deck) * 1e9 / bound.allowed(self.deck * 1e9)

    def equation_ratio(self, bound=bounds.EQUATION_CLASS):
        return abs(self.equation - self.deck) * 1e9 / bound.allowed(self.deck * 1e9)

    def reduced_ratio(self, bound=bounds.REDUCED_CLASS):
        return abs(self.reduced - self.deck) * 1e9 / bound.allowed(self.deck * 1e9)

    @property
    def sta_error(self):
        if self.sta is None:
            raise PointsError(f"{self.point.name} {self.edge}: no OpenSTA figure")
        return (self.sta - self.deck) / self.deck

    def sta_ratio(self, bound=bounds.PATH):
        """OpenSTA's default error over its allowed error; a row without OpenSTA's figure fails."""
        return abs(self.sta_error) * self.deck * 1e9 / bound.allowed(self.deck * 1e9)


def worst(results, measure):
    """The result with the largest measure(result); an empty list is an error."""
    if not results:
        raise PointsError("no result to pick the worst from")
    return max(results, key=measure)


def link_gate_misses(results, bound=bounds.LINK):
    """Current-source misses on every unseen row, of both unseen sets."""
    return [result for result in results if result.point.set in UNSEEN and result.csm_ratio(bound) > 1.0]


def judged(results):
    """The rows that judge the classes: unseen2, written after the classes' first sets."""
    return [result for result in results if result.point.set == CLASS_SET]


def equation_class_misses(results, bound=bounds.EQUATION_CLASS):
    return [result for result in judged(results) if result.in_class and result.equation_ratio(bound) > 1.0]


def reduced_class_misses(results, bound=bounds.REDUCED_CLASS):
    return [result for result in judged(results) if result.in_class and result.reduced_ratio(bound) > 1.0]


def sta_misses(results, held, bound=bounds.PATH):
    """Rows of held, (name, edge) pairs, whose OpenSTA default figure misses the bound; a held row not found fails."""
    misses = []
    for name, edge in held:
        found = [result for result in results if result.point.name == name and result.edge == edge]
        if len(found) != 1:
            raise PointsError(f"{len(found)} results of {name} {edge}, not one")
        if found[0].sta_ratio(bound) > 1.0:
            misses.append(found[0])
    return misses


def evaluate_points(points, library, kit, cache, run_root, jobs=2, equation=None, deck=None, csm=None, reduced=None,
                    anchor=None):
    """Deck, current-source, equation (1), reduced and OpenSTA delays of every point, rise and fall.

    The evaluators are passed in so that a test can stand in for one. deck
    holds the link decks of the points (a LinkBatches of their links, in
    their order): its batches, run(batch) and results(). reduced(link,
    library, edge) gives the reduced delay with its shielding ratio, and
    anchor(link, run_dir, states) OpenSTA's delays by calculator, each edge
    timed at the driver state {edge: name} at which the deck reports it;
    OpenSTA runs once the decks have given their states.
    """
    run_root = Path(run_root)
    if list(deck.links) != [point.link for point in points]:
        raise PointsError("the link decks were set up for other links than the points")

    def models(point):
        edges = {}
        for edge in ("rise", "fall"):
            solved = csm(point.link, library, cache, edge)
            edges[edge] = (
                equation(point.link, library, edge),
                (solved.delay, solved.state) if hasattr(solved, "delay") else (solved, ""),
                reduced(point.link, library, edge) if reduced else None,
            )
        return edges

    def anchored(point, decks):
        states = {edge: decks[f"state_{edge}"] for edge in ("rise", "fall") if f"state_{edge}" in decks}
        return anchor(point.link, run_root / point.name / "sta", states)

    def rows(point, edges, stas, decks):
        found = []
        for edge in ("rise", "fall"):
            result, (delay, state), short = edges[edge]
            two_pole = stas.get("dmp_ceff_two_pole")
            found.append(Result(
                point, edge, decks[edge], delay, result.total, wire_resistance_ratio(point.link, result.rdr_kohm),
                decks.get(f"state_{edge}", ""), state,
                short.delay if short else None, short.shielding if short else None,
                stas["default"][edge] if stas else None, two_pole[edge] if two_pole else None,
            ))
        return found

    # Run the decks, largest first, and the models in one pool; the cache runs each driver arc, state and slew once
    with ThreadPoolExecutor(max_workers=job_count(jobs)) as pool:
        runs = [pool.submit(deck.run, batch) for batch in deck.batches]
        modelled = [pool.submit(models, point) for point in points]
        for run in runs:
            run.result()
        simulated = deck.results()

        # Time each point in OpenSTA at its deck's driver states
        stas = [pool.submit(anchored, point, decks) if anchor else None for point, decks in zip(points, simulated)]
        results = [row for point, future, sta, decks in zip(points, modelled, stas, simulated)
                   for row in rows(point, future.result(), sta.result() if sta else {}, decks)]
    return results


def optional(value, scale=1e12, form=".2f"):
    return "" if value is None else format(value * scale, form)


def write_results(results, path):
    """CSV of every row; a model that was not run, or OpenSTA that found no path, leaves its field empty."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([
            "set", "name", "edge", "wire_r_over_rdr", "deck_ps", "csm_ps", "csm_error_pct", "equation_ps",
            "equation_error_pct", "class", "deck_state", "csm_state", "shield", "reduced_ps", "reduced_error_pct",
            "sta_ps", "sta_two_pole_ps",
        ])
        for result in results:
            writer.writerow([
                result.point.set, result.point.name, result.edge, f"{result.ratio:.3f}", f"{result.deck * 1e12:.2f}",
                f"{result.csm * 1e12:.2f}", f"{100 * result.csm_error:+.2f}", f"{result.equation * 1e12:.2f}",
                f"{100 * result.equation_error:+.2f}",
                "" if result.shield is None else ("inside" if result.in_class else "outside"),
                result.deck_state, result.csm_state, optional(result.shield, 1.0, ".3f"), optional(result.reduced),
                "" if result.reduced is None else f"{100 * result.reduced_error:+.2f}",
                optional(result.sta), optional(result.sta_two_pole),
            ])
    return path
