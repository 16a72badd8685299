# --------------------------------------------------------------------------
# test_diff.py   entry comparison, ranking and report folder
# --------------------------------------------------------------------------

import csv
import itertools
import math

import pytest

from guardsig.diff import compare as diff, report as diffreport
from guardsig.diff.compare import DiffError, compare
from guardsig.diff.report import write_report

PREFIX = "sky130_fd_sc_hd__lpflow_"
CELL = PREFIX + "inputiso1p_1"
OTHER = PREFIX + "isobufsrc_8"
CORNER = "typical"
HOT_FLAG = "temperature 125 C lies above the hottest shipped corner, 100 C"
FLAGS = {CORNER: ""}
LIMITS = {(corner, cell, "X"): 0.2 for corner in ("typical", "hot_slow")
          for cell in (CELL, OTHER)}
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def key(quantity="cell_rise", slew=0.05, load=0.01, corner=CORNER, cell=CELL, arc="A->X"):
    return (corner, cell, arc, quantity, slew, load)


def one(quantity, a, b, **where):
    entry = key(quantity, **where)
    return compare({entry: a}, {entry: b}, LIMITS, FLAGS)


def full_set(corners=("typical", "hot_slow"), cells=(CELL, OTHER)):
    """Every quantity at two slews and two loads, B shifted a little differently per entry."""
    a, b = {}, {}
    counter = itertools.count(1)
    for corner, cell, arc, quantity, slew, load in itertools.product(
            corners, cells, ("A->X", "SLEEP->X"), diff.QUANTITIES, (0.01, 0.4), (0.001, 0.05)):
        step = next(counter)
        value = (0.002 if quantity in diff.SIGMAS else 0.1) + step * 1e-5
        a[(corner, cell, arc, quantity, slew, load)] = value
        b[(corner, cell, arc, quantity, slew, load)] = value * (1 + (step % 7) * 0.004)
    return a, b


# --------------------------------------------------------------------------
# Moved limits
# --------------------------------------------------------------------------

# quantity, A (ns), limit (ns): each case sits on the term that is larger there
LIMIT_CASES = [
    pytest.param("cell_rise", 0.2, 0.002, id="mean-relative"),
    pytest.param("fall_transition", 0.02, 0.0005, id="mean-absolute"),
    pytest.param("ocv_sigma_cell_fall/late", 0.02, 0.0004, id="sigma-relative"),
    pytest.param("ocv_sigma_rise_transition/early", 0.002, 0.0001, id="sigma-absolute"),
]


@pytest.mark.parametrize("quantity, a, limit", LIMIT_CASES)
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_just_inside_holds(quantity, a, limit, sign):
    result = one(quantity, a, a + sign * limit * 0.999)
    (row,) = result.rows
    assert row.threshold == pytest.approx(limit, rel=1e-12)
    assert not row.moved
    assert not result.moved


@pytest.mark.parametrize("quantity, a, limit", LIMIT_CASES)
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_just_past_moves(quantity, a, limit, sign):
    result = one(quantity, a, a + sign * limit * 1.001)
    (row,) = result.rows
    assert row.moved
    assert result.moved == 1


def test_limit_uses_magnitude_of_negative_mean():
    result = one("cell_fall", -0.2, -0.2 + 0.0019)
    assert result.rows[0].threshold == pytest.approx(0.002)
    assert not result.moved


def test_counts_per_corner_keep_means_and_sigmas_apart():
    a = {key("cell_rise", load=0.01): 0.1, key("cell_rise", load=0.02): 0.1,
         key("ocv_sigma_cell_rise/early", load=0.01): 0.005,
         key("ocv_sigma_cell_rise/late", load=0.01): 0.005,
         key("ocv_sigma_cell_rise/late", load=0.02): 0.005}
    b = dict(a)
    b[key("cell_rise", load=0.02)] = 0.103
    b[key("ocv_sigma_cell_rise/late", load=0.01)] = 0.0052
    (count,) = compare(a, b, LIMITS, FLAGS).counts
    assert (count.mean_moved, count.mean_held, count.sigma_moved, count.sigma_held) == (1, 1, 1, 2)
    assert count.identical == 3


# --------------------------------------------------------------------------
# Ranking
# --------------------------------------------------------------------------

def two_arcs(first_shift, second_shift):
    a = {key(arc="A->X"): 0.1, key(arc="SLEEP->X"): 0.1}
    b = {key(arc="A->X"): 0.1 + first_shift, key(arc="SLEEP->X"): 0.1 + second_shift}
    return compare(a, b, LIMITS, FLAGS).ranking


def test_ranking_first_arc_larger():
    ranking = two_arcs(0.003, 0.002)
    assert [shift.arc for shift in ranking] == ["A->X", "SLEEP->X"]
    assert ranking[0].margin == pytest.approx(3.0)
    assert ranking[1].margin == pytest.approx(2.0)


def test_ranking_second_arc_larger():
    ranking = two_arcs(0.002, -0.003)
    assert [shift.arc for shift in ranking] == ["SLEEP->X", "A->X"]
    assert ranking[0].margin == pytest.approx(3.0)


def test_ranking_is_by_margin_not_by_picoseconds():
    # 3 ps on a 1 ns delay is a margin of 0.3, 1 ps on 50 ps a margin of 2
    a = {key(arc="A->X"): 1.0, key(arc="SLEEP->X"): 0.05}
    b = {key(arc="A->X"): 1.003, key(arc="SLEEP->X"): 0.051}
    ranking = compare(a, b, LIMITS, FLAGS).ranking
    assert [shift.arc for shift in ranking] == ["SLEEP->X", "A->X"]


@pytest.mark.parametrize("mean_shift, sigma_shift, first",
                         [(0.004, 0.0002, "A->X"), (0.002, 0.0005, "SLEEP->X")])
def test_ranking_takes_larger_of_mean_and_sigma_margin(mean_shift, sigma_shift, first):
    # A->X moves its mean only, SLEEP->X its sigma only
    sigma = "ocv_sigma_cell_rise/late"
    a = {key(arc="A->X"): 0.1, key(sigma, arc="A->X"): 0.002,
         key(arc="SLEEP->X"): 0.1, key(sigma, arc="SLEEP->X"): 0.002}
    b = dict(a)
    b[key(arc="A->X")] = 0.1 + mean_shift
    b[key(sigma, arc="SLEEP->X")] = 0.002 + sigma_shift
    ranking = compare(a, b, LIMITS, FLAGS).ranking
    assert ranking[0].arc == first
    top = ranking[0]
    if first == "A->X":
        assert top.margin == pytest.approx(top.mean.margin) == pytest.approx(4.0)
    else:
        assert top.margin == pytest.approx(top.sigma.margin) == pytest.approx(5.0)


@pytest.mark.parametrize("shifts", [(0.001, 0.003), (0.003, 0.001)])
def test_arc_reports_its_entry_of_largest_margin(shifts):
    a = {key(load=0.01): 0.1, key(load=0.02): 0.1}
    b = {key(load=0.01): 0.1 + shifts[0], key(load=0.02): 0.1 + shifts[1]}
    (shift,) = compare(a, b, LIMITS, FLAGS).ranking
    assert shift.mean.shift == pytest.approx(0.003)
    assert shift.mean.load == (0.01 if shifts[0] > shifts[1] else 0.02)
    assert shift.sigma is None


def test_ranking_ties_follow_key_in_any_input_order():
    entries = [key(cell=cell, arc=arc) for cell in (OTHER, CELL) for arc in ("SLEEP->X", "A->X")]
    orders = []
    for order in (entries, entries[::-1]):
        a = {entry: 0.1 for entry in order}
        b = {entry: 0.102 for entry in order}
        orders.append([(shift.cell, shift.arc) for shift in compare(a, b, LIMITS, FLAGS).ranking])
    assert orders[0] == orders[1]
    assert orders[0] == [(CELL, "A->X"), (CELL, "SLEEP->X"), (OTHER, "A->X"), (OTHER, "SLEEP->X")]


def test_ranking_ties_follow_corner_order():
    flags = {"hot_slow": HOT_FLAG, "typical": ""}
    a = {key(corner="typical"): 0.1, key(corner="hot_slow"): 0.1}
    b = {key(corner="typical"): 0.102, key(corner="hot_slow"): 0.102}
    ranking = compare(a, b, LIMITS, flags, corners=["typical", "hot_slow"]).ranking
    assert [shift.corner for shift in ranking] == ["typical", "hot_slow"]
    ranking = compare(a, b, LIMITS, flags).ranking
    assert [shift.corner for shift in ranking] == ["hot_slow", "typical"]


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("lacking", ["A", "B"])
def test_unpartnered_entry_fails_naming_it(lacking):
    shared = {key(load=0.01): 0.1}
    lone = key("rise_transition", slew=0.4, load=0.05, arc="SLEEP->X")
    longer = {**shared, lone: 0.2}
    a, b = (shared, longer) if lacking == "A" else (longer, shared)
    with pytest.raises(DiffError) as error:
        compare(a, b, LIMITS, FLAGS)
    message = str(error.value)
    assert f"typical {CELL} SLEEP->X rise_transition slew 0.4 ns load 0.05 pF" in message
    assert f"no partner in {lacking}" in message
    assert "1 entries without a partner" in message


def test_unpartnered_entries_are_all_counted():
    a = {key(load=0.001 * step): 0.1 for step in range(1, 13)}
    b = {key(load=0.001 * step): 0.1 for step in range(1, 2)}
    b.update({key(slew=0.4, load=0.001): 0.1})
    with pytest.raises(DiffError) as error:
        compare(a, b, LIMITS, FLAGS)
    message = str(error.value)
    assert "12 entries without a partner" in message
    assert "and 2 more" in message
    assert message.count("no partner in") == 10


@pytest.mark.parametrize("side", ["A", "B"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails_naming_entry(side, value):
    entry = key("ocv_sigma_cell_fall/early", slew=0.05, load=0.01)
    a, b = {entry: 0.002}, {entry: 0.002}
    (a if side == "A" else b)[entry] = value
    with pytest.raises(DiffError) as error:
        compare(a, b, LIMITS, FLAGS)
    message = str(error.value)
    assert message.startswith(f"{side}: value of typical {CELL} A->X ocv_sigma_cell_fall/early")
    assert "slew 0.05 ns load 0.01 pF" in message


def test_non_finite_load_fails():
    entry = key(load=math.nan)
    with pytest.raises(DiffError, match="load of"):
        compare({entry: 0.1}, {entry: 0.1}, LIMITS, FLAGS)


@pytest.mark.parametrize("value", ["0.1", None, True])
def test_value_that_is_no_number_fails(value):
    entry = key()
    with pytest.raises(DiffError, match="not a number"):
        compare({entry: 0.1}, {entry: value}, LIMITS, FLAGS)


def test_unknown_quantity_fails():
    entry = key("cell_rise_sigma")
    with pytest.raises(DiffError, match="unknown quantity 'cell_rise_sigma'"):
        compare({entry: 0.1}, {entry: 0.1}, LIMITS, FLAGS)


@pytest.mark.parametrize("side", ["A", "B"])
def test_keys_colliding_after_rounding_fail_naming_both(side):
    first, second = key(slew=0.1), key(slew=0.10000000001)
    colliding = {first: 0.1, second: 0.1}
    single = {first: 0.1}
    a, b = (colliding, single) if side == "A" else (single, colliding)
    with pytest.raises(DiffError) as error:
        compare(a, b, LIMITS, FLAGS)
    message = str(error.value)
    assert message.startswith(f"{side}: keys")
    assert "slew 0.1 " in message and "slew 0.10000000001 " in message
    assert "collide after rounding" in message


def test_keys_matched_at_printed_precision():
    result = compare({key(load=0.012345671): 0.1}, {key(load=0.0123456712): 0.1}, LIMITS, FLAGS)
    assert result.rows[0].load == 0.01234567


def test_missing_max_capacitance_fails_naming_pin():
    with pytest.raises(DiffError, match=f"no B max_capacitance for typical {CELL} pin X"):
        compare({key(): 0.1}, {key(): 0.1}, {}, FLAGS)


def test_corner_without_range_flag_entry_fails():
    entry = key(corner="hot_slow")
    with pytest.raises(DiffError, match="corner hot_slow holds entries but is not in"):
        compare({entry: 0.1}, {entry: 0.1}, LIMITS, FLAGS)


def test_listed_corner_without_entries_fails():
    with pytest.raises(DiffError, match="corner hot_slow holds no entry"):
        compare({key(): 0.1}, {key(): 0.1}, LIMITS, {CORNER: "", "hot_slow": HOT_FLAG})


def test_empty_sides_fail():
    with pytest.raises(DiffError, match="no entries"):
        compare({}, {}, LIMITS, FLAGS)


# --------------------------------------------------------------------------
# max_capacitance flag
# --------------------------------------------------------------------------

@pytest.mark.parametrize("limit, flagged", [
    (0.05, False),                  # at the limit
    (0.05000001, False),            # at the limit as printed
    (0.0499999, True),              # just past
])
def test_max_capacitance_flag(limit, flagged):
    limits = {(CORNER, CELL, "X"): limit}
    entry = key(load=0.05)
    result = compare({entry: 0.1}, {entry: 0.1}, limits, FLAGS)
    assert result.rows[0].beyond is flagged
    assert result.counts[0].beyond == int(flagged)
    assert not result.moved


def test_max_capacitance_flag_reaches_csv(tmp_path):
    limits = {(CORNER, CELL, "X"): 0.03}
    a = {key(load=0.03): 0.1, key(load=0.0300001): 0.1}
    write_report(compare(a, dict(a), limits, FLAGS), tmp_path, "flag")
    with open(tmp_path / diffreport.CSV_NAME, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["load_pf"], row[diffreport.BEYOND]) for row in rows] == [("0.03", "no"),
                                                                   ("0.0300001", "yes")]


# --------------------------------------------------------------------------
# Report folder
# --------------------------------------------------------------------------

def test_csv_holds_every_entry(tmp_path):
    a, b = full_set()
    flags = {"typical": "", "hot_slow": HOT_FLAG}
    result = compare(a, b, LIMITS, flags)
    write_report(result, tmp_path / "diff", "full set")
    with open(tmp_path / "diff" / diffreport.CSV_NAME, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(a) == 2 * 2 * 2 * 12 * 2 * 2
    seen = {}
    for row in rows:
        entry = (row["corner"], row["cell"], row["arc"], row["quantity"],
                 float(row["slew_ns"]), float(row["load_pf"]))
        seen[entry] = (float(row["a_ns"]), float(row["b_ns"]))
        moved = abs(float(row["b_ns"]) - float(row["a_ns"])) > float(row["threshold_ps"]) / 1e3
        assert row["verdict"] == ("moved" if moved else "held")
        assert row["range_flag"] == (HOT_FLAG if row["corner"] == "hot_slow" else "")
    assert seen == {entry: (a[entry], b[entry]) for entry in a}
    assert sum(row["verdict"] == "moved" for row in rows) == result.moved
    assert 0 < result.moved < len(rows)
    assert result.moved == sum(row.moved for row in result.rows)


def test_histograms_are_png_files(tmp_path):
    a, b = full_set(corners=("typical",))
    summary = write_report(compare(a, b, LIMITS, FLAGS), tmp_path, "png")
    for name in (diffreport.MEAN_PNG, diffreport.SIGMA_PNG):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(PNG_MAGIC)
        assert len(data) > 1000
    assert "mean shift histogram (shift / allowed shift)" in summary
    assert "sigma shift histogram (shift / allowed shift)" in summary
    assert "#" in summary


def test_summary_file_matches_terminal_text(tmp_path):
    a, b = full_set()
    flags = {"typical": "", "hot_slow": HOT_FLAG}
    summary = write_report(compare(a, b, LIMITS, flags), tmp_path, "summary")
    assert (tmp_path / diffreport.SUMMARY).read_text() == summary
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        [diffreport.CSV_NAME, diffreport.MEAN_PNG, diffreport.SIGMA_PNG, diffreport.SUMMARY])


def test_rows_at_flagged_corner_carry_flag_in_summary():
    a, b = full_set()
    flags = {"typical": "", "hot_slow": HOT_FLAG}
    result = compare(a, b, LIMITS, flags)
    text = diffreport.summary_text(result, "flags")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and (words[0] == "hot_slow" or words[1] == "hot_slow"):
            assert line.endswith(HOT_FLAG)
        if len(words) > 1 and (words[0] == "typical" or words[1] == "typical"):
            assert HOT_FLAG not in line
    assert sum(line.endswith(HOT_FLAG) for line in text.splitlines()) == 1 + 4
    assert all(shift.range_flag == HOT_FLAG for shift in result.ranking
               if shift.corner == "hot_slow")


def test_unchanged_entries_are_identical_and_held(tmp_path):
    a, _ = full_set()
    result = compare(a, dict(a), LIMITS, {"typical": "", "hot_slow": HOT_FLAG})
    assert not result.moved
    assert all(count.identical == len(a) // 2 for count in result.counts)
    summary = write_report(result, tmp_path, "same")
    assert summary.rstrip().endswith(f"all {len(a)} entries held")


def test_folder_that_cannot_be_written_fails_naming_it(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder\n")
    folder = blocker / "diff"
    a, b = full_set(corners=("typical",))
    with pytest.raises(DiffError) as error:
        write_report(compare(a, b, LIMITS, FLAGS), folder, "blocked")
    assert f"report folder {folder} cannot be written" in str(error.value)


def test_failure_while_writing_leaves_no_finished_report(tmp_path, monkeypatch):
    a, b = full_set(corners=("typical",))
    result = compare(a, b, LIMITS, FLAGS)
    write_report(result, tmp_path, "first")
    assert (tmp_path / diffreport.SUMMARY).exists()

    plot = diffreport._plot

    def failing(path, result, sigma, title):
        if sigma:
            raise OSError(28, "No space left on device")
        plot(path, result, sigma, title)

    monkeypatch.setattr(diffreport, "_plot", failing)
    with pytest.raises(DiffError, match=f"report folder {tmp_path} cannot be written"):
        write_report(result, tmp_path, "second")
    assert not (tmp_path / diffreport.SUMMARY).exists()
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".partial")]
