# eclink command line

import sys
from pathlib import Path

import click

from .cores import check_jobs
from .errors import EclinkError
from .kit import Kit

# Merged library of link, ro and driver: the build's, else the committed sample
LIBRARY_PLACES = ("build/lib/ecl_tt.lib", "lib/ecl_tt.lib")


def fail(message):
    click.echo(f"eclink: {message}", err=True)
    sys.exit(1)


class Commands(click.Group):
    """Turn eclink errors into one message and a non-zero status, after any part of the report made before.

    SIGTERM and SIGINT kill every ngspice and OpenSTA child of the run and end it with 128 plus the signal number.
    """

    def invoke(self, context):
        from . import children
        from .spice import set_waiting_report

        # Take the stop signals and report long ngspice runs
        previous = children.install()
        try:
            set_waiting_report(progress_line)
            return super().invoke(context)
        except children.Stopped as stop:
            command = context.invoked_subcommand or context.info_name
            click.echo(f"eclink: {command} stopped by {children.signal_name(stop.signum)}", err=True)
            sys.exit(128 + stop.signum)
        except EclinkError as error:
            report = getattr(error, "report", None)
            if report:
                click.echo(report)
            fail(str(error))
        except OSError as error:
            fail(f"{error.filename}: {error.strerror}" if error.filename else str(error))
        finally:
            set_waiting_report(None)
            children.restore(previous)


def library_file(given):
    """The Liberty file to read: the given one, else the first of LIBRARY_PLACES that is a file."""
    places = [Path(given)] if given is not None else [Path(place) for place in LIBRARY_PLACES]
    reasons = []
    for place in places:
        if place.is_file():
            return place
        reasons.append(f"{place} is a folder, not a Liberty file" if place.is_dir() else f"{place} does not exist")
    if given is not None:
        raise EclinkError(f"library {reasons[0]}")
    raise EclinkError(f"no library: {' and '.join(reasons)}; merge the cells into one of them or give --lib")


def jobs_option(help_text):
    """-j of every command, refused below 1 with one error line and lowered to the cores this process may use."""
    def check(context, parameter, value):
        from .cores import lowered_jobs

        jobs = lowered_jobs(check_jobs(value))
        if jobs != value:
            progress_line(f"{context.info_name}: -j {value} lowered to the {jobs} "
                          f"{'core' if jobs == 1 else 'cores'} this process may use")
        return jobs

    return click.option("-j", "--jobs", type=int, default=None, callback=check, help=help_text)


def progress_line(text):
    click.echo(text, err=True)


@click.group(cls=Commands)
@click.version_option(package_name="eclink")
def main():
    """Liberty characterisation and link-delay models for sky130 cells."""


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--kit", "kit_name", default="sky130A", show_default=True, help="kit under $PDK_ROOT")
@click.option("-o", "--out", "out_dir", default="build/extracted", show_default=True)
@jobs_option("parallel Magic runs (default: the cores this process may use)")
def extract(cells, kit_name, out_dir, jobs):
    """Extract each CELL from the kit layout with Magic."""
    from .extract.runner import extract_cells

    kit = Kit(kit_name)
    written = extract_cells(kit, cells, out_dir=out_dir, jobs=jobs)
    click.echo(f"extract: {len(written)} cells written to {out_dir}")


@main.command()
@click.option("--corner", required=True, help="for example tt_025C_1v80")
@click.option("-o", "--out", "out_dir", required=True, help="folder for one Liberty file a cell")
@click.option("--cells", default=None, help="comma-separated cells (default: every extracted cell)")
@click.option("--kit", "kit_name", default="sky130A", show_default=True)
@click.option("--netlists", default="build/extracted", show_default=True)
@click.option("--grids", default="grids", show_default=True, help="committed index grids")
@jobs_option("ngspice runs at once (default: the cores this process may use)")
@click.option("--refine", is_flag=True, help="refine the index grids and write them to --grids")
@click.option("--run-dir", default="build/run", show_default=True)
@click.option("--misses", is_flag=True,
              help="write CELL.misses.csv, every point between grid points that misses the bound, in place of "
                   "the Liberty file of a cell that misses")
def char(corner, out_dir, cells, kit_name, netlists, grids, jobs, refine, run_dir, misses):
    """Characterise extracted cells into Liberty at one corner."""
    from .char.flow import characterise

    if misses and refine:
        raise click.UsageError("--misses reports the misses of committed grids, so it does not go with --refine")
    kit = Kit(kit_name)
    names = cells.split(",") if cells else None

    # Check the grids to read; --refine writes its own, so its folder may be new
    if not refine:
        from .char.grids import check_grid_folder

        source = click.get_current_context().get_parameter_source("grids")
        check_grid_folder(grids, corner, given=source is not click.core.ParameterSource.DEFAULT)
    result = characterise(
        kit, corner, out_dir, cells=names, netlist_dir=netlists, grid_dir=grids,
        jobs=jobs, refine=refine, run_root=run_dir, report_misses=misses,
    )
    for line in result.failures():
        click.echo(f"eclink: char: {line}", err=True)
    click.echo(result.summary())
    if result.failed:
        sys.exit(1)


@main.command()
@click.argument("libraries", nargs=-1, required=True)
@click.option("-o", "--out", "out_path", required=True, help="merged Liberty file")
@click.option("--name", default=None, help="library name (default: that of the first input)")
def merge(libraries, out_path, name):
    """Merge Liberty files with equal headers into one library."""
    from .liberty.edit import merge_files

    click.echo(merge_files(libraries, out_path, name=name))


@main.command()
@click.argument("library")
@click.option("--cells", required=True,
              help="comma-separated cells; a short name takes the kit's prefix (sky130_fd_sc_hd__, sg13g2_)")
@click.option("-o", "--out", "out_path", default=None, help="output file (default: standard output)")
def subset(library, cells, out_path):
    """Keep the header and the named cells of a library."""
    from .liberty.edit import subset_file

    text, summary = subset_file(library, cells.split(","), out_path)
    if out_path is None:
        click.echo(text, nl=False)
    else:
        click.echo(summary)


@main.command()
@click.argument("library")
@click.option("--cap", default=None, help="capacitance factor, a decimal or a ratio such as 1/1.05")
@click.option("--time", "time_factor", default=None, help="time factor")
@click.option("--res", default=None, help="resistance factor")
@click.option("--leakage", default=None, help="leakage power factor (every leakage_power value and cell_leakage_power)")
@click.option("-o", "--out", "out_path", required=True)
def scale(library, cap, time_factor, res, leakage, out_path):
    """Scale every value and index of a unit by an exact factor."""
    from .liberty.scale import scale_file
    from .outputs import check_output_file, output_parent

    check_output_file(out_path, [library])
    with output_parent(out_path):
        click.echo(scale_file(library, out_path, cap=cap, time=time_factor, res=res, leakage=leakage))


@main.command()
@click.argument("first")
@click.argument("second")
@click.option("--hist", is_flag=True, help="also write histograms as a PNG")
@click.option("--png", default=None, help="PNG path for --hist (default: build/diff/FIRST_vs_SECOND.png, by file stem)")
def diff(first, second, hist, png):
    """Compare the tables of two Liberty files."""
    from .liberty.diff import diff_files

    click.echo(diff_files(first, second, hist=hist, png=png))


@main.command()
@click.argument("library")
@click.option("--cell", required=True, help="cell, short or full name")
@click.option("--arc", "arc_name", required=True, help="RELATED:PIN, for example A:X")
@click.option("--load", default=None, help="load in pF when bare (0.093), or with a SPICE suffix (93f)")
@click.option("--slew", default=None, help="input slew: ns, or with a SPICE suffix (100p); default 0.1 ns")
@click.option("--csm", is_flag=True, help="build the current-source driver from a held-output ngspice run")
@click.option("--kit", "kit_name", default="sky130A", show_default=True)
@click.option("--netlists", default="build/extracted", show_default=True)
@click.option("--run-dir", default="build/run", show_default=True)
def driver(library, cell, arc_name, load, slew, csm, kit_name, netlists, run_dir):
    """Fit Rdr and Cdr to an arc's delay table, or build its current-source driver."""
    library = library_file(library)
    kit = Kit(kit_name)
    if csm:
        from .link.csm import csm_command

        click.echo(csm_command(library, kit, cell, arc_name, slew=slew, load=load, netlist_dir=netlists, run_root=run_dir,
                               progress=progress_line))
    else:
        from .link.driver import driver_command

        click.echo(driver_command(library, kit, cell, arc_name, load=load, slew=slew))


@main.command()
@click.option("--driver", "driver_cell", required=True, help="driver cell, for example buf_8")
@click.option("--arc", "arc_name", default=None, help="driver arc RELATED:PIN (default: the cell's first input to its output)")
@click.option("--tx", required=True,
              help="driver-side wire LAYER:LENGTH[:WIDTH], lengths with a SPICE suffix, for example met2:400u")
@click.option("--lump", required=True, help="lumped capacitance with a SPICE suffix, for example 50f")
@click.option("--rx", default=None, help="receiver-side wire LAYER:LENGTH[:WIDTH] (default: no wire)")
@click.option("--load", "load_pin", required=True, help="receiver CELL:PIN, for example nand3_2:A")
@click.option("--slew", default="0.1", show_default=True, help="input slew: ns, or with a SPICE suffix")
@click.option("--lib", "library", default=None, help=f"Liberty file (default: {LIBRARY_PLACES[0]} when it exists, "
              f"else {LIBRARY_PLACES[1]})")
@click.option("--spef", default=None, help="write the link as SPEF to this file, whose name ends in .spef")
@click.option("--deck", "deck_dir", default=None, help="also run the 20-segment ngspice deck in this folder")
@click.option("--kit", "kit_name", default="sky130A", show_default=True)
@click.option("--netlists", default="build/extracted", show_default=True)
def link(driver_cell, arc_name, tx, lump, rx, load_pin, slew, library, spef, deck_dir, kit_name, netlists):
    """Delay of a driver, wire, lump, wire and receiver link."""
    from .liberty import parse_file
    from .link.model import check_link_range
    from .sta.link_report import build_link, link_command
    from .outputs import check_file, check_not_input

    library = library_file(library)
    kit = Kit(kit_name)

    # Check the given slew, wires and lump against the driver's tables before any model runs
    parsed = parse_file(library)
    given = {"--tx": tx, "--lump": lump, "--rx": rx}
    check_link_range(build_link(kit, parsed, driver_cell, arc_name, tx, lump, rx, load_pin, slew), parsed, given)

    # Check the SPEF place and name
    if spef:
        check_file(spef, "SPEF file")
        if Path(spef).suffix.lower() != ".spef":
            raise EclinkError(f"--spef {spef}: the name does not end in .spef")
        check_not_input(spef, [library], "SPEF file")
    click.echo(link_command(
        kit, library, driver_cell, arc_name, tx, lump, rx, load_pin, slew,
        spef=spef, deck_dir=deck_dir, netlist_dir=netlists, progress=progress_line,
    ))


@main.command()
@click.option("--stage", "stage_cell", required=True, help="inverting stage cell, for example clkinv_4")
@click.option("--stages", required=True, help="odd stage counts, comma-separated, for example 21,41")
@click.option("--link", "link_text", required=True,
              help="link of every stage: tx=LAYER:LEN,lump=C[,rx=LAYER:LEN], with SPICE suffixes (tx=met3:200u,lump=20f)")
@click.option("--lib", "library", default=None, help=f"Liberty file (default: {LIBRARY_PLACES[0]} when it exists, "
              f"else {LIBRARY_PLACES[1]})")
@click.option("--simulate", is_flag=True, help="also run each ring deck in ngspice and compare the periods")
@click.option("--measured", default=None, help="CSV of measured frequencies: stages,link,frequency_hz")
@click.option("--slew-start", default="0.1", show_default=True,
              help="start of the slew iteration: ns, or with a SPICE suffix")
@click.option("--kit", "kit_name", default="sky130A", show_default=True)
@click.option("--netlists", default="build/extracted", show_default=True)
@click.option("--run-dir", default="build/ro", show_default=True)
@jobs_option("ring decks at once (default: one a stage count, up to the cores this process may use)")
def ro(stage_cell, stages, link_text, library, simulate, measured, slew_start, kit_name, netlists, run_dir, jobs):
    """Ring oscillator period with one link in each stage."""
    from .ro import ro_command

    library = library_file(library)
    kit = Kit(kit_name)
    click.echo(ro_command(
        kit, library, stage_cell, stages, link_text, simulate=simulate, measured=measured, slew_start=slew_start,
        netlist_dir=netlists, run_root=run_dir, jobs=jobs, progress=progress_line,
    ))


if __name__ == "__main__":
    main()
