#!/usr/bin/env python3
"""The trim's slope guard from the recorded eight-code sweeps.

    python3 sizing/slope_guard.py

For every code of every record it takes the three slopes (fit, lower and
upper segment) of the IM3 product that the two-tone run finds worse, and the
model's slopes of that same product, and prints the signed errors, two-tone
minus model. A record is an eight-code sweep (the CSV of make eight-codes,
or the table that benches/eight_codes.py prints) or the model beside one
(python3 sizing/model_record.py); only records whose model columns come from
venla/model.py as it stands are listed, since the error is the model's. The smallest and the largest of them are a circuit's guard: a
code qualifies when its predicted slopes lie in 2.7 - low to 3.3 - high.
The model's error follows the circuit, so each circuit takes the guard of
its own records: venla/trim.py holds in SLOPE_GUARD the guard of the circuit
in ip/, and sizing/variants.py judges the sink candidates with theirs.
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RECORDS = {
    # the circuit in ip/, extracted core, tt: make eight-codes, the model beside it
    "ip": ["doc/records/model_record_eight_codes_tt.txt"],
    # candidates with a sink at x, schematic core, tt: the model beside the first one's
    # sweep, and the chosen candidate's sweeps with both DAC bases
    "sink": ["doc/records/model_record_xsink_06m_l018_st256_c2_18.txt",
             "doc/records/attempt_sink_15m_l018_d140_st320_c2_16_eight_codes_tt.txt",
             "doc/records/attempt_sink_15m_l018_d140_st320_c2_16_base025_eight_codes_tt.txt"],
}

# '#    4  upper*      +9.40 dBm   3.31  3.23  3.40          +8.29 dBm*  3.14  3.10  3.19'
SLOPE = r"\s+(\d\.\d+)"
TABLE_ROW = re.compile(r"^#\s+(\d)\s+(lower|upper)(\*?)\s+[-+]\d+\.\d+ dBm" + 3 * SLOPE +
                       r"\s+[-+]\d+\.\d+ dBm\*?" + 3 * SLOPE + r"\s*$")
ROW_START = re.compile(r"^#\s+\d\s+(lower|upper)")


# '     4  upper     +9.28 dBm  3.298 3.213 3.383      +9.40 dBm   3.312 3.225 3.399       +0.12 dB ...',
# the model beside a two-tone record (python3 sizing/model_record.py), the two-tone's worse product
RECORD_ROW = re.compile(r"^\s+(\d)\s+(lower|upper)\s+[-+]\d+\.\d+ dBm" + 3 * r"\s+(\d\.\d+)" +
                        r"\s+[-+]\d+\.\d+ dBm" + 3 * r"\s+(\d\.\d+)" + r"\s+[-+]\d+\.\d+ dB")


def from_model_record(path: Path) -> dict:
    """{code: (two-tone slopes, model slopes)} from sizing/model_record.py's table."""
    found = {}
    for line in path.read_text().splitlines():
        match = RECORD_ROW.match(line)
        if match:
            numbers = [float(value) for value in match.groups()[2:]]
            found[int(match[1])] = (tuple(numbers[3:]), tuple(numbers[:3]))
    return found


def from_csv(path: Path) -> dict:
    """{code: (two-tone slopes, model slopes)} of the two-tone's worse product."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        side = row["twotone_worse"]
        found[int(row["code"])] = tuple(
            tuple(float(row[f"{source}_{side}_{figure}"]) for figure in ("slope", "slope_lower", "slope_upper"))
            for source in ("twotone", "model"))
    return found


def from_table(path: Path) -> dict:
    """The same from the table that benches/eight_codes.py prints (two decimals)."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = TABLE_ROW.match(line)
        if match is None and ROW_START.match(line):
            raise ValueError(f"{path}:{number}: unparsed row {line.strip()!r}")
        if match and match[3] == "*":
            numbers = [float(value) for value in match.groups()[3:]]
            found[int(match[1])] = (tuple(numbers[:3]), tuple(numbers[3:]))
    return found


def errors(path: Path) -> dict:
    """{code: (three signed slope errors, two-tone minus model)}; every code 0 to 7 or a ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    if path.suffix == ".csv":
        found = from_csv(path)
    elif "sizing/model_record.py" in path.read_text().split("\n", 1)[0]:
        found = from_model_record(path)
    else:
        found = from_table(path)
    if sorted(found) != list(range(8)):
        raise ValueError(f"{path}: the record holds codes {sorted(found)}, not 0 to 7")
    return {code: tuple(round(t - m, 3) for t, m in zip(*pair)) for code, pair in sorted(found.items())}


def guard(records) -> tuple[float, float]:
    """(smallest, largest) signed slope error over every code of the records."""
    every = [e for record in records for triple in errors(ROOT / record).values() for e in triple]
    return min(every), max(every)


def main() -> int:
    try:
        for circuit, records in RECORDS.items():
            for record in records:
                print(f"{circuit}: {record}")
                for code, triple in errors(ROOT / record).items():
                    print(f"  code {code}: two-tone minus model {triple[0]:+.3f} (fit) {triple[1]:+.3f} (lower) "
                          f"{triple[2]:+.3f} (upper)")
            low, high = guard(records)
            print(f"{circuit}: guard ({low:.3f}, {high:.3f}), predicted slopes held to {2.7 - low:.3f} to {3.3 - high:.3f}")
    except ValueError as error:
        print(f"slope_guard: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
