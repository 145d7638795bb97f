import argparse
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# SG13G2 LAYERS (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOLERANCE = 0.001  # um, the layout grid
MAX_CELLS = 2_000_000


# LAYERS

def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    layout = db.Layout()
    # KLayout prints reader warnings on stdout, where they would read as figures.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise MeasureError(f"{path}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise MeasureError(f"{path.name}: no cell '{name}'")
    cell = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    return layout.dbu, nplus, ties


def tie_edges(ties, dbu):
    """Tie boundaries as segments in um, holes included."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def trapezoids(polygon, dbu):
    """Horizontal trapezoids as (bottom, top, left and right x at the bottom, at the top)."""
    result = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        points = [(point.x * dbu, point.y * dbu) for point in piece.each_point()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        result.append((bottom, top, min(low), max(low), min(high), max(high)))
    return result


# DISTANCE

def distances(points, edges, chunk=2048):
    """Distance from each point to the nearest segment."""
    start = edges[:, 0:2]
    along = edges[:, 2:4] - start
    length = np.maximum(np.sum(along * along, axis=1), 1e-30)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - start[None, :, :]
        fraction = np.clip(np.sum(offset * along[None, :, :], axis=2) / length, 0.0, 1.0)
        nearest = start[None, :, :] + fraction[:, :, None] * along[None, :, :]
        result[first:first + chunk] = np.min(np.linalg.norm(block[:, None, :] - nearest, axis=2), axis=1)
    return result


def candidates(corners, edges):
    """Segments that can hold the nearest tie point of some point of the convex hull of corners.

    Every point of the hull lies within reach of the tie vertex whose farthest corner is
    nearest, so a segment whose bounding box is farther from the hull's box than that is left out.
    """
    vertices = np.concatenate((edges[:, 0:2], edges[:, 2:4]))
    reach = np.min(np.max(np.linalg.norm(vertices[:, None, :] - corners[None, :, :], axis=2), axis=1))
    low, high = corners.min(axis=0), corners.max(axis=0)
    box_low = np.minimum(edges[:, 0:2], edges[:, 2:4])
    box_high = np.maximum(edges[:, 0:2], edges[:, 2:4])
    gap = np.maximum(np.maximum(box_low - high, low - box_high), 0.0)
    return edges[np.linalg.norm(gap, axis=1) <= reach + TOLERANCE]


def mapped(piece, u, v):
    """Points of a trapezoid at fractions u (across) and v (up)."""
    bottom, top, left0, right0, left1, right1 = piece
    left = left0 + v * (left1 - left0)
    right = right0 + v * (right1 - right0)
    return np.stack((left + u * (right - left), bottom + v * (top - bottom)), axis=-1)


def farthest(pieces, edges, best=(-1.0, None, None)):
    """Largest distance to a tie over the trapezoids, by branch and bound.

    A cell of a trapezoid maps to a smaller trapezoid, whose points all lie within the
    largest corner distance of its centre, and the distance to the ties moves by no more
    than the point does. So a cell whose centre distance plus that radius does not beat the
    best point found by TOLERANCE is dropped, and the result is within TOLERANCE of the truth.
    """
    best_distance, best_point, best_piece = best
    queue = []
    for index, piece in enumerate(pieces):
        corners = mapped(piece, np.array([0.0, 1.0, 0.0, 1.0]), np.array([0.0, 0.0, 1.0, 1.0]))
        near = candidates(corners, edges)
        reached = distances(corners, near)
        if reached.max() > best_distance:
            best_distance = float(reached.max())
            best_point = corners[int(np.argmax(reached))]
            best_piece = index
        queue.append((index, near, np.array([[0.0, 1.0, 0.0, 1.0]])))

    for index, near, cells in queue:
        piece = pieces[index]
        while len(cells):
            u0, u1, v0, v1 = cells.T
            centres = mapped(piece, (u0 + u1) / 2, (v0 + v1) / 2)
            corners = np.stack([mapped(piece, u, v) for u, v in ((u0, v0), (u1, v0), (u0, v1), (u1, v1))], axis=1)
            radius = np.max(np.linalg.norm(corners - centres[:, None, :], axis=2), axis=1)
            reached = distances(centres, near)
            highest = int(np.argmax(reached))
            if reached[highest] > best_distance:
                best_distance = float(reached[highest])
                best_point = centres[highest]
                best_piece = index
            open_cells = cells[reached + radius > best_distance + TOLERANCE]
            if not len(open_cells):
                break
            if len(open_cells) > MAX_CELLS:
                raise MeasureError(f"the search in an N+ area passed {MAX_CELLS} cells")

            # halve each cell across its longer side
            u0, u1, v0, v1 = open_cells.T
            bottom, top, left0, right0, left1, right1 = piece
            width = (u1 - u0) * max(right0 - left0, right1 - left1)
            height = (v1 - v0) * (top - bottom)
            across = width >= height
            middle_u, middle_v = (u0 + u1) / 2, (v0 + v1) / 2
            first = np.where(across[:, None], np.stack((u0, middle_u, v0, v1), axis=1),
                             np.stack((u0, u1, v0, middle_v), axis=1))
            second = np.where(across[:, None], np.stack((middle_u, u1, v0, v1), axis=1),
                              np.stack((u0, u1, middle_v, v1), axis=1))
            cells = np.concatenate((first, second))
    return best_distance, best_point, best_piece


# AREAS

def worst_area(nplus, edges, dbu):
    """The N+ area farthest from a tie: distance, farthest point and the area's box."""
    areas = list(nplus.each())
    pieces = []
    owners = []
    for number, polygon in enumerate(areas):
        for piece in trapezoids(polygon, dbu):
            pieces.append(piece)
            owners.append(number)

    # bound each piece by its corners first, so the far ones are searched first
    order = sorted(range(len(pieces)), key=lambda index: -upper_bound(pieces[index], edges))
    distance, point, piece = farthest([pieces[index] for index in order], edges)
    box = areas[owners[order[piece]]].bbox()
    return distance, point, box, len(areas)


def upper_bound(piece, edges):
    corners = mapped(piece, np.array([0.0, 1.0, 0.0, 1.0]), np.array([0.0, 0.0, 1.0, 1.0]))
    centre = corners.mean(axis=0)
    radius = np.max(np.linalg.norm(corners - centre, axis=1))
    return float(distances(centre[None, :], candidates(corners, edges))[0] + radius)


def measure(gds, cell):
    dbu, nplus, ties = load(gds, cell)
    if nplus.is_empty():
        raise MeasureError(f"{Path(gds).name}: cell '{cell}' holds no N+ area outside an n-well")
    if ties.is_empty():
        raise MeasureError(f"{Path(gds).name}: cell '{cell}' holds no substrate tie")
    edges = tie_edges(ties, dbu)

    distance, point, box, count = worst_area(nplus, edges, dbu)
    details = [
        f"# {gds}, cell {cell}: {count} N+ areas, {len(list(ties.each()))} substrate ties",
        f"# worst N+ area from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f},"
        f" {box.top * dbu:.3f}) um, farthest at ({point[0]:.3f}, {point[1]:.3f}) um",
    ]
    return distance, details


def main(argv):
    parser = argparse.ArgumentParser(
        description="Largest distance from any point of an N+ area outside an n-well to a substrate tie, "
                    "in each drawn block and over all of them.")
    parser.add_argument("blocks", nargs="*", metavar="GDS CELL", default=["build/layout/core.gds", "core"],
                        help="pairs of a GDS file and its top cell")
    args = parser.parse_args(argv)
    if len(args.blocks) % 2:
        raise MeasureError("give each GDS file with its cell: GDS CELL [GDS CELL ...]")
    pairs = list(zip(args.blocks[0::2], args.blocks[1::2]))
    cells = [cell for _, cell in pairs]
    if len(set(cells)) != len(cells):
        raise MeasureError(f"a cell is named twice: {' '.join(cells)}")

    lines, worst = [], 0.0
    for gds, cell in pairs:
        distance, details = measure(gds, cell)
        lines += details
        if len(pairs) > 1:
            lines.append(wrdata.format_figure(f"lu_b_{cell}_um", distance))
        worst = max(worst, distance)
    lines.append(f"# the largest distance lies between the figure and {TOLERANCE:g} um more")
    lines.append(wrdata.format_figure("lu_b_max_um", worst))
    return lines


if __name__ == "__main__":
    wrdata.run(main)
