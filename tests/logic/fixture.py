"""The model fit measured at tt that the logic bench closes its loops around."""

import datetime
import json
from pathlib import Path

from model.fit import Fit

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests" / "cases" / "logic_fit_tt.json"
GENERATOR = "tests/cases/make_logic_fit.py"
CORNER = "tt"
# the block schematics alone, or with the ring's extracted layout as sign-off simulates it
MADE_FROM = ("schematic", "schematic, ring extracted")
FIELDS = ("generated", "generator", "command", "commit", "date", "corner", "made_from", "fit")


class FixtureError(ValueError):
    pass


def read_record(path=FIXTURE):
    """The fixture's whole record; refuses a missing, garbled or hand-made file."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: no fit fixture; make it with python3 {GENERATOR}")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FixtureError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise FixtureError(f"{path}: not a JSON object")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise FixtureError(f"{path}: no {', '.join(missing)}")
    if record["generated"] is not True or record["generator"] != GENERATOR:
        raise FixtureError(f"{path}: not written by {GENERATOR}")
    if record["corner"] != CORNER or record["made_from"] not in MADE_FROM:
        raise FixtureError(f"{path}: a fit at {record['corner']} from {record['made_from']}, "
                           f"not at {CORNER} from the transistors ({' or '.join(MADE_FROM)})")
    try:
        datetime.date.fromisoformat(str(record["date"]))
    except ValueError:
        raise FixtureError(f"{path}: date {record['date']!r} is not a date") from None
    if not isinstance(record["fit"], dict):
        raise FixtureError(f"{path}: fit is not a JSON object")
    return record


def load_fit(path=FIXTURE):
    """The measured Fit held in the fixture."""
    record = read_record(path)
    try:
        fit = Fit.from_json(json.dumps(record["fit"]))
    except (TypeError, ValueError, KeyError) as error:
        raise FixtureError(f"{path}: the fit does not read ({error})") from None
    if fit.corner != CORNER or not fit.source.startswith("measured"):
        raise FixtureError(f"{path}: fit from '{fit.source}' at '{fit.corner}', not measured at {CORNER}")
    return fit


def describe(path=FIXTURE):
    record = read_record(path)
    return f"{Path(path).name}, written by {record['generator']} on {record['date']} from '{record['command']}' at {record['commit']}"
