import csv
import hashlib
import json
import re
from pathlib import Path

from followerclock import spice
from followerclock.study.design import StudyError

RUN = spice.BUILD / "signoff" / "cml"
COMMAND = "signoff run signoff/cml.toml"
SAMPLED = re.compile(r"^(?P<point>.+), 3sigma of (?P<count>\d+) samples$")
STRETCH = re.compile(r"^stretch row (?P<row>\w+), ")


def load(folder=RUN, root=spice.ROOT):
    """The report and the spec values of a whole sign-off run on the files as they are now."""
    folder = Path(folder)
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise StudyError(f"no sign-off report {path}: run {COMMAND} first")
    try:
        report = json.loads(report_path.read_text())
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        # a stretch row gates nothing, so signoff gives it a note and no item
        for note in report["checks"]["spec"].get("notes", []):
            stretch = STRETCH.match(note)
            if stretch:
                items[stretch["row"]] = "stretch"
        inputs = report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"garbled sign-off report {report_path}: {error}") from None
    if report.get("verdict") == "PARTIAL":
        raise StudyError(f"{report_path} is of a partial run; the study reads a whole run of {COMMAND}")

    # a report older than the benches or cells would give another design's figures
    for name, digest in inputs.items():
        path = Path(root, name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise StudyError(f"{name} changed after the sign-off run of {report_path}: run {COMMAND} again")

    with values_path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    return dict(items=items, values=values, path=report_path)


def sampled_row(report, row, point):
    """Mean, σ and mean ∓ 3σ of a 3sigma row at one of its points, such as 'tt temp=27'."""
    if row not in report["items"]:
        raise StudyError(f"the sign-off report has no row {row}")
    bounds, count = [], None
    for entry in report["values"]:
        if entry.get("row") != row:
            continue
        match = SAMPLED.match(entry.get("where") or "")
        if not match:
            raise StudyError(f"row {row} is not a 3sigma row: {entry.get('where')!r}")
        if match["point"] != point:
            continue
        try:
            bounds.append(float(entry["value"]))
        except (TypeError, ValueError):
            raise StudyError(f"garbled value of row {row} at {point}: {entry.get('value')!r}") from None
        count = int(match["count"])
    if len(bounds) != 2:
        raise StudyError(f"row {row} has {len(bounds)} values at {point} in the sign-off report, not a mean − 3σ "
                         f"and a mean + 3σ")
    low, high = sorted(bounds)
    return dict(mean=(low + high) / 2, sigma=(high - low) / 6, low=low, high=high, count=count,
                run=f"{COMMAND}, row {row}, {point}, {count} samples")
