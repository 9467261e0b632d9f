# eclink command line

import sys

import click

from .errors import EclinkError
from .kit import Kit


def fail(message):
    click.echo(f"eclink: {message}", err=True)
    sys.exit(1)


class Commands(click.Group):
    """Turn eclink errors into one message and a non-zero status."""

    def invoke(self, context):
        try:
            return super().invoke(context)
        except EclinkError as error:
            fail(str(error))


@click.group(cls=Commands)
@click.version_option(package_name="eclink")
def main():
    """Liberty characterisation and link-delay models for sky130 cells."""


@main.command()
@click.argument("cells", nargs=-1, required=True)
@click.option("--kit", "kit_name", default="sky130A", show_default=True, help="kit under $PDK_ROOT")
@click.option("-o", "--out", "out_dir", default="build/extracted", show_default=True)
@click.option("-j", "--jobs", type=int, default=None, help="parallel Magic runs (default: cores)")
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
@click.option("-j", "--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
@click.option("--refine", is_flag=True, help="refine the index grids and write them to --grids")
@click.option("--run-dir", default="build/run", show_default=True)
def char(corner, out_dir, cells, kit_name, netlists, grids, jobs, refine, run_dir):
    """Characterise extracted cells into Liberty at one corner."""
    from .char.flow import characterise

    kit = Kit(kit_name)
    names = cells.split(",") if cells else None
    result = characterise(
        kit, corner, out_dir, cells=names, netlist_dir=netlists, grid_dir=grids,
        jobs=jobs, refine=refine, run_root=run_dir,
    )
    click.echo(result.summary())
    if result.failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
