# -----------------------------------------------------------------------------
# pattern.py  unit patterns of the array primitives
# -----------------------------------------------------------------------------
"""Unit patterns shared by the array primitives (npn_array, mirror_cc).

One string per row, bottom row first; a capital letter is a group's unit, 'x' a dummy. A drawn
dummy stands only at the ends of a row, where it is tied to the ring. Centroids are in unit
pitches (column, row) from the bottom-left unit.
"""
from __future__ import annotations

from .params import ParamError

DUMMY = "x"
CENTROID_TOL_PITCH = 0.05     # default: group centroids within 1/20 of a unit pitch in x and in y
CENTROID_TOL_RANGE = (0.0, 0.5)


def check(prim: str, pattern, letters: str, inner_dummies: bool = False) -> tuple[str, ...]:
    """The pattern as a tuple of rows, or ParamError: equal non-empty rows, only the groups'
    letters and dummies, dummies only at the ends of a row (unless inner_dummies), every group placed."""
    if isinstance(pattern, str):
        raise ParamError(prim, "pattern", pattern, "a list of row strings, bottom row first")
    pattern = tuple(pattern)
    if not pattern or any(not isinstance(r, str) or not r for r in pattern):
        raise ParamError(prim, "pattern", pattern, "one or more non-empty row strings")
    if len({len(r) for r in pattern}) != 1:
        raise ParamError(prim, "pattern", pattern, "rows of equal length")
    used = set("".join(pattern))
    bad = used - set(letters) - {DUMMY}
    if bad:
        raise ParamError(prim, "pattern", "".join(sorted(bad)),
                         f"letters {letters} for the {len(letters)} groups, '{DUMMY}' for a dummy")
    inner = inner_dummy_rows(pattern)
    if inner and not inner_dummies:
        raise ParamError(prim, "pattern", inner[0], f"dummies '{DUMMY}' only at the ends of a row (they are tied to the ring there)")
    missing = set(letters) - used
    if missing:
        raise ParamError(prim, "pattern", "".join(sorted(missing)), "every group's letter placed at least once")
    return pattern


def inner_dummy_rows(pattern) -> list[str]:
    """Rows holding a dummy between two units."""
    return [r for r in pattern if DUMMY in r.strip(DUMMY)]


def centroids(pattern, letters: str) -> dict[str, tuple[float, float]]:
    """Centroid (column, row) of each group's units, in unit pitches from the bottom-left unit."""
    out = {}
    for ch in letters:
        pts = [(c, r) for r, row in enumerate(pattern) for c, x in enumerate(row) if x == ch]
        out[ch] = (sum(c for c, _ in pts) / len(pts), sum(r for _, r in pts) / len(pts))
    return out


def centroid_offset(pattern, letters: str) -> tuple[float, float]:
    """Largest distance between two groups' centroids, in pitches, in x and in y."""
    cs = list(centroids(pattern, letters).values())
    return (max(c[0] for c in cs) - min(c[0] for c in cs), max(c[1] for c in cs) - min(c[1] for c in cs))


def check_tolerance(prim: str, common_centroid, centroid_tol_pitch) -> None:
    if not isinstance(common_centroid, bool):
        raise ParamError(prim, "common_centroid", common_centroid, "true or false")
    lo, hi = CENTROID_TOL_RANGE
    if isinstance(centroid_tol_pitch, bool) or not isinstance(centroid_tol_pitch, (int, float)) \
            or not lo <= centroid_tol_pitch <= hi:
        raise ParamError(prim, "centroid_tol_pitch", centroid_tol_pitch, f"{lo:g} to {hi:g} of a unit pitch")


def check_centroid(prim: str, pattern, letters: str, centroid_tol_pitch: float) -> None:
    """Refuse a pattern declared common-centroid whose group centroids lie more than
    centroid_tol_pitch apart in x or in y."""
    dx, dy = centroid_offset(pattern, letters)
    if max(dx, dy) > centroid_tol_pitch + 1e-9:
        at = ", ".join(f"{ch} ({x:.3f}, {y:.3f})" for ch, (x, y) in centroids(pattern, letters).items())
        raise ParamError(prim, "pattern", list(pattern),
                         f"group centroids within {centroid_tol_pitch:g} pitch of each other in x and y, as"
                         f" common_centroid declares; centroids (column, row) {at}: {dx:.3f} x, {dy:.3f} y apart")
