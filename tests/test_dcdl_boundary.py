# =============================================================================
# test_dcdl_boundary.py        Coarse boundary step at one corner
# =============================================================================

import pytest

from rx import dcdl_boundary as boundary

SS = {"name": "ss", "process": "ss", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs",
      "params": {"vddq": 0.57, "gbps": 1.6}}

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vddq = 0.6, gbps = 1.6 }

[[spec]]
name = "fine_step"
figure = "dcdl.max_step_ps"
max = 12
"""


def test_limits_give_the_corners_and_the_step_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    limits = boundary.read_limits(path)
    assert limits.row_max == 12
    assert limits.corners["tt"]["vdd"] == 1.2
    assert boundary.read_limits().row_max == 15


def test_limits_without_the_step_row_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('name = "fine_step"', 'name = "range"'))
    with pytest.raises(ValueError):
        boundary.read_limits(path)


def test_header_holds_the_corner_libraries():
    lines = boundary.header_text(SS).splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[3].endswith("cornerRES.lib res_wcs") and lines[6].endswith("cornerDIO.lib dio_ss")
    assert ".temp 105" in lines and ".param vdd=1.14" in lines and ".param vddq=0.57" in lines
    typical = boundary.header_text({"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27})
    assert "cap_typ" in typical and "mos_tt" in typical


def judged(monkeypatch, tmp_path, delays, capsys):
    values = iter(delays)
    monkeypatch.setattr(boundary, "static_delay", lambda corner, coarse, fine: next(values))
    code = boundary.main(["--corner", "ss", "--out", str(tmp_path / "run")])
    return code, capsys.readouterr().out


def test_step_within_the_row_passes_and_outside_fails(monkeypatch, tmp_path, capsys):
    code, out = judged(monkeypatch, tmp_path, [700e-12, 710.5e-12], capsys)
    assert code == 0 and "boundary_step_ps = 10.5" in out
    code, out = judged(monkeypatch, tmp_path, [700e-12, 719e-12], capsys)
    assert code == 1 and "outside 0 to 15 ps of fine_step" in out
    code, out = judged(monkeypatch, tmp_path, [710.5e-12, 700e-12], capsys)
    assert code == 1 and "-10.50 ps" in out


def test_unknown_corner_or_garbled_delay_fails(tmp_path):
    with pytest.raises(ValueError):
        boundary.main(["--corner", "sf", "--out", str(tmp_path)])
    with pytest.raises(ValueError):
        boundary.boundary_step_ps(700e-12, float("nan"))
