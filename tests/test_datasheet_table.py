import json
import shutil
from pathlib import Path

import pytest

from measure import datasheet_table

CASE = Path(__file__).parent / "cases" / "datasheet_table"
COMMAND = "signoff run signoff/mote_quad.toml"


def table(folder=CASE):
    limits = datasheet_table.load_limits(CASE / "limits.toml")
    lines = datasheet_table.table_lines(limits, datasheet_table.load_report(folder), datasheet_table.load_values(folder),
                                        "2026-12-24", COMMAND)
    return "\n".join(lines) + "\n"


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines() if line.startswith("| ")}


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_hand_written_report_gives_the_expected_table():
    assert table() == (CASE / "expected.md").read_text()


def test_corners_keep_their_columns():
    gain = rows(table())["conversion voltage gain"]
    assert gain[2:5] == ["23.25", "22.5", "23.75"]
    assert rows(table())["active power, LO running"][2:5] == ["7.75", "n/a", "n/a"]


def test_a_missing_figure_is_not_measured_never_zero(tmp_path):
    folder = copy(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("gain,ss_cold")))
    gain = rows(table(folder))["conversion voltage gain"]
    assert gain[2:5] == ["23.25", "not measured", "23.75"]
    iip3 = rows(table(folder))["two-tone IIP3 at 2 MHz IF"]
    assert iip3[2:5] == ["not measured"] * 3
    assert iip3[6] == "model" and iip3[7].rstrip(" |") == "not measured"
    assert "| 0 |" not in table(folder)


def test_the_source_follows_the_run(tmp_path):
    folder = copy(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {"ip/lna.sp": "0"}
    (folder / "report.json").write_text(json.dumps(report))
    nf = rows(table(folder))["DSB noise figure estimate at 1 MHz IF"]
    assert nf[6] == "schematic"


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "report.json").write_text('{"name": "mote_quad", "verdict": '),
    lambda folder: (folder / "report.json").write_text('{"name": "mote_quad", "verdict": "OPEN", "checks": {}, "inputs": {}}'),
    lambda folder: (folder / "report.json").write_text('[1, 2]'),
    lambda folder: (folder / "report.json").unlink(),
    lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n"),
    lambda folder: (folder / "spec" / "values.csv").write_text("row,value\ngain,1\n"),
    lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,1\n"),
    lambda folder: (folder / "spec" / "values.csv").unlink(),
])
def test_a_garbled_or_missing_run_fails(tmp_path, damage):
    folder = copy(tmp_path)
    damage(folder)
    with pytest.raises(datasheet_table.ReportError):
        table(folder)
    assert datasheet_table.main([str(folder), "--limits", str(CASE / "limits.toml"), "--date", "d", "--command", "c"]) == 1


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Datasheet\n\nbefore\n\n{datasheet_table.BEGIN}\nold table\n{datasheet_table.END}\n\nafter\n")
    assert datasheet_table.main([str(CASE), "--limits", str(CASE / "limits.toml"), "--date", "2026-12-24",
                                 "--command", COMMAND, "--into", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text and text.startswith("# Datasheet\n\nbefore\n\n")
    assert text.endswith(f"{datasheet_table.END}\n\nafter\n")
    assert (CASE / "expected.md").read_text().strip() in text
    document.write_text("# Datasheet\n\nno markers\n")
    assert datasheet_table.main([str(CASE), "--limits", str(CASE / "limits.toml"), "--date", "d", "--command", "c",
                                 "--into", str(document)]) == 1


def test_many_samples_print_as_a_range(tmp_path):
    entries = [(-112.9, "tt sample 1"), (-97.9, "tt sample 2"), (-120.4, "tt sample 3"), (-101.0, "tt sample 4")]
    assert datasheet_table.cell(entries) == "-120.4 to -97.9 (4 samples)"
    assert datasheet_table.cell(list(reversed(entries))) == "-120.4 to -97.9 (4 samples)"
    assert datasheet_table.cell(entries[:2]) == "-112.9; -97.9"
