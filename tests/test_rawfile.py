import numpy as np
import pytest

from measure import rawfile

TWO_PLOTS = """Title: two plots
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\ti(v1)\tcurrent
Values:
 0\t1.000000000000000e+00
\t-1.000000000000000e-03
Title: two plots
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(a)\tvoltage
Values:
 0\t1.0e6,0.0
\t0.5,-0.5
 1\t2.0e6,0.0
\t0.25,0.75
"""


def test_several_plots_and_complex_values():
    plots = rawfile.parse_ascii(TWO_PLOTS)
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    assert plots[0]["i(v1)"][0] == -1e-3
    assert plots[1]["v(a)"] == pytest.approx(np.array([0.5 - 0.5j, 0.25 + 0.75j]))
    assert plots[1].types["frequency"] == "frequency grid=3"


def test_missing_vector_names_the_plot():
    with pytest.raises(KeyError, match="Operating Point"):
        rawfile.parse_ascii(TWO_PLOTS)[0]["v(b)"]


def test_repeated_names_are_kept_apart():
    text = TWO_PLOTS.split("Title: two plots\n", 2)[1].replace("i(v1)", "v(a)")
    plot = rawfile.parse_ascii("Title: two plots\n" + text)[0]
    assert list(plot.vectors) == ["v(a)", "v(a)#2"]


@pytest.mark.parametrize("broken, message", [
    ("Binary:", "binary"),
    ("", "empty"),
    ("junk before the header\n" + TWO_PLOTS, "not an ngspice"),
    (TWO_PLOTS.replace(" 1\t2.0e6", " 7\t2.0e6"), "numbered"),
    (TWO_PLOTS.replace("No. Points: 2", "No. Points: 3"), "cut short"),
    (TWO_PLOTS.replace("No. Variables: 2\nNo. Points: 1", "No. Points: 1"), "No. Variables"),
    (TWO_PLOTS.replace("0.25,0.75", "0.25;0.75"), "not a number"),
])
def test_broken_rawfiles_raise(broken, message):
    with pytest.raises(rawfile.RawFormatError, match=message):
        rawfile.parse_ascii(broken)


def test_unreadable_file_raises(tmp_path):
    with pytest.raises(rawfile.RawFormatError, match="cannot read"):
        rawfile.read_ascii(tmp_path / "none.raw")
