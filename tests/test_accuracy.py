from pathlib import Path

import pytest

from vireo import accuracy

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "accuracy_tables.lib"
KEY = ("vireo_mcml_buf_1", "X", "A", "cell_rise", 10.0, 9.0)


def deviation(value, reference, kind="cell_rise"):
    return accuracy.Deviation(KEY[:3] + (kind,) + KEY[4:], value, reference)


def changed(tmp_path, old, new, name="changed.lib"):
    text = TABLES.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# the bound

@pytest.mark.parametrize("value, reference, missed", [
    (100.4, 100.0, False),    # 0.4 ps, 0.4 %
    (100.6, 100.0, True),     # 0.6 ps, 0.6 %
    (99.4, 100.0, True),      # 0.6 ps under
    (10.4, 10.0, False),      # 0.4 ps, 4 %
    (10.6, 10.0, True),       # 0.6 ps, 6 %
    (200.9, 200.0, False),    # 0.9 ps, 0.45 %
    (201.1, 200.0, True),     # 1.1 ps, 0.55 %
    (-201.1, -200.0, True),   # a negative delay, 0.55 % the other way
    (0.3, 0.0, False),        # 0.3 ps off a zero delay
])
def test_miss_needs_both_bounds(value, reference, missed):
    assert deviation(value, reference).misses() == missed


def test_share_of_a_zero_reference():
    assert deviation(0.0, 0.0).share == 0.0
    assert deviation(0.6, 0.0).misses()


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_either_order(order):
    far = deviation(300.9, 300.0)       # 0.9 ps, 0.3 %
    steep = deviation(10.2, 10.0)       # 0.2 ps, 2 %
    found = [far, steep] if order == 0 else [steep, far]
    assert accuracy.worst(found, "error") is far
    assert accuracy.worst(found, "share") is steep


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_magnitude(order):
    slow, fast = deviation(100.3, 100.0), deviation(99.6, 100.0)
    found = [slow, fast] if order == 0 else [fast, slow]
    assert accuracy.worst(found, "error") is fast


def test_nothing_to_compare_fails():
    with pytest.raises(accuracy.AccuracyError, match="no entry to compare"):
        accuracy.worst([], "error")


# Liberty tables

def test_tables_are_read_entry_by_entry():
    tables = accuracy.read_tables(TABLES)
    assert len(tables) == 12
    assert tables[KEY] == 100.0
    assert tables["vireo_mcml_buf_1", "X", "A", "cell_fall", 700.0, 9.0] == 400.0
    assert tables["vireo_mcml_buf_1", "X", "A", "rise_power", 700.0, 1.0] == -1.6


def test_compare_finds_the_one_changed_entry(tmp_path):
    # 0.6 ps on 250 ps is within 0.5 %, and 0.6 ps on 30 ps is not
    reference = accuracy.read_tables(changed(tmp_path, '"30, 120", \\\n            "250, 400"',
                                             '"30.6, 120", \\\n            "250.6, 400"'))
    deviations = accuracy.compare(accuracy.read_tables(TABLES), reference)
    assert len(deviations) == 12
    missed = [d for d in deviations if d.misses()]
    assert [d.label() for d in missed] == ["vireo_mcml_buf_1/X from A, cell_fall at 10 ps, 1 fF"]
    assert missed[0].error == pytest.approx(-0.6)


def test_energy_is_reported_apart_from_timing(tmp_path):
    reference = accuracy.read_tables(changed(tmp_path, '"-1.5, -13"', '"-1.5, -12"'))
    lines = accuracy.report("tt", accuracy.compare(accuracy.read_tables(TABLES), reference))
    assert lines[0].startswith("tt, delay and slew (8 entries): worst +0.000 ps")
    assert lines[1].startswith("tt, energy (4 entries): worst -1.000 fJ at vireo_mcml_buf_1/X from A, "
                               "rise_power at 10 ps, 9 fF")


@pytest.mark.parametrize("old, new, message", [
    ('"250, 400" \\', '"250, 400", \\\n            "260, 410" \\', "the cell_fall table is not 2 by 2"),
    ('"30, 120", \\', '"30, 120, 5", \\', "cannot read the cell_fall table"),
    ('index_2 ("1, 9");\n          values ( \\\n            "30', 'values ( \\\n            "30',
     "cannot read the cell_fall table"),
])
def test_malformed_table_fails(tmp_path, old, new, message):
    with pytest.raises(accuracy.AccuracyError, match=message):
        accuracy.read_tables(changed(tmp_path, old, new))


def test_tables_that_differ_in_their_entries_fail(tmp_path):
    fewer = accuracy.read_tables(changed(tmp_path, "cell_fall (vireo_mcml_buf_1_timing)", "cell_fall_unread (x)"))
    assert len(fewer) == 8
    with pytest.raises(accuracy.AccuracyError, match="4 entries of the reference are not in the tables, first vireo_mcml_buf_1/X from A, "
                                                     "cell_fall at 10 ps, 1 fF"):
        accuracy.compare(fewer, accuracy.read_tables(TABLES))
    with pytest.raises(accuracy.AccuracyError, match="4 entries of the tables are not in the reference"):
        accuracy.compare(accuracy.read_tables(TABLES), fewer)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no Liberty at .*absent.lib"):
        accuracy.read_tables(tmp_path / "absent.lib")
    with pytest.raises(accuracy.AccuracyError, match="liberty_truncated.lib: cannot read the Liberty"):
        accuracy.read_tables(CASES / "liberty_truncated.lib")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (vireo_mcml) {\n}\n")
    with pytest.raises(accuracy.AccuracyError, match="empty.lib: no timing table"):
        accuracy.read_tables(empty)


# command line

def test_command_line_passes_on_equal_tables(capsys):
    assert accuracy.main(["--corner", "tt", "--tables", str(TABLES), "--reference", str(TABLES)]) == 0
    assert capsys.readouterr().out.endswith("0 delay and slew entries off the settled reference by more than "
                                            "0.5 ps and 0.5 %\n")


def test_command_line_fails_on_a_miss(tmp_path, capsys):
    changed(tmp_path, '"20, 100"', '"20, 101"', "ss.lib")
    status = accuracy.main(["--corner", "ss", "--tables", str(TABLES), "--reference", str(tmp_path / "{corner}.lib")])
    assert status == 1
    assert "miss: ss: vireo_mcml_buf_1/X from A, cell_rise at 10 ps, 9 fF: 100 against 101 ps" in capsys.readouterr().out


def test_command_line_fails_on_an_unknown_corner(capsys):
    assert accuracy.main(["--corner", "sf", "--tables", str(TABLES), "--reference", str(TABLES)]) == 1
    assert "sf: no such corner" in capsys.readouterr().err
