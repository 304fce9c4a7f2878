"""Intent record writer (JSON)."""

import json
from dataclasses import asdict
from pathlib import Path


def intent_record(cell):
    record = {"cell": cell.name, "kit": cell.kit.name} | asdict(cell.intent)
    record["children"] = sorted({child.name for child in cell.subcells()})
    return record


def write_intent(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(intent_record(cell), indent=2, sort_keys=True) + "\n")
    return path
