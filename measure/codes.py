import math
import re

import numpy as np

CODE_MAX = 1023

_COUNT = re.compile(r"#\s*count\s+(\S+)\s*$")


def _records(path, layout):
    """The data lines of a file with one "# count N" header, as (line number, line, fields), and
    the count, None where the header is missing. layout names the two fields in messages."""
    count = None
    records = []
    with open(path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, start=1):
            line = raw.strip()
            if not line:
                continue
            if line.startswith("#"):
                match = _COUNT.match(line)
                if match:
                    if count is not None:
                        raise ValueError(f"{path}:{number}: second '# count' header")
                    try:
                        count = int(match.group(1))
                    except ValueError:
                        raise ValueError(f"{path}:{number}: count is not an integer: {line!r}") from None
                    if count < 0:
                        raise ValueError(f"{path}:{number}: negative count {count}")
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected '{layout}', got {line!r}")
            records.append((number, line, fields))
    return records, count


def _check_count(path, count, found, what):
    if count is None:
        raise ValueError(f"{path}: no '# count N' header")
    if found != count:
        raise ValueError(f"{path}: header gives {count} {what} but the file holds {found} (truncated?)")


def read_codes(path):
    """Return (vin, code) arrays from a code file.

    A code file holds one conversion a line as "VIN CODE", comment lines that
    start with '#', and one header line "# count N".
    """
    records, count = _records(path, "VIN CODE")
    vin = []
    code = []
    for number, line, fields in records:
        try:
            level = float(fields[0])
            value = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'VIN CODE', got {line!r}") from None
        if not math.isfinite(level):
            raise ValueError(f"{path}:{number}: VIN is not finite: {line!r}")
        if not 0 <= value <= CODE_MAX:
            raise ValueError(f"{path}:{number}: code {value} outside 0..{CODE_MAX}")
        vin.append(level)
        code.append(value)
    _check_count(path, count, len(code), "conversions")
    return np.array(vin, dtype=float), np.array(code, dtype=int)


def read_transitions(path):
    """Return (code, level) arrays from a transition file.

    A transition file holds one transition a line as "CODE LEVEL", the level
    in volts at which the output reaches CODE from below, for consecutive
    rising codes, comment lines that start with '#', and one header line
    "# count N".
    """
    records, count = _records(path, "CODE LEVEL")
    level = []
    code = []
    for number, line, fields in records:
        try:
            value = int(fields[0])
            volts = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'CODE LEVEL', got {line!r}") from None
        if not math.isfinite(volts):
            raise ValueError(f"{path}:{number}: LEVEL is not finite: {line!r}")
        if not 1 <= value <= CODE_MAX:
            raise ValueError(f"{path}:{number}: code {value} outside 1..{CODE_MAX}")
        if code and value != code[-1] + 1:
            raise ValueError(f"{path}:{number}: code {value} does not follow {code[-1]}")
        code.append(value)
        level.append(volts)
    _check_count(path, count, len(code), "transitions")
    return np.array(code, dtype=int), np.array(level, dtype=float)
