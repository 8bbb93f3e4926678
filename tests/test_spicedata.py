import math
from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from guestband.spicedata import SpiceDataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_ac_vectors_are_complex_and_the_scale_real():
    data = read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["frequency"].dtype == float
    assert data["frequency"] == pytest.approx([1e8, 1e9])
    expected = 1 / (1 + 2j * math.pi * data["frequency"] * 1e3 * 1e-12)
    assert data["v(out)"] == pytest.approx(expected, rel=1e-7)
    assert data["v(in)"] == pytest.approx([1, 1])


def test_tran_vectors_are_real():
    data = read_wrdata(CASES / "rc_tran.txt", ["time", "v(in)"])
    assert list(data) == ["time", "v(in)"]
    assert data["v(in)"].dtype == float
    assert data["v(in)"] == pytest.approx(np.sin(2 * math.pi * 1e9 * data["time"]), abs=1e-7)


def test_real_and_complex_vectors_side_by_side():
    data = read_wrdata(CASES / "sp_tee.txt")
    assert np.iscomplexobj(data["S_2_1"])
    assert data["s11mag"] == pytest.approx(np.abs(data["S_1_1"]), rel=1e-7)
    assert data["S_1_2"] == pytest.approx(data["S_2_1"])


def test_the_layout_still_holds_for_the_installed_ngspice(tmp_path):
    shutil.copy(CASES / "rc_wrdata.cir", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_wrdata.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    fresh = read_wrdata(tmp_path / "rc_ac.txt")
    stored = read_wrdata(CASES / "rc_ac.txt")
    assert list(fresh) == list(stored)
    for name in stored:
        assert fresh[name] == pytest.approx(stored[name], rel=1e-7)


def test_missing_name_fails_and_lists_what_is_there():
    with pytest.raises(SpiceDataError, match=r"no vector v\(mid\).*v\(out\)"):
        read_wrdata(CASES / "rc_ac.txt", ["frequency", "v(mid)"])


def garbled(tmp_path, change):
    lines = (CASES / "rc_ac.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + [lines[1].rsplit(None, 1)[0]] + lines[2:], "fields"),
    (lambda lines: lines[:2] + [lines[2].replace("e+09", "e+0x", 1)], "could not convert"),
    (lambda lines: lines[:2] + [""] + lines[2:], "fields"),
    (lambda lines: lines[:1], "no data"),
    (lambda lines: [""], "empty"),
    (lambda lines: lines[:2] + [lines[2].replace("2.47045230e-02", "nan", 1)], "not finite"),
    (lambda lines: [lines[0] + " v(in)"] + [row + " 0.0" for row in lines[1:]], "columns"),
])
def test_garbled_files_fail(tmp_path, change, message):
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(garbled(tmp_path, change))


def test_a_vector_written_twice_apart_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) v(b) v(a)\n 0 1 2 3\n")
    with pytest.raises(SpiceDataError, match="more than once"):
        read_wrdata(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SpiceDataError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")
