# =============================================================================
# test_vcd.py                  VCD reader and bus tests
# =============================================================================

import subprocess

import pytest

from rx.vcd import BusValue, VcdError, bus_values, read_vcd

HIERARCHY_VCD = """\
$date today $end
$version Icarus Verilog $end
$timescale 10ps $end
$scope module tb $end
$var wire 1 ! clk $end
$var wire 4 " word [3:0] $end
$scope module dut $end
$var wire 1 ! clk $end
$var reg 1 # d0 $end
$var reg 1 $ d1 $end
$var reg 1 % d2 $end
$var real 64 & vref $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
bx "
x#
0$
1%
r0.25 &
$end
#10
1!
b101 "
1#
#25
0!
b1x10 "
0$
#40
z%
#55
1%
r0.3 &
"""


def write(folder, text, name="case.vcd"):
    path = folder / name
    path.write_text(text)
    return path


# =============================================================================
# Reading
# =============================================================================

def test_read_hierarchy(tmp_path):
    vcd = read_vcd(write(tmp_path, HIERARCHY_VCD))

    assert set(vcd) == {"tb.clk", "tb.dut.clk", "word", "d0", "d1", "d2", "vref"}
    assert vcd["tb.clk"] == vcd["tb.dut.clk"] == [(0.0, "0"), (100e-12, "1"), (250e-12, "0")]
    assert vcd["word"] == [(0.0, "xxxx"), (100e-12, "0101"), (250e-12, "1x10")]
    assert vcd["d2"] == [(0.0, "1"), (400e-12, "z"), (550e-12, "1")]
    assert vcd["vref"] == [(0.0, "0.25"), (550e-12, "0.3")]
    assert vcd.widths["word"] == 4
    assert vcd.real_names == {"vref"}


def test_changes_before_first_time_are_at_zero(tmp_path):
    text = "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n" \
           "$dumpvars\n1!\n$end\n#1500\n0!\n"
    assert read_vcd(write(tmp_path, text))["a"] == [(0.0, "1"), (pytest.approx(1.5e-12), "0")]


# =============================================================================
# Buses
# =============================================================================

def test_bus_from_bits_reports_unknown(tmp_path):
    vcd = read_vcd(write(tmp_path, HIERARCHY_VCD))
    assert bus_values(vcd, "d", 3) == [
        BusValue(0.0, None, "10x"),
        BusValue(100e-12, 5, "101"),
        BusValue(400e-12, None, "z01"),
        BusValue(550e-12, 5, "101"),
    ]


def test_bus_from_vector(tmp_path):
    vcd = read_vcd(write(tmp_path, HIERARCHY_VCD))
    assert bus_values(vcd, "word", 4) == [
        BusValue(0.0, None, "xxxx"),
        BusValue(100e-12, 5, "0101"),
        BusValue(250e-12, None, "1x10"),
    ]


def test_bus_bit_order(tmp_path):
    text = """\
$timescale 1ns $end
$var wire 1 a q0 $end
$var wire 1 b q1 $end
$var wire 1 c q2 $end
$enddefinitions $end
#0
1a
0b
0c
#1
0a
1c
#2
1b
#3
1b
"""
    vcd = read_vcd(write(tmp_path, text))
    assert bus_values(vcd, "q", 3) == [
        BusValue(0.0, 1, "001"),
        BusValue(1e-9, 4, "100"),
        BusValue(2e-9, 6, "110"),
    ]


def test_bus_with_bracketed_bits(tmp_path):
    text = """\
$timescale 1ns $end
$scope module top $end
$var wire 1 a word [0] $end
$var wire 1 b word [1] $end
$upscope $end
$enddefinitions $end
#0
0a
1b
#2
1a
0b
"""
    vcd = read_vcd(write(tmp_path, text))
    assert bus_values(vcd, "word", 2) == [BusValue(0.0, 2, "10"), BusValue(2e-9, 1, "01")]


def test_bus_bits_never_set_are_unknown(tmp_path):
    text = "$timescale 1ns $end\n$var wire 1 a q0 $end\n$var wire 1 b q1 $end\n" \
           "$enddefinitions $end\n#0\n1a\n#4\n0b\n"
    vcd = read_vcd(write(tmp_path, text))
    assert bus_values(vcd, "q", 2) == [BusValue(0.0, None, "x1"), BusValue(4e-9, 1, "01")]


def test_bus_rejects(tmp_path):
    vcd = read_vcd(write(tmp_path, HIERARCHY_VCD))
    with pytest.raises(VcdError):
        bus_values(vcd, "d", 4)
    with pytest.raises(VcdError):
        bus_values(vcd, "word", 8)
    with pytest.raises(VcdError):
        bus_values(vcd, "vref", 1)
    with pytest.raises(VcdError):
        bus_values(vcd, "nothing", 2)
    with pytest.raises(ValueError):
        bus_values(vcd, "d", 0)


# =============================================================================
# Bad files
# =============================================================================

HEADER = "$timescale 1ps $end\n$var wire 1 ! a $end\n$var wire 2 # b $end\n"


@pytest.mark.parametrize("text", [
    "",
    "not a dump at all\n",
    HEADER + "#0\n1!\n",
    HEADER.replace("1ps", "3ps") + "$enddefinitions $end\n#0\n1!\n",
    HEADER.replace("1ps", "1 parsec") + "$enddefinitions $end\n#0\n1!\n",
    "$var wire 1 ! a $end\n$enddefinitions $end\n#0\n1!\n",
    "$timescale 1ps $end\n$enddefinitions $end\n#0\n",
    HEADER + "$enddefinitions $end\n#0\n1?\n",
    HEADER + "$enddefinitions $end\n#0\n2!\n",
    HEADER + "$enddefinitions $end\n#0\nb101 #\n",
    HEADER + "$enddefinitions $end\n#0\nb1q #\n",
    HEADER + "$enddefinitions $end\n#0\nb10\n",
    HEADER + "$enddefinitions $end\n#0\nr1.5 !\n",
    HEADER + "$enddefinitions $end\n#0\n1#\n",
    HEADER + "$var real 64 % v $end\n$enddefinitions $end\n#0\nb1 %\n",
    HEADER + "$var real 64 % v $end\n$enddefinitions $end\n#0\nr1.2.3 %\n",
    HEADER + "$enddefinitions $end\n#5\n1!\n#3\n0!\n",
    HEADER + "$enddefinitions $end\n#1.5\n1!\n",
    HEADER + "$enddefinitions $end\n#0\n$comment unterminated\n",
    HEADER + "$upscope $end\n$enddefinitions $end\n",
    HEADER + "$var wire 1 % a $end\n$enddefinitions $end\n",
    HEADER + "$var wire 1 \" $end\n$enddefinitions $end\n",
    HEADER + "$frobnicate $end\n$enddefinitions $end\n",
])
def test_garbled_raises(tmp_path, text):
    with pytest.raises(VcdError):
        read_vcd(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_vcd(tmp_path / "absent.vcd")


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.vcd"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(VcdError):
        read_vcd(path)


# =============================================================================
# ngspice eprvcd
# =============================================================================

# Inverters on two bridged pulses give q1 q0 = 11, 10, 00, 01, 11. The
# bridge output is unknown while its input lies between in_low and in_high.
DIGITAL_DECK = """\
two-bit bus for eprvcd
va a 0 pulse(0 1.2 1n 50p 50p 1.45n 10n)
vb b 0 pulse(0 1.2 2n 50p 50p 1.5n 10n)
abridge [a b] [ad bd] bridge
.model bridge adc_bridge(in_low=0.3 in_high=0.9 rise_delay=10p fall_delay=10p)
ainv0 ad q0 inverter
ainv1 bd q1 inverter
.model inverter d_inverter(rise_delay=20p fall_delay=30p)
.control
tran 1p 5n
eprvcd q0 q1 > bus.vcd
.endc
.end
"""


def test_ngspice_eprvcd(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(DIGITAL_DECK)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    vcd = read_vcd(tmp_path / "bus.vcd")
    assert set(vcd) == {"q0", "q1"}
    bus = bus_values(vcd, "q", 2)

    # known values only, with unknown steps between them
    known = [entry for entry in bus if entry.value is not None]
    assert [entry.value for entry in known] == [3, 2, 0, 1, 3]
    assert any(entry.value is None for entry in bus)

    # input edge to the 0.9 V or 0.3 V point, bridge 10 ps, inverter 30 or 20 ps
    expected_s = [0.0, 1.0375e-9 + 40e-12, 2.0375e-9 + 40e-12, 2.5375e-9 + 30e-12, 3.5875e-9 + 30e-12]
    for entry, time_s in zip(known, expected_s):
        assert entry.time_s == pytest.approx(time_s, abs=2e-12)
