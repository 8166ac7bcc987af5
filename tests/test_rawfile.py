# =============================================================================
# test_rawfile.py              ngspice raw file reader tests
# =============================================================================

import subprocess

import numpy as np
import pytest

from rx.rawfile import RawFileError, read_raw

R_OHM = 1e3
C_F = 1e-12
TAU_S = R_OHM * C_F

RC_DECK = """\
rc low-pass for the raw reader
vin in 0 pulse(0 1 1n 1p 1p 20n 40n) ac 1
r1 in out 1k
c1 out 0 1p
.control
tran 5p 6n
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
ac dec 10 1meg 10g
write ac_ascii.raw
set filetype=binary
write ac_binary.raw
.endc
.end
"""

TWO_PLOT_DECK = """\
rc low-pass with two plots
vin in 0 dc 1
r1 in out 1k
c1 out 0 1p
.op
.tran 10p 1n
.end
"""


def run_ngspice(folder, deck, *options):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", *options, "deck.sp"],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(folder, RC_DECK)
    return folder


# =============================================================================
# Transient
# =============================================================================

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_step_response(rc_folder, name):
    vectors = read_raw(rc_folder / name)
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(vin)"}

    time_s = vectors["time"]
    assert time_s[0] == 0.0
    assert time_s[-1] == pytest.approx(6e-9)
    assert np.all(np.diff(time_s) > 0)

    # two time constants after the step
    out_v = np.interp(3e-9, time_s, vectors["v(out)"])
    assert out_v == pytest.approx(1 - np.exp(-2e-9 / TAU_S), abs=5e-3)

    # ngspice's source current is negative while the source delivers
    current_a = np.interp(3e-9, time_s, vectors["i(vin)"])
    assert current_a == pytest.approx(-(1.0 - out_v) / R_OHM, rel=1e-2)


def test_binary_and_ascii_agree(rc_folder):
    binary = read_raw(rc_folder / "tran_binary.raw")
    ascii = read_raw(rc_folder / "tran_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-24)


# =============================================================================
# AC
# =============================================================================

@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_response(rc_folder, name):
    vectors = read_raw(rc_folder / name)
    freq_hz = vectors["frequency"]
    assert freq_hz.dtype == float
    assert freq_hz[0] == pytest.approx(1e6)
    assert freq_hz[-1] == pytest.approx(10e9)
    assert freq_hz.size == 41

    expected = 1 / (1 + 2j * np.pi * freq_hz * TAU_S)
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-6)
    assert np.all(vectors["v(out)"][1:].imag < 0)


# =============================================================================
# Several plots
# =============================================================================

def test_two_plots_need_a_name(tmp_path):
    run_ngspice(tmp_path, TWO_PLOT_DECK, "-r", "both.raw")
    with pytest.raises(RawFileError, match="several plots"):
        read_raw(tmp_path / "both.raw")

    operating_point = read_raw(tmp_path / "both.raw", plotname="Operating Point")
    assert operating_point["v(out)"] == pytest.approx([1.0])
    transient = read_raw(tmp_path / "both.raw", plotname="transient analysis")
    assert transient["time"][-1] == pytest.approx(1e-9)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "both.raw", plotname="AC Analysis")


# =============================================================================
# Bad files
# =============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name, cut_bytes", [
    ("tran_binary.raw", 8),
    ("tran_binary.raw", 4000),
    ("tran_ascii.raw", 30),
    ("tran_ascii.raw", 4000),
    ("ac_binary.raw", 16),
    ("ac_ascii.raw", 3),
])
def test_truncated(rc_folder, tmp_path, name, cut_bytes):
    data = (rc_folder / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-cut_bytes])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / name)


def test_header_only(rc_folder, tmp_path):
    data = (rc_folder / "tran_binary.raw").read_bytes()
    (tmp_path / "header.raw").write_bytes(data[:data.index(b"Variables:")])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "header.raw")


@pytest.mark.parametrize("old, new", [
    (b"Title:", b"Titel:"),
    (b"Flags: real", b"Flags: maybe"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"\t2\tv(out)", b"\t7\tv(out)"),
    (b"Values:", b"Numbers:"),
    (b"\t1.000000000000000e-13", b"\t1.000000000000000q-13"),
])
def test_garbled_header_or_data(rc_folder, tmp_path, old, new):
    data = (rc_folder / "tran_ascii.raw").read_bytes()
    assert old in data
    (tmp_path / "garbled.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "garbled.raw")


def test_empty_and_foreign_files(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    (tmp_path / "blank.raw").write_bytes(b"\n \n")
    (tmp_path / "deck.raw").write_text(RC_DECK)
    for name in ("empty.raw", "blank.raw", "deck.raw"):
        with pytest.raises(RawFileError):
            read_raw(tmp_path / name)
