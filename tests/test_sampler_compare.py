# =============================================================================
# test_sampler_compare.py      Schematic and extraction table reading
# =============================================================================

import pytest

from rx.sampler_compare import CompareError, printed, residuals, table

LOG = """sampler tt: slicer_edge=4.0047e-10, dq_sample=-9.9e-08..0.6, trim_down_even_mv=99.227, trim_up_even_mv=94.759
row trim_range, met on the schematic: 94.2349 mV (at least 45) at tt
"""


def test_printed_figures_of_one_corner(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    values = printed(path, "sampler", "tt")
    assert values["trim_down_even_mv"] == pytest.approx(99.227)
    assert values["trim_up_even_mv"] == pytest.approx(94.759)
    assert "dq_sample" not in values


def test_missing_corner_or_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    with pytest.raises(CompareError, match="no figures of sampler at ss"):
        printed(path, "sampler", "ss")
    with pytest.raises(CompareError, match="missing"):
        printed(tmp_path / "none.log", "sampler", "tt")


def test_residuals_need_thirty_samples(tmp_path):
    rows = ["row,where,value,unit,netlist", "offset_residual,tt,0.5,mV,schematic"]
    rows += [f"offset_residual,tt sample {k},{k / 10},mV,schematic" for k in range(1, 31)]
    rows += ["trim_range,tt,95.9,mV,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(rows) + "\n")
    found = residuals(path)
    assert len(found) == 30 and max(found) == pytest.approx(3.0) and min(found) == pytest.approx(0.1)
    path.write_text("\n".join(rows[:-2]) + "\n")
    with pytest.raises(CompareError, match="29 residual samples"):
        residuals(path)


def test_table_places_each_netlist_under_its_corner():
    values = {netlist: {corner: {"preamp_gain": gain + step} for corner, step in (("tt", 0), ("ss", 0.5), ("ff", 0.9))}
              for netlist, gain in (("schematic", 2.0), ("extracted", 1.0))}
    line = [row for row in table(values).splitlines() if row.startswith("Preamplifier gain")][0]
    assert line.split()[-6:] == ["2.00", "1.00", "2.50", "1.50", "2.90", "1.90"]
