# Index grids and their refinement

import json
from pathlib import Path

from ..errors import EclinkError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Refinement limits, as counts
MAX_PASSES = 3
MAX_VALUES = 16

# Refinement aims inside this share of the bound, so that a point between grid points has margin
REFINE_SHARE = 0.5


class GridError(EclinkError):
    pass


def point_key(value):
    """Index values as dictionary keys, rounded to ten significant digits."""
    return float(f"{value:.10g}")


def own_load_index(index_2, kit_pf, own_pf):
    """A three-state output's load index from the kit's: the kit's capacitors beside the output (its index less
    kit_pf, the capacitance that the kit's index counts), plus the output's own written capacitance."""
    return [round(value - kit_pf + own_pf, 12) for value in index_2]


def bilinear(index_1, index_2, values, x, y):
    """Interpolate a table held as values[(x, y)] at a point inside the grid."""
    def bracket(index, point):
        if point < index[0] or point > index[-1]:
            raise GridError(f"{point} lies outside the index {index[0]} to {index[-1]}")
        for position in range(len(index) - 1):
            if point <= index[position + 1]:
                return position
        return len(index) - 2

    i = bracket(index_1, x)
    j = bracket(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return (
        values[(x0, y0)] * (1 - u) * (1 - v)
        + values[(x1, y0)] * u * (1 - v)
        + values[(x0, y1)] * (1 - u) * v
        + values[(x1, y1)] * u * v
    )


def grid_points(index_1, index_2):
    return [(x, y) for x in index_1 for y in index_2]


def centre_points(index_1, index_2):
    return [
        ((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
        for i in range(len(index_1) - 1)
        for j in range(len(index_2) - 1)
    ]


def axis_points(index_1, index_2):
    """Midpoints along each axis at the grid values of the other."""
    along_slew = [((index_1[i] + index_1[i + 1]) / 2, y) for i in range(len(index_1) - 1) for y in index_2]
    along_load = [(x, (index_2[j] + index_2[j + 1]) / 2) for x in index_1 for j in range(len(index_2) - 1)]
    return along_slew + along_load


def interval(index, value):
    """Number of the interval whose midpoint is value, or None for a grid value."""
    for position in range(len(index) - 1):
        if abs(value - (index[position] + index[position + 1]) / 2) <= 1e-12 * max(1.0, abs(value)):
            return position
    return None


def check_midpoints(index_1, index_2, tables, simulated, bound, share=1.0, names=TABLES):
    """Compare the interpolated tables with simulated points between grid points.

    tables and simulated map each table name of names to {(slew, load): value}. Returns the
    misses as (table, slew, load, table value, simulated value, allowed).
    """
    misses = []
    for name in names:
        if name not in simulated:
            continue
        for point, reference in sorted(simulated[name].items()):
            if point in tables[name]:
                continue
            estimate = bilinear(index_1, index_2, tables[name], *point)
            allowed = bound.allowed(reference, share)
            if abs(estimate - reference) > allowed:
                misses.append((name, point[0], point[1], estimate, reference, allowed))
    return misses


def split(index_1, index_2, misses, ratios=None):
    """Split the intervals that hold missed points; return the new indices.

    A point between two slew values at a grid load blames the slew interval,
    and one between two loads at a grid slew blames the load interval. A
    centre point blames the axis whose neighbouring axis points show the
    larger error (ratios maps a point to its error over the allowed error),
    or both axes where no axis point was simulated.
    """
    ratios = ratios or {}
    slew_splits = set()
    load_splits = set()
    centres = []
    for _, slew, load, *_ in misses:
        slew_interval = interval(index_1, slew)
        load_interval = interval(index_2, load)
        if slew_interval is not None and load_interval is not None:
            centres.append((slew_interval, load_interval))
        elif slew_interval is not None:
            slew_splits.add(slew_interval)
        elif load_interval is not None:
            load_splits.add(load_interval)

    for i, j in centres:
        if i in slew_splits or j in load_splits:
            continue
        middle_slew = point_key((index_1[i] + index_1[i + 1]) / 2)
        middle_load = point_key((index_2[j] + index_2[j + 1]) / 2)
        along_slew = [ratios.get((middle_slew, load)) for load in (index_2[j], index_2[j + 1])]
        along_load = [ratios.get((slew, middle_load)) for slew in (index_1[i], index_1[i + 1])]
        if None in along_slew or None in along_load:
            slew_splits.add(i)
            load_splits.add(j)
        elif max(along_slew) >= max(along_load):
            slew_splits.add(i)
        else:
            load_splits.add(j)

    def divided(index, chosen):
        values = list(index)
        for position in chosen:
            values.append((index[position] + index[position + 1]) / 2)
        return sorted(set(round(value, 12) for value in values))

    return divided(index_1, slew_splits), divided(index_2, load_splits)


def error_ratios(index_1, index_2, tables, simulated, bound, names=TABLES):
    """Worst error over the allowed error at each point between grid points."""
    ratios = {}
    for name in names:
        if name not in simulated:
            continue
        for point, reference in simulated[name].items():
            if point in tables[name]:
                continue
            estimate = bilinear(index_1, index_2, tables[name], *point)
            ratio = abs(estimate - reference) / bound.allowed(reference)
            ratios[point] = max(ratios.get(point, 0.0), ratio)
    return ratios


# Committed grids: grids/CORNER/CELL.json
def grid_path(grid_dir, corner, cell):
    return Path(grid_dir) / corner / f"{cell}.json"


def check_grid_folder(grid_dir, corner, given=True):
    """Refuse a grid folder that cannot hold the committed grids of the corner.

    A folder that was named must exist and hold the corner's folder. The default may be absent, and every cell then
    takes the kit's index values.
    """
    folder = Path(grid_dir)
    if folder.exists() and not folder.is_dir():
        raise GridError(f"grid folder {folder} is not a folder")
    if not given:
        return folder
    if not folder.is_dir():
        raise GridError(f"grid folder {folder} does not exist")
    if not (folder / corner).is_dir():
        raise GridError(f"grid folder {folder} holds no grids of corner {corner} ({folder / corner} is not a folder)")
    return folder


def load_grid(grid_dir, corner, cell):
    path = grid_path(grid_dir, corner, cell)
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        arcs = data["arcs"]
        for key, grid in arcs.items():
            for axis in ("index_1", "index_2"):
                values = [float(value) for value in grid[axis]]
                if len(values) < 2 or values != sorted(values) or len(set(values)) != len(values):
                    raise GridError(f"{path}: {key} {axis} is not a rising list of two or more values")
                grid[axis] = values
    except (ValueError, KeyError, TypeError) as error:
        raise GridError(f"{path}: not a grid file ({error})") from None
    return arcs


def load_receiver_grids(grid_dir, corner, cell):
    """Committed receiver grids of a cell's inputs, {pin: (index_1, index_2)}, or {} without any."""
    path = grid_path(grid_dir, corner, cell)
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
        found = {}
        for pin, grid in data.get("receivers", {}).items():
            axes = []
            for axis in ("index_1", "index_2"):
                values = [float(value) for value in grid[axis]]
                if len(values) < 2 or values != sorted(values) or len(set(values)) != len(values):
                    raise GridError(f"{path}: receiver {pin} {axis} is not a rising list of two or more values")
                axes.append(values)
            found[pin] = tuple(axes)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise GridError(f"{path}: not a grid file ({error})") from None
    return found


def save_grid(grid_dir, corner, cell, arcs, miss=None, receivers=None):
    """Write a cell's grids, and its receiver grids where given; miss names the bound that a failed refinement
    left unmet on them."""
    path = grid_path(grid_dir, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "generator": "eclink char --refine; refined from the kit's index values of the same cell and arc",
        "cell": cell,
        "corner": corner,
    }
    if miss:
        data["miss"] = miss
    data["arcs"] = {key: {"index_1": grid[0], "index_2": grid[1]} for key, grid in sorted(arcs.items())}
    if receivers:
        data["receivers"] = {pin: {"index_1": grid[0], "index_2": grid[1]} for pin, grid in sorted(receivers.items())}
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(data, indent=2) + "\n")
    temporary.replace(path)
    return path
