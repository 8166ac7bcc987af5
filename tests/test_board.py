# =============================================================================
# test_board.py                Board files and the model that takes them
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from rx import board, channel, deck, model, spice, stimulus
from rx.board import BoardError, read_board

FIT_TT = Path(__file__).parent / "cases" / "model_fit_tt.json"
SKEW_S = 40e-12

LOCKED = """name       = "locked"
dq_skew_ps = 0
channel    = "channel"
deck       = "channel/channel.sp"
"""


def board_file(folder, text):
    path = folder / "board.toml"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Board files
# -----------------------------------------------------------------------------

def test_committed_boards_read():
    boards = {path.stem: read_board(path) for path in (deck.ROOT / "channel" / "boards").glob("*.toml")}
    assert set(boards) == {"locked", "skew40", "long", "pad_line"}
    assert boards["locked"].dq_skew_s == 0 and boards["locked"].channel == "channel"
    assert boards["skew40"].dq_skew_s == pytest.approx(40e-12)
    assert boards["skew40"].channel == "channel"
    assert boards["long"].channel == "channel_long" and boards["long"].dq_skew_s == 0
    assert boards["pad_line"].channel == "channel_pad_line"


def test_board_path_is_taken_from_the_project_root(tmp_path):
    assert read_board("channel/boards/skew40.toml") == read_board(deck.ROOT / "channel/boards/skew40.toml")


def test_negative_skew_reads_with_its_sign(tmp_path):
    found = read_board(board_file(tmp_path, LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = -25.5")))
    assert found.dq_skew_s == pytest.approx(-25.5e-12)
    assert "DQ launched -25.5 ps from DQS, channel channel of channel/channel.sp" in found.describe()


@pytest.mark.parametrize("text", [
    "",
    LOCKED.replace("dq_skew_ps = 0\n", ""),
    LOCKED.replace('channel    = "channel"\n', ""),
    LOCKED + "vddq = 0.6\n",
    LOCKED.replace("dq_skew_ps = 0", 'dq_skew_ps = "40ps"'),
    LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = true"),
    LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = 151"),
    LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = nan"),
    LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = 40 ps"),
    LOCKED.replace('"channel"\n', '"channel_short"\n'),
    LOCKED.replace('"channel/channel.sp"', '"channel/missing.sp"'),
    LOCKED.replace('"locked"', '"Locked board"'),
])
def test_garbled_board_fails(tmp_path, text):
    with pytest.raises(BoardError):
        read_board(board_file(tmp_path, text))


def test_missing_board_file_fails(tmp_path):
    with pytest.raises(BoardError):
        read_board(tmp_path / "none.toml")


def test_environment_names_the_board(monkeypatch):
    monkeypatch.delenv(board.BOARD_VARIABLE, raising=False)
    assert board.board_from_environment().name == "locked"
    monkeypatch.setenv(board.BOARD_VARIABLE, "channel/boards/skew40.toml")
    assert board.board_from_environment().dq_skew_s == pytest.approx(SKEW_S)
    for value in ("", "  ", "channel/boards/none.toml"):
        monkeypatch.setenv(board.BOARD_VARIABLE, value)
        with pytest.raises(BoardError):
            board.board_from_environment()


def test_other_benches_stay_on_the_locked_board(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VDDQ": "0.6",
                        "SIGNOFF_GBPS": "1.6", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv(board.BOARD_VARIABLE, "channel/boards/long.toml")
    assert spice.corner_from_environment().board.name == "locked"


def test_lane_stops_on_a_garbled_board(monkeypatch, tmp_path):
    from rx import lane

    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VDDQ": "0.6",
                        "SIGNOFF_GBPS": "1.6", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_DIR": str(tmp_path / "run")}.items():
        monkeypatch.setenv(name, value)
    for text in ("", LOCKED.replace("dq_skew_ps = 0", "dq_skew_ps = forty")):
        monkeypatch.setenv(board.BOARD_VARIABLE, str(board_file(tmp_path, text)) if text else "")
        with pytest.raises(BoardError):
            lane.main()
    assert not (tmp_path / "run").exists()


# -----------------------------------------------------------------------------
# Decks of a board
# -----------------------------------------------------------------------------

def test_locked_board_leaves_the_decks_as_they_were():
    locked = read_board(board.LOCKED_FILE)
    assert deck.bench_includes(locked) == deck.bench_includes()
    stream = stimulus.build_stream()
    assert deck.far_end(stream, channel=locked.channel) == deck.far_end(stream)


def test_other_board_includes_its_channel_deck():
    long = read_board("channel/boards/long.toml")
    includes = deck.bench_includes(long).splitlines()
    assert includes[0].endswith("channel/channel.sp") and includes[-1].endswith("channel/board_channels.sp")
    assert "xch_dq far_dq pad_dq channel_long" in deck.far_end(stimulus.build_stream(), channel=long.channel)


def test_stream_launches_dq_late_and_leaves_the_strobe():
    base = stimulus.build_stream()
    late = stimulus.build_stream(dq_skew_s=SKEW_S)
    assert late.dqs_t == base.dqs_t and late.dqs_c == base.dqs_c
    shifted = np.array(late.dq[1:-1]) - np.array(base.dq[1:-1])
    assert np.allclose(shifted[:, 0], SKEW_S, atol=1e-16) and not shifted[:, 1].any()
    with pytest.raises(ValueError):
        stimulus.build_stream(dq_skew_s=base.ui_s / 2)


# -----------------------------------------------------------------------------
# The model takes the skew
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def network(tmp_path_factory):
    return channel.ac_network(0, model.SWEEP_STOP_HZ, model.SWEEP_POINTS, folder=tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def plants(network):
    return {skew: model.plant_from_file(FIT_TT, network=network, dq_skew_s=skew) for skew in (0.0, SKEW_S, -SKEW_S)}


def centring_split(plant, codes, vdd=1.2, temp=27):
    """The split that puts the even instant nearest the eye centre, as centring aims to."""
    errors = {split: plant.strobe_delays(model.Codes(dcdl=codes.dcdl, dcdl_q=codes.dcdl_q, split=split,
                                                     vref=codes.vref), vdd, temp)[0][0]
              for split in range(-12, 13)}
    return min(errors, key=lambda split: abs(errors[split])), errors


def test_eye_centre_moves_with_the_skew(plants):
    centre = {skew: plant.eye(26)[0] for skew, plant in plants.items()}
    assert centre[SKEW_S] - centre[0.0] == pytest.approx(SKEW_S, abs=1e-12)
    assert centre[-SKEW_S] - centre[0.0] == pytest.approx(-SKEW_S, abs=1e-12)


def test_strobe_path_does_not_see_the_skew(plants):
    base, late = plants[0.0], plants[SKEW_S]
    assert late._pad_strobe_s() == base._pad_strobe_s()
    assert late.lock(vref_code=26) == base.lock(vref_code=26)


def test_untrained_instant_trails_by_the_skew_and_trained_one_is_centred(plants):
    base, late = plants[0.0], plants[SKEW_S]
    codes = base.lock(vref_code=26)
    before, _ = centring_split(base, codes)
    codes.split = before
    untrained = [late.strobe_delays(codes, 1.2, 27)[0][phase] - base.strobe_delays(codes, 1.2, 27)[0][phase]
                 for phase in (0, 1)]
    assert untrained == pytest.approx([-SKEW_S, -SKEW_S], abs=1.5e-12)

    # Retrained on the late board, the split moves up by about the skew over
    # a split step and the instant comes back within half a step of the centre.
    after, errors = centring_split(late, codes)
    step = (errors[after + 1] - errors[after - 1]) / 2
    assert 4e-12 < step < 10e-12
    assert after - before == pytest.approx(SKEW_S / step, abs=1)
    assert abs(errors[after]) <= step / 2 + 0.5e-12
