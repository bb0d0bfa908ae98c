import functools
import importlib.util
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lerpot_channel.gds"
POLYRES = (128, 0)
TAP_UNITS = (1, 2, 5, 10)


def load_script():
    spec = importlib.util.spec_from_file_location("lerpot_channel", ROOT / "layout" / "lerpot_channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


channel = load_script()


# CHECKS
def match_bodies(table, dummy_rows, bodies):
    """Each half named by the placement table is found as one rppd body on its row."""
    errors, halves, used = [], {}, set()
    for unit, rows in [*table.items(), *[(None, (row,)) for row in dummy_rows]]:
        for row in rows:
            y = channel.row_y(row)
            found = [n for n, (_, centre_y) in enumerate(bodies) if abs(centre_y - y) < 0.01]
            if len(found) != 1:
                errors.append(f"row {row} (y = {y} um) holds {len(found)} base halves, not 1")
                continue
            used.add(found[0])
            if unit is not None:
                halves.setdefault(unit, []).append(bodies[found[0]])
    errors += [f"a base half at {bodies[n]} is on no row of the placement table" for n in range(len(bodies)) if n not in used]
    return halves, errors


def centroid_errors(halves, centre, step):
    """Every unit and every tap's sub-string must share the array centre within one grid step."""
    groups = {f"unit {unit}": points for unit, points in halves.items()}
    for last in TAP_UNITS:
        groups[f"string to TAP{last}"] = [point for unit in range(1, last + 1) for point in halves.get(unit, [])]
    errors = []
    for name, points in groups.items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        off = max(abs(x - centre[0]), abs(y - centre[1]))
        if off > step + 1e-6:
            errors.append(f"{name}: centroid off the array centre by {off:.2f} um ({x:.2f}, {y:.2f} against {centre[0]:.2f}, {centre[1]:.2f})")
    return errors


def check(table, dummy_rows, bodies):
    halves, errors = match_bodies(table, dummy_rows, bodies)
    if errors:
        return errors
    centre_x = sum(x for x, _ in bodies) / len(bodies)
    centre_y = sum(y for _, y in bodies) / len(bodies)
    return centroid_errors(halves, (centre_x, centre_y), channel.ROW_PITCH)


# GDS
def rppd_bodies(path):
    """Centre and length of every rppd body, in um."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    bodies = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        bodies.append((round(box.center().x, 3), round(box.center().y, 3), max(box.width(), box.height())))
    return bodies


def base_halves(path):
    """Centres of the rppd bodies as long as a base half."""
    return [(x, y) for x, y, length in rppd_bodies(path) if abs(length - channel.HALF_LENGTH) < 0.01]


def trim_strips(path):
    """Centres and lengths of the rppd bodies shorter than a base half."""
    return [body for body in rppd_bodies(path) if body[2] < channel.HALF_LENGTH - 0.01]


def trim_centroids(strips):
    """Each unit's trim elements, found in its own slot column, as a length-weighted centroid."""
    centroids, errors = {}, []
    for unit in channel.HALF_ROWS:
        x0, y0, _ = channel.unit_origin(unit)
        mine = [(x, y, length) for x, y, length in strips
                if x0 <= x < x0 + channel.COLUMN_WIDTH and y0 <= y < y0 + channel.TIER_Y[1] - channel.TIER_Y[0]]
        if len(mine) != len(channel.STRIPS):
            errors.append(f"unit {unit}: {len(mine)} trim strips in its slot column, not {len(channel.STRIPS)}")
            continue
        total = sum(length for *_, length in mine)
        centroids[unit] = (sum(x * length for x, _, length in mine) / total,
                           sum(y * length for _, y, length in mine) / total)
    return centroids, errors


@functools.cache
def drawn():
    assert GDS.exists(), f"{GDS.relative_to(ROOT)} is missing; build it with 'make layout'"
    return base_halves(GDS)


def drawn_like(table, dummy_rows):
    x = channel.ARRAY_X + channel.HALF_LENGTH / 2
    rows = [row for rows in table.values() for row in rows] + list(dummy_rows)
    return [(x, channel.row_y(row)) for row in rows]


# TESTS
def test_every_half_drawn_on_its_row():
    assert len(drawn()) == 2 * len(channel.HALF_ROWS) + len(channel.DUMMY_ROWS)
    _, errors = match_bodies(channel.HALF_ROWS, channel.DUMMY_ROWS, drawn())
    assert not errors, "\n".join(errors)


def test_units_and_taps_share_the_array_centre():
    errors = check(channel.HALF_ROWS, channel.DUMMY_ROWS, drawn())
    assert not errors, "\n".join(errors)


def test_mirrored_table_passes():
    table = {unit: (unit, 21 - unit) for unit in range(1, 11)}
    assert check(table, (0, 21), drawn_like(table, (0, 21))) == []


def test_shifted_halves_are_caught():
    table = {unit: (unit, unit + 10) for unit in range(1, 11)}
    errors = check(table, (0, 21), drawn_like(table, (0, 21)))
    assert any(error.startswith("unit 1:") for error in errors)
    assert any(error.startswith("string to TAP1:") for error in errors)
    assert not any(error.startswith("unit 5:") for error in errors)


def test_missing_half_is_caught():
    table = {unit: (unit, 21 - unit) for unit in range(1, 11)}
    bodies = drawn_like(table, (0, 21))[1:]
    assert any("holds 0 base halves" in error for error in check(table, (0, 21), bodies))


# The trim elements sit in the switch band, outside the common centroid. Unit 1's lie about
# 84 um from the mean of all of them, which the README states.
def test_trim_elements_in_their_unit_columns():
    centroids, errors = trim_centroids(trim_strips(GDS))
    assert not errors, "\n".join(errors)
    mean_x = sum(x for x, _ in centroids.values()) / len(centroids)
    mean_y = sum(y for _, y in centroids.values()) / len(centroids)
    off = math.hypot(centroids[1][0] - mean_x, centroids[1][1] - mean_y)
    assert 80 < off < 90


def test_trim_strip_missing_from_a_unit_is_caught():
    centroids, _ = trim_centroids(trim_strips(GDS))
    strips = [strip for strip in trim_strips(GDS)
              if not (abs(strip[0] - centroids[3][0]) < channel.COLUMN_WIDTH / 2 and strip[1] < channel.TIER_Y[1])]
    _, errors = trim_centroids(strips)
    assert any(error.startswith("unit 3:") for error in errors)
