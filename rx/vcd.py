# =============================================================================
# vcd.py                       Value change dump reader and buses
# =============================================================================

from typing import NamedTuple


class VcdError(ValueError):
    pass


class VcdSignals(dict):
    """Signal name -> list of (time_s, value string), with each width."""

    def __init__(self):
        super().__init__()
        self.widths = {}
        self.real_names = set()


class BusValue(NamedTuple):
    time_s: float
    value: int | None
    bits: str


UNITS_PER_SECOND = {"s": 1, "ms": 10**3, "us": 10**6, "ns": 10**9, "ps": 10**12, "fs": 10**15}
SCALAR_VALUES = set("01xXzZuU")
SKIPPED_BLOCKS = {"$date", "$version", "$comment"}
DEFINITION_KEYWORDS = SKIPPED_BLOCKS | {"$timescale", "$scope", "$upscope", "$var", "$enddefinitions"}
DUMP_KEYWORDS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff"}


def read_vcd(path):
    """Read a VCD file into a dict of signal name -> list of (time_s, value).

    Values are strings as dumped: one character for a one-bit signal, the
    bit string padded to the declared width (MSB first) for a vector, or
    the number for a real. A signal is keyed by its own name, or by its
    dotted scope path where that name occurs in more than one scope.
    Changes dumped before the first time stamp (as ngspice's eprvcd writes
    them) are at time 0. A garbled file raises VcdError.
    """
    with open(path, encoding="ascii", errors="strict") as stream:
        try:
            text = stream.read()
        except UnicodeDecodeError:
            raise VcdError(f"{path}: not a text VCD file") from None
    tokens = text.split()
    if not tokens:
        raise VcdError(f"{path}: empty file")

    position, timescale, declarations = _read_definitions(tokens, path)
    changes = _read_changes(tokens, position, timescale, declarations, path)

    # names, full paths where plain names collide
    plain_count = {}
    for _, full_name, _, _ in declarations.entries():
        plain = full_name.rsplit(".", 1)[-1]
        plain_count[plain] = plain_count.get(plain, 0) + 1

    signals = VcdSignals()
    for code, full_name, width, is_real in declarations.entries():
        plain = full_name.rsplit(".", 1)[-1]
        name = plain if plain_count[plain] == 1 else full_name
        if name in signals:
            raise VcdError(f"{path}: signal {name} is declared twice")
        signals[name] = list(changes[code])
        signals.widths[name] = width
        if is_real:
            signals.real_names.add(name)
    return signals


# =============================================================================
# Definitions
# =============================================================================

class _Declarations:
    def __init__(self):
        self.by_code = {}

    def add(self, code, full_name, width, is_real, path):
        aliases = self.by_code.setdefault(code, [])
        if aliases and (aliases[0][2] != width or aliases[0][3] != is_real):
            raise VcdError(f"{path}: identifier {code} is declared with two widths")
        aliases.append((code, full_name, width, is_real))

    def entries(self):
        return [entry for aliases in self.by_code.values() for entry in aliases]


def _block_end(tokens, position, keyword, path):
    try:
        return tokens.index("$end", position)
    except ValueError:
        raise VcdError(f"{path}: {keyword} has no $end") from None


def _parse_timescale(fields, path):
    text = "".join(fields)
    digits = text.rstrip("munpfs")
    unit = text[len(digits):]
    if digits not in ("1", "10", "100") or unit not in UNITS_PER_SECOND:
        raise VcdError(f"{path}: garbled timescale {' '.join(fields)!r}")
    return int(digits), UNITS_PER_SECOND[unit]


def _read_definitions(tokens, path):
    declarations = _Declarations()
    scopes = []
    timescale = None
    position = 0

    while True:
        if position >= len(tokens):
            raise VcdError(f"{path}: no $enddefinitions")
        keyword = tokens[position]
        if keyword not in DEFINITION_KEYWORDS:
            raise VcdError(f"{path}: unexpected {keyword[:40]!r} in the definitions")
        end = _block_end(tokens, position + 1, keyword, path)
        fields = tokens[position + 1:end]
        position = end + 1

        if keyword in SKIPPED_BLOCKS:
            continue
        if keyword == "$timescale":
            timescale = _parse_timescale(fields, path)
        elif keyword == "$scope":
            if len(fields) != 2:
                raise VcdError(f"{path}: garbled $scope {' '.join(fields)!r}")
            scopes.append(fields[1])
        elif keyword == "$upscope":
            if not scopes:
                raise VcdError(f"{path}: $upscope outside any scope")
            scopes.pop()
        elif keyword == "$var":
            declarations.add(*_parse_var(fields, scopes, path), path)
        else:
            break

    if timescale is None:
        raise VcdError(f"{path}: no $timescale")
    if not declarations.by_code:
        raise VcdError(f"{path}: no signals declared")
    return position, timescale, declarations


def _parse_var(fields, scopes, path):
    if len(fields) not in (4, 5):
        raise VcdError(f"{path}: garbled $var {' '.join(fields)!r}")
    kind, size, code, reference = fields[:4]
    if not size.isdigit() or int(size) < 1:
        raise VcdError(f"{path}: garbled width in $var {' '.join(fields)!r}")

    # A range after a vector name is dropped, and a single index stays in
    # the name so that word[3] and word[4] remain apart.
    if len(fields) == 5 and ":" not in fields[4]:
        reference += fields[4]
    full_name = ".".join(scopes + [reference])
    is_real = kind in ("real", "realtime")
    return code, full_name, int(size), is_real


# =============================================================================
# Value changes
# =============================================================================

def _read_changes(tokens, position, timescale, declarations, path):
    changes = {code: [] for code in declarations.by_code}
    multiplier, units_per_second = timescale
    time_s = 0.0
    last_time = -1

    while position < len(tokens):
        token = tokens[position]
        position += 1

        # time stamps and keywords
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise VcdError(f"{path}: garbled time {token[:40]!r}")
            time = int(token[1:])
            if time < last_time:
                raise VcdError(f"{path}: time goes back to {time}")
            last_time = time
            # divide by an exact power of ten, so that #10 at 10ps is 1e-10
            time_s = time * multiplier / units_per_second
            continue
        if token in DUMP_KEYWORDS or token == "$end":
            continue
        if token == "$comment":
            position = _block_end(tokens, position, token, path) + 1
            continue

        # vector, real or scalar change
        if token[0] in "bBrR":
            if position >= len(tokens):
                raise VcdError(f"{path}: change {token[:40]!r} has no identifier")
            form, value, code = token[0].lower(), token[1:], tokens[position]
            position += 1
        elif token[0] in SCALAR_VALUES and len(token) > 1:
            form, value, code = "scalar", token[0], token[1:]
        else:
            raise VcdError(f"{path}: garbled change {token[:40]!r}")

        if code not in changes:
            raise VcdError(f"{path}: change for undeclared identifier {code[:40]!r}")
        _, _, width, is_real = declarations.by_code[code][0]
        changes[code].append((time_s, _check_value(form, value, width, is_real, path)))

    return changes


def _check_value(form, value, width, is_real, path):
    if is_real != (form == "r"):
        raise VcdError(f"{path}: real and bit values mixed on one signal")
    if is_real:
        try:
            float(value)
        except ValueError:
            raise VcdError(f"{path}: garbled real value {value[:40]!r}") from None
        return value

    if not value or any(bit not in SCALAR_VALUES for bit in value):
        raise VcdError(f"{path}: garbled bit value {value[:40]!r}")
    if form == "scalar" and width != 1:
        raise VcdError(f"{path}: scalar value {value!r} on a {width}-bit signal")
    if len(value) > width:
        raise VcdError(f"{path}: value {value[:40]!r} is wider than {width} bits")

    # pad on the left with 0, or with x or z when that is the leading bit
    fill = value[0] if value[0] in "xXzZ" else "0"
    return fill * (width - len(value)) + value


# =============================================================================
# Buses
# =============================================================================

def _bus_sources(vcd, prefix, width):
    widths = getattr(vcd, "widths", {})
    real_names = getattr(vcd, "real_names", set())

    # one vector signal
    vector_width = None
    if prefix in vcd and prefix not in real_names:
        vector_width = widths.get(prefix)
        if vector_width is None and vcd[prefix]:
            vector_width = len(vcd[prefix][0][1])
        if vector_width == width:
            return [prefix]

    # single-bit signals, LSB first
    names = []
    missing = []
    for bit in range(width):
        for name in (f"{prefix}{bit}", f"{prefix}[{bit}]"):
            if name in vcd:
                break
        else:
            missing.append(f"{prefix}{bit}")
            continue
        if name in real_names or widths.get(name, 1) != 1:
            raise VcdError(f"{name} is not a one-bit signal")
        names.append(name)
    if missing and vector_width is not None:
        raise VcdError(f"{prefix} is {vector_width} bits wide, not {width}")
    if missing:
        raise VcdError(f"bus {prefix} lacks {', '.join(missing)}")
    return names


def bus_values(vcd, prefix, width):
    """Assemble a bus into one BusValue(time_s, value, bits) at each change.

    The bus is either one vector signal named prefix or single-bit signals
    prefix0 to prefix<width-1> (or prefix[0] and on). bits is the bus MSB
    first. value is the integer, or None while any bit is unknown (x, z or
    U, and every bit before its first change), so that an unknown bit never
    reads as 0.
    """
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise ValueError(f"bus width must be a positive integer, got {width!r}")
    names = _bus_sources(vcd, prefix, width)

    # changes of every source in time order, file order kept within a time
    events = []
    for source, name in enumerate(names):
        for time_s, value in vcd[name]:
            events.append((time_s, source, value))
    events.sort(key=lambda event: event[0])
    if not events:
        raise VcdError(f"bus {prefix} never changes")

    # LSB first while assembling
    state = ["x"] * width
    result = []
    index = 0
    while index < len(events):
        time_s = events[index][0]
        while index < len(events) and events[index][0] == time_s:
            _, source, value = events[index]
            if len(names) == 1:
                if len(value) != width:
                    raise VcdError(f"{prefix} value {value!r} is not {width} bits")
                state = list(reversed(value))
            else:
                if len(value) != 1:
                    raise VcdError(f"{names[source]} value {value!r} is not one bit")
                state[source] = value
            index += 1

        bits = "".join(reversed(state))
        if result and result[-1].bits == bits:
            continue
        known = all(bit in "01" for bit in bits)
        result.append(BusValue(time_s, int(bits, 2) if known else None, bits))
    return result
