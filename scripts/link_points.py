#!/usr/bin/env python3
# Link points: deck, current-source delay, equation (1), reduced delay and OpenSTA

import argparse
from pathlib import Path

from eclink.cores import available_cores, jobs_argument
from eclink.kit import Kit
from eclink.liberty import parse_file
from eclink.link.deck import LinkBatches
from eclink.link.equation import evaluate
from eclink.sta.anchor import sta_link_delays
from eclink.link.evaluate import DriverCache, csm_link
from eclink.link.points import evaluate_points, read_points, write_results
from eclink.link.reduce import reduced_delay


def main():
    parser = argparse.ArgumentParser(description="run the link points of one set or both")
    parser.add_argument("--points", default="tests/cases/link_points.csv")
    parser.add_argument("--set", dest="chosen", choices=("fit", "unseen", "unseen2", "all"), default="all")
    parser.add_argument("--lib", default="build/lib/ecl_tt.lib")
    parser.add_argument("--out", default="build/link")
    parser.add_argument("-j", "--jobs", type=jobs_argument, default=available_cores())
    arguments = parser.parse_args()

    kit = Kit()
    library = parse_file(arguments.lib)
    points = [point for point in read_points(arguments.points, kit) if arguments.chosen in ("all", point.set)]
    print(f"link points: {len(points)} points of set {arguments.chosen}, {arguments.jobs} jobs")
    out = Path(arguments.out)
    cache = DriverCache(arguments.lib, kit, run_root=out / "run")
    corner = library.attr("default_operating_conditions")
    decks = LinkBatches([point.link for point in points], kit, arguments.lib, corner, out / "run",
                        names=[point.name for point in points], progress=print)
    print(f"link points: {len(decks.batches)} link decks, one a driver arc and state")

    results = evaluate_points(
        points, arguments.lib, kit, cache, out / "run", jobs=arguments.jobs,
        equation=lambda link, library_path, edge: evaluate(link, library, edge),
        deck=decks,
        csm=lambda link, library_path, cache, edge: csm_link(link, library, cache, edge),
        reduced=lambda link, library_path, edge: reduced_delay(link, library, edge),
        anchor=lambda link, run_dir, states: sta_link_delays(link, kit, arguments.lib, run_dir, states),
    )
    path = write_results(results, out / f"points_{arguments.chosen}.csv")
    print(path.read_text())


if __name__ == "__main__":
    main()
