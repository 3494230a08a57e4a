# ==============================================================================
# test_traces.py  wrdata and echo readers on good and garbled files
# ==============================================================================

import numpy as np
import pytest

from ccf_pa.traces import TraceError, read_values, read_wrdata

# layout exactly as ngspice writes it, leading and trailing blanks included
AC_TABLE = """\
 frequency       v(out)          v(out)          i(v1)           i(v1)          
 1.00000000e+09  9.10169838e-01 -2.85938288e-01 -1.79660325e-03 -5.71876575e-03 
 2.00000000e+09  7.16956800e-01 -4.50477243e-01 -5.66086399e-03 -9.00954487e-03 
 3.00000000e+09  5.29586853e-01 -4.99123850e-01 -9.40826293e-03 -9.98247701e-03 
"""

TRAN_TABLE = """\
 time            v(xdut.d)       i(vdd)          xdut.xps:d#branch 
 0.00000000e+00  2.10000000e+00  1.00000000e-02  3.00000000e-02 
 1.00000000e-12  2.20000000e+00  2.00000000e-02  4.00000000e-02 
 3.00000000e-12  2.40000000e+00  3.00000000e-02  5.00000000e-02 
"""


def write(tmp_path, text, name="trace.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# wrdata
# ------------------------------------------------------------------------------

def test_complex_columns_are_joined(tmp_path):
    traces = read_wrdata(write(tmp_path, AC_TABLE), names=["v(out)", "i(v1)"])

    assert list(traces) == ["frequency", "v(out)", "i(v1)"]
    np.testing.assert_allclose(traces["frequency"], [1e9, 2e9, 3e9])
    assert traces["v(out)"][1] == pytest.approx(7.16956800e-01 - 4.50477243e-01j)
    assert traces["i(v1)"][2] == pytest.approx(-9.40826293e-03 - 9.98247701e-03j)
    assert not np.iscomplexobj(traces["frequency"])


def test_real_columns_keep_their_names(tmp_path):
    traces = read_wrdata(write(tmp_path, TRAN_TABLE))

    assert set(traces) == {"time", "v(xdut.d)", "i(vdd)", "xdut.xps:d#branch"}
    np.testing.assert_allclose(traces["time"], [0, 1e-12, 3e-12])
    np.testing.assert_allclose(traces["xdut.xps:d#branch"], [0.03, 0.04, 0.05])
    assert not np.iscomplexobj(traces["v(xdut.d)"])


def test_repeated_row_is_dropped(tmp_path):
    lines = TRAN_TABLE.splitlines()
    text = "\n".join(lines[:3] + [lines[2]] + lines[3:]) + "\n"

    traces = read_wrdata(write(tmp_path, text))
    np.testing.assert_allclose(traces["time"], [0, 1e-12, 3e-12])


def test_missing_trace_is_named(tmp_path):
    path = write(tmp_path, TRAN_TABLE)
    with pytest.raises(TraceError, match=r"trace\.txt.*'v\(xdut\.g\)'"):
        read_wrdata(path, names=["v(xdut.d)", "v(xdut.g)"])


def test_missing_trace_hints_at_case(tmp_path):
    path = write(tmp_path, TRAN_TABLE)
    with pytest.raises(TraceError, match=r"'V\(XDUT\.D\)' \('v\(xdut\.d\)' is present\)"):
        read_wrdata(path, names=["V(XDUT.D)"])


def test_missing_file(tmp_path):
    with pytest.raises(TraceError, match="absent.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (" time v(a)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header line"),
    (" time v(a)\n 0 1\n 1 2 3\n", "line 3 has 3 columns, header has 2"),
    (" time v(a)\n 0 1\n 1 2\n 2\n", "line 4 has 1 columns"),
    (" time v(a)\n 0 1\n 1 1.0e-3x\n", "line 3: '1.0e-3x' in column 'v\\(a\\)' is not a number"),
    (" time v(a)\n 0 1\n 1 nan\n", "line 3: nan in column 'v\\(a\\)'"),
    (" time v(a)\n 0 1\n 1 -inf\n", "line 3: -inf in column 'v\\(a\\)'"),
    (" time v(a)\n 0 1\n 2 2\n 1 3\n", "line 4: time 1 does not increase from 2"),
    (" time v(a)\n 0 1\n 1 2\n 1 3\n", "line 4: time 1 does not increase from 1"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "column 'time' appears twice"),
    (" time v(a) v(a) v(a)\n 0 1 2 3\n", "column 'v\\(a\\)' appears 3 times"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(TraceError, match="trace.txt: " + message):
        read_wrdata(write(tmp_path, text))


# ------------------------------------------------------------------------------
# echo values
# ------------------------------------------------------------------------------

def test_values_are_read(tmp_path):
    path = write(tmp_path, "pout_dbm = 13.52\n\nvds_peak_v = 4.7e+00\ngain_db = -1.5\n")
    assert read_values(path) == {"pout_dbm": 13.52, "vds_peak_v": 4.7, "gain_db": -1.5}


def test_values_missing_file(tmp_path):
    with pytest.raises(TraceError, match="figures.txt: file not found"):
        read_values(tmp_path / "figures.txt")


@pytest.mark.parametrize("text, message", [
    ("pout_dbm = 13.5\nError: no such vector vds\n", "line 2 is not 'name = number'"),
    ("pout_dbm = \n", "line 1 is not 'name = number'"),
    ("pout_dbm = 1.2 3.4\n", "line 1 is not 'name = number'"),
    ("pout_dbm = high\n", "line 1 is not 'name = number'"),
    ("pout_dbm = nan\n", "line 1: pout_dbm is nan"),
    ("pout_dbm = 1\npout_dbm = 2\n", "line 2: pout_dbm is given twice"),
    ("\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(TraceError, match="trace.txt: " + message):
        read_values(write(tmp_path, text))
