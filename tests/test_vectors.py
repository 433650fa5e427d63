# ==========================================================================
# test_vectors.py   stimulus tables of the prio bench
# ==========================================================================

from pathlib import Path

from kospixelsizer import vectors

ROOT = Path(__file__).resolve().parents[1]


def test_committed_truth_table_is_the_generated_one():
    assert (ROOT / "benches" / "prio_truth.vec").read_text() == vectors.prio_truth()


def test_every_row_once():
    rows = [tuple(sorted(row.items())) for row in vectors.truth_rows()]
    assert len(rows) == len(set(rows)) == 64


def test_three_steps_a_row_with_freeze_low_first():
    steps = list(vectors.truth_steps())
    assert len(steps) == 3 * 64
    assert all(step["FREEZE"] == 0 and step["COL_RST"] == 0 for step in steps[::3])


def test_race_table_columns():
    lines = (ROOT / "benches" / "prio_race.vec").read_text().splitlines()
    table = [line.split() for line in lines if line and not line.startswith("*")]
    assert all(len(fields) == 7 for fields in table)
    times = [float(fields[0].rstrip("n")) for fields in table]
    assert times == sorted(set(times))
