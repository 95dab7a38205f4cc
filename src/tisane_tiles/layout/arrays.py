# Common-centroid arrays of unit devices

import math

from .rows import common_centroid_counts

# Kind of the dummy units that square an array's rows
DUMMY = "D"


class ArrayError(ValueError):
    """Finger counts that no array of the asked rows places about one exact centroid."""


def split_over_rows(kind, count, rows):
    """Counts of one kind in each row, equal in rows that mirror each other about the array's middle.

    An even count is split as pairs of fingers first, so that every row takes an even share where it can,
    and one row holds at most one odd kind. Otherwise the fingers are split one by one. The remainder beyond
    an even share goes in pairs to the rows nearest the middle, and one to the middle row of an odd number
    of rows; an odd remainder over an even number of rows has no such split.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ArrayError(f"{kind} has {count!r} fingers, not a whole number of at least 1")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ArrayError(f"an array of {rows!r} rows is not an array")
    if count % 2 == 0:
        try:
            return [2 * share for share in mirrored_shares(kind, count // 2, rows)]
        except ArrayError:
            pass
    return mirrored_shares(kind, count, rows)


def mirrored_shares(kind, count, rows):
    """Split count units over rows, equal in mirrored rows, the remainder nearest the middle."""
    share, rest = divmod(count, rows)
    counts = [share] * rows
    if rest % 2 and rows % 2 == 0:
        raise ArrayError(f"{kind}'s {count} fingers leave {rest} over {rows} rows, which no two mirrored rows share")

    # Hand the remainder to the middle row first, then to mirrored pairs of rows moving outward
    middle = (rows - 1) / 2
    order = sorted(range(rows), key=lambda row: (abs(row - middle), row))
    if rest % 2:
        counts[rows // 2] += 1
        rest -= 1
    pairs = [row for row in order if row < middle]
    for row in pairs[:rest // 2]:
        counts[row] += 1
        counts[rows - 1 - row] += 1
    return counts


def interleave(counts):
    """Spread the kinds of one half row evenly, largest first, by the deficit of each kind against its share."""
    total = sum(counts.values())
    placed = {kind: 0 for kind in counts}
    order = []
    for position in range(total):
        # Take the kind that has fallen furthest behind its even share at this position
        def behind(kind):
            return (position + 1) * counts[kind] / total - placed[kind]
        kind = max((kind for kind in counts if placed[kind] < counts[kind]), key=lambda k: (behind(k), counts[k], k))
        placed[kind] += 1
        order.append(kind)
    return order


def palindrome_row(counts):
    """One row whose order reads the same both ways: half, the one odd kind at the centre, the half reversed."""
    try:
        common_centroid_counts(counts)
    except ValueError as error:
        raise ArrayError(f"a row of {counts}: {error}") from None
    odd = [kind for kind, count in counts.items() if count % 2]
    half = interleave({kind: count // 2 for kind, count in counts.items() if count // 2})
    return half + odd + half[::-1]


def plan(groups, rows):
    """Rows of unit kinds that give every group one centroid at the array's centre.

    Each row reads the same from both ends, and rows that mirror each other about the middle hold the same
    counts, so every group's centroid lies at the centre in x and in y. Rows are squared with dummies: one at
    the centre of a row that needs an odd count, the rest in pairs at its two ends. Refuses counts that give a
    row two odd kinds, or a group an odd share of an even number of rows.
    """
    if not groups:
        raise ArrayError("an array needs at least one group")
    if DUMMY in groups:
        raise ArrayError(f"{DUMMY} is the dummies' kind and cannot be a group")
    per_row = [{} for _ in range(rows)]
    for kind, count in groups.items():
        for row, share in enumerate(split_over_rows(kind, count, rows)):
            if share:
                per_row[row][kind] = share

    # Square the rows, a centre dummy first where a row's parity differs from the longest's
    width = max(sum(row.values()) for row in per_row)
    planned = []
    for counts in per_row:
        short = width - sum(counts.values())
        centre = short % 2
        if centre and any(count % 2 for count in counts.values()):
            raise ArrayError(f"a row of {counts} needs a centre dummy beside its odd kind to reach {width} units")
        row = palindrome_row({**counts, **({DUMMY: 1} if centre else {})})
        ends = [DUMMY] * (short // 2)
        planned.append(ends + row + ends)
    return planned


def centroids(planned, pitch_x=1.0, pitch_y=1.0):
    """Centroid of every kind of a plan, in pitches from the first unit of the first row."""
    sums = {}
    for y, row in enumerate(planned):
        for x, kind in enumerate(row):
            total = sums.setdefault(kind, [0.0, 0.0, 0])
            total[0] += x * pitch_x
            total[1] += y * pitch_y
            total[2] += 1
    return {kind: (sx / n, sy / n) for kind, (sx, sy, n) in sums.items()}


def worst_offset(planned, kinds):
    """The largest distance in pitches between the centroids of any two of the given kinds, with the pair."""
    found = centroids(planned)
    missing = [kind for kind in kinds if kind not in found]
    if missing:
        raise ArrayError(f"the plan has no unit of {', '.join(missing)}")
    worst = (0.0, None)
    listed = list(kinds)
    for i, first in enumerate(listed):
        for second in listed[i + 1:]:
            distance = math.dist(found[first], found[second])
            if distance > worst[0] or worst[1] is None:
                worst = (distance, (first, second))
    return worst
