import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)


def draw(tmp_path, shapes, name="case.gds"):
    """shapes: [(layer, (x1, y1, x2, y2) in um)] into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def transistor_and_tie(tie_x):
    """An N+ active 2 um square at the origin with Metal1 on it, and a 1 um pSD tie at tie_x."""
    return [(rules.ACTIV, (0, 0, 2, 2)), (M1, (0.5, 0.5, 1.5, 1.5)),
            (rules.ACTIV, (tie_x, 0, tie_x + 1, 1)), (rules.PSD, (tie_x - 0.2, -0.2, tie_x + 1.2, 1.2))]


def violations(path):
    return rules.check(path)[1]


# LU.b

def test_tie_within_20_um_passes(tmp_path):
    assert violations(draw(tmp_path, transistor_and_tie(19.5))) == 0


def test_tie_beyond_20_um_fails(tmp_path):
    assert violations(draw(tmp_path, transistor_and_tie(21.0))) == 1


def test_every_part_of_a_long_area_counts(tmp_path):
    # a 30 um N+ strip with its tie at one end: the far 10 um lie beyond reach
    shapes = transistor_and_tie(-2.0) + [(rules.ACTIV, (0, 0, 30, 1))]
    report, count = rules.check(draw(tmp_path, shapes))
    assert count == 1
    assert any(line.startswith("  LU.b") for line in report)


def test_diagonal_distance_is_euclidean(tmp_path):
    # the N+ corner at the origin lies 19.1 um from a tie at (13.5, 13.5) and 20.5 um from one at (14.5, 14.5)
    near = [(rules.ACTIV, (0, 0, 1, 1)), (M1, (0, 0, 1, 1)), (rules.ACTIV, (13.5, 13.5, 14.5, 14.5)), (rules.PSD, (13.5, 13.5, 14.5, 14.5))]
    far = [(rules.ACTIV, (0, 0, 1, 1)), (M1, (0, 0, 1, 1)), (rules.ACTIV, (14.5, 14.5, 15.5, 15.5)), (rules.PSD, (14.5, 14.5, 15.5, 15.5))]
    assert violations(draw(tmp_path, near, "near.gds")) == 0
    assert violations(draw(tmp_path, far, "far.gds")) == 1


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    shapes = transistor_and_tie(10.0) + [(rules.ACTIV, (40, 0, 42, 2)), (rules.NWELL, (39, -1, 43, 3))]
    assert violations(draw(tmp_path, shapes)) == 0


def test_tie_inside_a_well_is_no_substrate_tie(tmp_path):
    shapes = transistor_and_tie(10.0) + [(rules.NWELL, (9, -1, 12, 2))]
    assert violations(draw(tmp_path, shapes)) == 1


def test_no_n_plus_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="N\\+"):
        rules.check(draw(tmp_path, [(M1, (0, 0, 1, 1))]))


# WIDE LINES

def pair(layer, width, space, run, narrow=0.2):
    """A line of this width and a narrow neighbour beside it over this run."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + narrow))]


def with_tie(shapes):
    return transistor_and_tie(3.0) + [(layer, (x1, y1 - 10, x2, y2 - 10)) for layer, (x1, y1, x2, y2) in shapes]


@pytest.mark.parametrize("layer, width, space, run, expected", [
    (M1, 0.5, 0.20, 5.0, 1),      # M1.e: wide, close, long
    (M1, 0.5, 0.23, 5.0, 0),
    (M1, 0.25, 0.20, 5.0, 0),     # not wide
    (M1, 0.5, 0.20, 0.8, 0),      # run too short
    (M1, 12.0, 0.5, 12.0, 1),     # M1.f
    (M1, 12.0, 0.61, 12.0, 0),
    (M2, 0.5, 0.22, 5.0, 1),      # Mn.e
    (M2, 0.5, 0.25, 5.0, 0),
    (M5, 0.5, 0.22, 5.0, 1),
    (M5, 12.0, 0.5, 12.0, 1),     # Mn.f
    (TM2, 6.0, 4.0, 60.0, 1),     # TM2.bR
    (TM2, 6.0, 5.2, 60.0, 0),
    (TM2, 6.0, 4.0, 40.0, 0),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run, expected):
    assert violations(draw(tmp_path, with_tie(pair(layer, width, space, run)))) == expected


def test_two_wide_lines_close_count_once(tmp_path):
    # both lines wide: each shields its own edge in the separation check
    close = [(M1, (0, 0, 5.0, 0.5)), (M1, (0, 0.7, 5.0, 1.2))]
    far = [(M1, (0, 0, 5.0, 0.5)), (M1, (0, 0.73, 5.0, 1.23))]
    assert violations(draw(tmp_path, with_tie(close), "close.gds")) == 1
    assert violations(draw(tmp_path, with_tie(far), "far.gds")) == 0


def test_rule_names_the_layer_it_fails(tmp_path):
    report, _ = rules.check(draw(tmp_path, with_tie(pair(M2, 0.5, 0.22, 5.0))))
    assert any(line.startswith("  Mn.e Metal2") for line in report)
    assert not any(line.startswith("  M1.e") for line in report)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(rules.RuleError):
        rules.check(garbled)
    assert rules.main([str(garbled)]) == 1


def test_main_exit_codes(tmp_path):
    assert rules.main([str(draw(tmp_path, transistor_and_tie(5.0)))]) == 0
    assert rules.main([str(draw(tmp_path, transistor_and_tie(25.0), "bad.gds"))]) == 1
    assert rules.main([]) == 2
