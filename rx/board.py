# =============================================================================
# board.py                     Board of a lane run: launch skew, channel
# =============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BOARD_VARIABLE = "LANE_BOARD"
LOCKED_FILE    = ROOT / "channel" / "boards" / "locked.toml"
SKEW_LIMIT_PS  = 150.0
KEYS           = {"name", "dq_skew_ps", "channel", "deck"}


class BoardError(ValueError):
    pass


@dataclass(frozen=True)
class Board:
    """DQ launch time less DQS launch time at the DRAM, and the channel of every pin."""
    name: str
    dq_skew_s: float
    channel: str
    deck: Path
    path: Path

    def describe(self):
        return (f"board {self.name} ({shown(self.path)}): DQ launched {self.dq_skew_s * 1e12:+g} ps "
                f"from DQS, channel {self.channel} of {shown(self.deck)}")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def defined_subcircuits(path):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), flags=re.M | re.I)
    return {name.lower() for name in names}


def read_board(path):
    """A board file, every key given and checked."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise BoardError(f"no board file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BoardError(f"board file {path} cannot be read: {error}") from None
    missing, unknown = KEYS - data.keys(), data.keys() - KEYS
    if missing or unknown:
        raise BoardError(f"board file {path} lacks {sorted(missing)} or has unknown keys {sorted(unknown)}")

    name, skew, channel, deck = (data[key] for key in ("name", "dq_skew_ps", "channel", "deck"))
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise BoardError(f"board file {path}: name {name!r} is not a lower-case identifier")
    if isinstance(skew, bool) or not isinstance(skew, (int, float)) or not abs(skew) <= SKEW_LIMIT_PS:
        raise BoardError(f"board file {path}: dq_skew_ps {skew!r} is not a number within "
                         f"+-{SKEW_LIMIT_PS:g} ps")
    if not isinstance(channel, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", channel):
        raise BoardError(f"board file {path}: channel {channel!r} is not a subcircuit name")
    if not isinstance(deck, str):
        raise BoardError(f"board file {path}: deck {deck!r} is not a path")
    deck_path = ROOT / deck
    if not deck_path.is_file():
        raise BoardError(f"board file {path}: no channel deck at {deck_path}")
    if channel not in defined_subcircuits(deck_path):
        raise BoardError(f"board file {path}: {deck} defines no subcircuit {channel}")
    return Board(name=name, dq_skew_s=float(skew) * 1e-12, channel=channel, deck=deck_path, path=path)


def board_from_environment():
    """The board named by LANE_BOARD, or the locked board when it is not set."""
    value = os.environ.get(BOARD_VARIABLE)
    if value is None:
        return read_board(LOCKED_FILE)
    if not value.strip():
        raise BoardError(f"{BOARD_VARIABLE} is set but empty")
    return read_board(value.strip())
