# =============================================================================
# test_nodeset.py   Start values read from an ngspice log
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import nodeset  # noqa: E402

LOG = """
Circuit: * run at tt, 1.2 v, 27 c

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xbias.nref                            0.119989
xarray.net_1_2                       -0.003125
vdd_supply#branch                  -0.00028195

 Reference value :  0.00000e+00
No. of Data Rows : 2009
"""


def test_known_table(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert nodeset.read_solution(path) == [("vdd", 1.2), ("xbias.nref", 0.119989), ("xarray.net_1_2", -0.003125)]


def test_written_file_holds_every_node(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    output = tmp_path / "start.inc"
    assert nodeset.main([str(path), str(output)]) == 0
    text = output.read_text()
    assert ".nodeset v(vdd)=1.2 v(xbias.nref)=0.12 v(xarray.net_1_2)=-0.003125" in text
    assert "#branch" not in text


def test_missing_log_fails(tmp_path):
    assert nodeset.main([str(tmp_path / "none.log"), str(tmp_path / "start.inc")]) != 0
    assert not (tmp_path / "start.inc").exists()


def test_log_without_solution_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: * run\nNo. of Data Rows : 2009\n")
    assert nodeset.main([str(path), str(tmp_path / "start.inc")]) != 0


@pytest.mark.parametrize("line", ["xbias.nref   0.1x", "xbias.nref", "xbias.nref nan"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("xbias.nref                            0.119989", line))
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_solution(path)


def test_cases_pick_their_own_values(tmp_path):
    low = tmp_path / "low.log"
    high = tmp_path / "high.log"
    low.write_text(LOG)
    high.write_text(LOG.replace("0.119989", "0.2525").replace("-0.003125", "-0.0035"))
    output = tmp_path / "start.inc"
    assert nodeset.main([str(low), str(output), "--when", "range_sel > 0.5", str(high)]) == 0
    text = output.read_text()
    assert "v(xbias.nref)={range_sel > 0.5 ? 0.2525 : 0.12}" in text
    # within a millivolt the cases share one value
    assert "v(xarray.net_1_2)=-0.003125" in text
    assert "v(vdd)=1.2" in text


def test_cases_with_other_nodes_fail(tmp_path):
    low = tmp_path / "low.log"
    high = tmp_path / "high.log"
    low.write_text(LOG)
    high.write_text(LOG.replace("xbias.nref", "xbias.other"))
    assert nodeset.main([str(low), str(tmp_path / "start.inc"), "--when", "range_sel > 0.5", str(high)]) != 0


def test_second_table_of_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG + LOG.replace("0.119989", "0.3"))
    assert dict(nodeset.read_spec(f"{path}#2"))["xbias.nref"] == 0.3
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_spec(f"{path}#3")
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_spec(f"{path}#x")


def test_keep_selects_nodes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    output = tmp_path / "start.inc"
    assert nodeset.main([str(path), str(output), "--keep", r"xbias\."]) == 0
    text = output.read_text()
    assert "v(xbias.nref)" in text and "v(vdd)" not in text and "v(xarray" not in text
    assert nodeset.main([str(path), str(output), "--keep", "nothing"]) != 0
