import itertools
from collections import Counter

import pytest

from ostprim.geometry import PatternError, centroid, common_centroid, interdigitate
from ostprim.kits.base import ParameterError
from ostprim.primitives import diff_pair

INTERDIGITATED = [{"A": 2, "B": 4}, {"A": 1, "B": 3}, {"A": 1, "B": 2, "C": 3}, {"A": 2, "B": 3, "C": 6}, {"A": 5, "B": 3, "C": 2}]
CENTRED = [{"A": 2, "B": 4}, {"A": 1, "B": 4}, {"A": 2, "B": 4, "C": 1}, {"A": 2, "B": 2, "C": 4}, {"A": 6, "B": 2, "C": 3}]
IMPOSSIBLE = [{"A": 1, "B": 3}, {"A": 3, "B": 3}, {"A": 1, "B": 1, "C": 1}, {"A": 1, "B": 1, "C": 2}]
FEASIBLE_NOT_MIRRORED = [{"A": 3, "B": 3, "C": 1}, {"A": 3, "B": 3, "C": 3}]


def label(counts):
    return ",".join(f"{name}{count}" for name, count in counts.items())


def orders(counts):
    """The same counts in every order of their keys."""
    return [dict(items) for items in itertools.permutations(counts.items())]


def spread_error(sequence):
    """Worst distance of a unit from its even place, in unit pitches.

    Unit k of a device with n units among N belongs at (k + 0.5) * N / n - 0.5."""
    total = len(sequence)
    worst = 0.0
    for name, count in Counter(sequence).items():
        places = [i for i, unit in enumerate(sequence) if unit == name]
        for k, place in enumerate(places):
            worst = max(worst, abs(place - ((k + 0.5) * total / count - 0.5)))
    return worst


def arrangements(counts):
    """Every distinct sequence holding the counts."""
    if not any(counts.values()):
        yield ""
        return
    for name in sorted(counts):
        if counts[name]:
            rest = dict(counts, **{name: counts[name] - 1})
            for tail in arrangements(rest):
                yield name + tail


def has_common_centroid(counts):
    middle = (sum(counts.values()) - 1) / 2
    return any(all(centroid(sequence, name) == middle for name in counts) for sequence in arrangements(counts))


# INTERDIGITATE

@pytest.mark.parametrize("counts", INTERDIGITATED, ids=label)
def test_interdigitate_holds_counts_and_spreads_evenly(counts):
    results = {interdigitate(ordered) for ordered in orders(counts)}
    assert len(results) == 1
    sequence = results.pop()
    assert Counter(sequence) == Counter(counts)
    assert spread_error(sequence) <= (len(counts) - 1) / 2


def test_spread_error_finds_the_worst_unit_at_either_end():
    assert spread_error("AAABBB") == 2.5
    assert spread_error("BBBAAA") == 2.5
    assert spread_error("ABABAB") == 0.5


# COMMON CENTROID

@pytest.mark.parametrize("counts", CENTRED, ids=label)
def test_common_centroid_holds_counts_on_the_centre(counts):
    results = {common_centroid(ordered) for ordered in orders(counts)}
    assert len(results) == 1
    sequence = results.pop()
    assert Counter(sequence) == Counter(counts)
    middle = (len(sequence) - 1) / 2
    assert {name: centroid(sequence, name) for name in counts} == {name: middle for name in counts}


@pytest.mark.parametrize("counts", IMPOSSIBLE, ids=label)
def test_impossible_common_centroid_raises(counts):
    assert not has_common_centroid(counts)
    for ordered in orders(counts):
        with pytest.raises(PatternError):
            common_centroid(ordered)


@pytest.mark.xfail(strict=True, reason="common_centroid draws mirror-symmetric rows only, so counts whose "
                   "centroid needs a row that is not mirrored are refused")
@pytest.mark.parametrize("counts", FEASIBLE_NOT_MIRRORED, ids=label)
def test_feasible_common_centroid_is_given(counts):
    assert has_common_centroid(counts)
    sequence = common_centroid(counts)
    middle = (len(sequence) - 1) / 2
    assert all(centroid(sequence, name) == middle for name in counts)


def test_centroid_oracle_sees_both_outcomes():
    assert has_common_centroid({"A": 2, "B": 1})
    assert not has_common_centroid({"A": 1, "B": 1})


# DIFF PAIR COLUMNS

def column_faults(gates, columns):
    faults = []
    if len(columns) != len(gates) + 1:
        faults.append(f"{len(columns)} columns for {len(gates)} gates")
    for k, column in enumerate(columns):
        if column != "S" and not column.startswith("D"):
            faults.append(f"column {k} ({column}) is neither a source nor a drain")
        if k and (column == "S") == (columns[k - 1] == "S"):
            faults.append(f"columns {k - 1} and {k} are both {'sources' if column == 'S' else 'drains'}")
        if column.startswith("D"):
            owners = {gates[j] for j in (k - 1, k) if 0 <= j < len(gates)}
            if owners != {column[1:]}:
                faults.append(f"drain column {k} ({column}) sits beside gates of {sorted(owners)}")
    return faults


FINGER_COUNTS = range(diff_pair.FINGERS[0], diff_pair.FINGERS[1] + 1, diff_pair.FINGERS[2])
SEQUENCES = [(fingers, pattern) for fingers in FINGER_COUNTS for pattern in diff_pair.PATTERNS
             if pattern == "interdigitated" or fingers % 4 == 0]


@pytest.mark.parametrize("fingers, pattern", SEQUENCES)
def test_diff_pair_sequence_gives_valid_columns(fingers, pattern):
    gates = diff_pair.sequence(diff_pair.DiffPairParams(fingers=fingers, pattern=pattern))
    assert Counter(gates) == {"A": fingers, "B": fingers}
    columns = diff_pair.columns_of(gates)
    assert column_faults(gates, columns) == []
    assert columns[0] == columns[-1] == "S"
    assert columns.count("DA") == columns.count("DB")
    if pattern == "common_centroid":
        assert centroid(gates, "A") == centroid(gates, "B") == (len(gates) - 1) / 2


@pytest.mark.parametrize("fingers", [f for f in FINGER_COUNTS if f % 4])
def test_common_centroid_pair_needs_units_in_pairs(kit, fingers):
    params = diff_pair.DiffPairParams(fingers=fingers, pattern="common_centroid", w=1.0, l=0.15)
    with pytest.raises(ParameterError, match="fingers"):
        diff_pair.check(kit, params)


def test_column_check_reports_faults():
    assert column_faults("AABB", ["S", "DA", "S", "DB", "S"]) == []
    assert column_faults("AB", ["S", "DA", "S"]) == ["drain column 1 (DA) sits beside gates of ['A', 'B']"]
    assert column_faults("AB", ["DA", "DA", "S"]) == ["columns 0 and 1 are both drains",
                                                      "drain column 1 (DA) sits beside gates of ['A', 'B']"]
    assert column_faults("AB", ["DA", "S"]) == ["2 columns for 2 gates"]


@pytest.mark.parametrize("gates", ["ABAB", "AABBAB", "BAABA"])
def test_shared_drain_raises(gates):
    with pytest.raises(PatternError):
        diff_pair.columns_of(gates)
