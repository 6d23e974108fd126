"""Measures LU.b and the wide-metal spacing rules of SG13G2 on a GDS file."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)

# layer: (wider than, space, parallel run above), all in um
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.30, 0.22, 1.0), (10.0, 0.60, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}
SAMPLE_STEP = 0.05


class RuleError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer, required):
    index = layout.find_layer(*layer)
    if index is None:
        if required:
            raise RuleError(f"layer {layer[0]}/{layer[1]} is missing")
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merged_semantics = True
    for polygon in found.each_merged():
        if not polygon.is_box() and any(e.dx() and e.dy() for e in polygon.each_edge()):
            raise RuleError(f"layer {layer[0]}/{layer[1]} holds a non-manhattan shape")
    return found.merged()


# LU.b

def samples(polygon, dbu):
    """Vertices of the polygon and a grid over it, in um."""
    box = polygon.bbox()
    step = int(round(SAMPLE_STEP / dbu))
    xs = np.append(np.arange(box.left, box.right, step), box.right)
    ys = np.append(np.arange(box.bottom, box.top, step), box.top)
    grid = np.array([(x, y) for x in xs for y in ys])
    if not polygon.is_box():
        grid = grid[[polygon.inside(db.Point(int(x), int(y))) for x, y in grid]]
    vertices = np.array([(p.x, p.y) for p in polygon.each_point_hull()])
    return np.vstack([vertices, grid.reshape(-1, 2)]) * dbu


def distance_to_edges(points, edges):
    """Distance from each point to the nearest of the segments (x0, y0, x1, y1)."""
    start, end = edges[:, :2], edges[:, 2:]
    along = end - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-18)
    t = ((points[:, None, :] - start[None]) * along[None]).sum(axis=2) / length[None]
    nearest = start[None] + np.clip(t, 0, 1)[..., None] * along[None]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def lu_b(layout, top):
    """Farthest sampled point of N+ Activ outside NWell from a contacted P+ Activ tie outside NWell."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV, True)
    cont = region(layout, top, CONT, True)
    psd = region(layout, top, PSD, False)
    nwell = region(layout, top, NWELL, False)
    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if n_plus.is_empty():
        raise RuleError("no N+ area outside a well")
    if ties.is_empty():
        raise RuleError("no substrate tie")

    # n+ and ties are disjoint, so the distance to the tie edges is the distance to the ties
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges()], dtype=float) * dbu
    farthest = 0.0
    for polygon in n_plus.each():
        points = samples(polygon, dbu)
        for chunk in range(0, len(points), 2000):
            farthest = max(farthest, float(distance_to_edges(points[chunk:chunk + 2000], edges).max()))
    return farthest


# wide-metal spacing

def rows(edges):
    """Edges as rows (x0, y0, x1, y1, outward x, outward y), in dbu."""
    # klayout keeps the inside of a polygon on the right of each edge
    table = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y, -np.sign(e.dy()), np.sign(e.dx())) for e in edges.each()]
    return np.array(table, dtype=np.int64).reshape(-1, 6)


def facing(wide_edge, edges, space, run, metal):
    """Edges that face wide_edge closer than space over a common run longer than run, with nothing between."""
    x0, y0, x1, y1, nx, ny = (int(v) for v in wide_edge)
    candidates = edges[(edges[:, 4] == -nx) & (edges[:, 5] == -ny)]
    across, along = (0, 1) if nx else (1, 0)
    gap = (candidates[:, across] - (x0 if nx else y0)) * (nx or ny)
    low = np.maximum(min(wide_edge[along], wide_edge[along + 2]), candidates[:, [along, along + 2]].min(axis=1))
    high = np.minimum(max(wide_edge[along], wide_edge[along + 2]), candidates[:, [along, along + 2]].max(axis=1))
    close = (gap > 0) & (gap < space) & (high - low > run)
    for f, g, a, b in zip(candidates[close], gap[close], low[close], high[close]):
        near, far = sorted([x0 if nx else y0, (x0 if nx else y0) + int(g) * (nx or ny)])
        between = db.Box(near, int(a), far, int(b)) if nx else db.Box(int(a), near, int(b), far)
        if (metal & db.Region(between)).is_empty():
            yield f


def wide_violations(layout, top):
    """Pairs of facing edges too close beside a wide line, counted once however many rules they break."""
    dbu = layout.dbu
    count = 0
    for name, (layer, rules) in WIDE_RULES.items():
        metal = region(layout, top, layer, False)
        if metal.is_empty():
            continue
        edges = rows(metal.edges())
        found = set()
        for width, space, run in rules:
            half = int(np.ceil((width / dbu + 1) / 2))
            wide = metal.sized(-half).sized(half) & metal

            # only the wide part's edges that are edges of the metal itself face a space
            for edge in rows(wide.edges() & metal.edges()):
                for f in facing(edge, edges, int(round(space / dbu)), int(round(run / dbu)), metal):
                    found.add(tuple(sorted([tuple(int(v) for v in edge[:4]), tuple(int(v) for v in f[:4])])))
        if found:
            print(f"{name}: {len(found)} spaces beside wide lines too small", file=sys.stderr)
        count += len(found)
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        layout, top = load(args.gds)
        farthest = lu_b(layout, top)
        violations = wide_violations(layout, top)
    except RuleError as error:
        sys.exit(f"rules: {error}")
    print(f"lu_b_farthest_um = {farthest:.3f}")
    print(f"wide_metal_violations = {violations}")


if __name__ == "__main__":
    main()
