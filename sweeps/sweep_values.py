import csv
import json
import math
import sys
from pathlib import Path


def read_values(path, rows):
    """{row: {where: value}} of the given rows in a run's spec/values.csv. A row and place given twice is an error."""
    found = {row: {} for row in rows}
    with open(path, newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            try:
                row, where, value = record["row"], record["where"].strip(), float(record["value"])
            except (KeyError, TypeError, AttributeError, ValueError) as error:
                raise ValueError(f"{path} line {line}: {error}") from None
            if row not in found:
                continue
            if not math.isfinite(value):
                raise ValueError(f"{path} line {line}: the value is {value}")
            if where in found[row]:
                raise ValueError(f"{path} line {line}: {row} at {where} is given twice")
            found[row][where] = value
    return found


def read_verdict(path):
    try:
        return json.loads(Path(path).read_text())["verdict"]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path} has no verdict ({error})") from None


def write_table(argv, table, config):
    """Command line of a table script: RESULTS_FOLDER TABLE.md COMMIT."""
    if len(argv) != 4:
        print(f"usage: {Path(argv[0]).name} RESULTS_FOLDER TABLE.md COMMIT", file=sys.stderr)
        return 2
    text = table(argv[1], config, argv[3])
    Path(argv[2]).write_text(text)
    print(text, end="")
    return 0
