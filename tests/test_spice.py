# =============================================================================
# test_spice.py                Net names of schematic and extraction
# =============================================================================

import pytest

from rx.spice import SimulationError, inner_net

SCHEMATIC = """
.subckt sampler_slicer inp inn clk q vdd vss
xminp xp inp tail vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends sampler_slicer
.subckt dq_sampler dq vref clk_e clk_o q_even q_odd vdd vss
xeven pre_p pre_n clk_e q_even vdd vss sampler_slicer
xodd  pre_p pre_n clk_o q_odd  vdd vss sampler_slicer
.ends dq_sampler
"""

EXTRACTED = """
* dq_sampler, extracted by Magic
.subckt dq_sampler dq vref clk_e clk_o q_even q_odd vdd vss
X0 xodd_xp pre_p xodd_tail vdd sg13_lv_pmos w=2u l=0.13u
X1 xeven_xp pre_p xeven_tail vdd sg13_lv_pmos w=2u l=0.13u
Cw0 xeven_xn vss 2.1e-15
.ends dq_sampler
"""


def test_schematic_keeps_the_hierarchy():
    assert inner_net(SCHEMATIC, "dq_sampler", ("xeven", "xp")) == "xeven.xp"
    assert inner_net(SCHEMATIC, "dq_sampler", ("xodd", "xn")) == "xodd.xn"


def test_extraction_is_flat():
    assert inner_net(EXTRACTED, "dq_sampler", ("xeven", "xp")) == "xeven_xp"
    assert inner_net(EXTRACTED, "dq_sampler", ("xeven", "xn")) == "xeven_xn"
    assert inner_net(EXTRACTED, "dq_sampler", ("xodd", "xp")) == "xodd_xp"


def test_missing_net_or_cell_fails():
    with pytest.raises(SimulationError, match="neither"):
        inner_net(EXTRACTED, "dq_sampler", ("xodd", "xn"))
    with pytest.raises(SimulationError, match="no subcircuit"):
        inner_net(EXTRACTED, "sampler_slicer", ("xeven", "xp"))
    with pytest.raises(SimulationError, match="neither"):
        inner_net(SCHEMATIC.replace("xeven pre_p", "* xeven pre_p"), "dq_sampler", ("xeven", "xp"))
