import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
SWEEP = np.array([0.0, 0.25, 0.5, 0.75, 1.0])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    subprocess.run(["ngspice", "-b", str(CASES / "wrdata_formats.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("name, single_scale, names", [
    ("dc_paired.txt", False, ()),
    ("dc_named.txt", False, ("v(b)", "i(vsweep)")),
    ("dc_single.txt", True, ("v(b)", "i(vsweep)")),
])
def test_ngspice_layouts(written, name, single_scale, names):
    data = read_wrdata(written / name, 2, single_scale=single_scale)
    assert data.names == names
    assert data.scale == pytest.approx(SWEEP)
    assert data.values[0] == pytest.approx(0.75 * SWEEP)
    assert data.values[1] == pytest.approx(-SWEEP / 4e3)


def test_lookup_by_name(written):
    data = read_wrdata(written / "dc_named.txt", 2)
    assert data["v(b)"] == pytest.approx(0.75 * SWEEP)
    with pytest.raises(MeasureError, match="no vector v\\(a\\)"):
        data["v(a)"]


def test_wrong_vector_count_fails(written):
    with pytest.raises(MeasureError, match="4 columns where 3 vectors give 6"):
        read_wrdata(written / "dc_paired.txt", 3)
    with pytest.raises(MeasureError, match="3 names where 2 vectors give 4"):
        read_wrdata(written / "dc_single.txt", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" v-sweep v(b) v-sweep i(vsweep)\n", "header but no data"),
    (" t a t b t c\n 0.0 1.0 0.0 2.0\n", "header has 6 names where 2 vectors give 4"),
    (" t a b c\n 0.0 1.0 0.0 2.0\n", "header scale names differ"),
    (" 0.0 1.0 0.0 2.0\n 0.5 1.1 0.5\n", ":2: 3 columns"),
    (" 0.0 1.0 0.0 2.0\n 0.5 1.1 0.5 2.x\n", ":2: not a row of numbers"),
    (" 0.0 1.0 0.0 2.0\n\n 0.5 1.1 0.5 2.1\n", ":2: not a row of numbers"),
    (" 0.0 1.0 0.0 2.0\n 0.5 1.1 0.6 2.1\n", "scale columns disagree"),
    (" 0.0 1.0 0.0 nan\n", "NaN"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, 2)
