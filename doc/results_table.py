#!/usr/bin/env python3
"""Markdown table of the specification rows from a signoff report (for the README).

Stretch rows are not items of the report, so their lines are completed by hand from
signoff's notes.
"""
import json
import sys
import tomllib
from pathlib import Path


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: results_table.py REPORT.json CONFIG.toml ...")
    report = json.loads(Path(sys.argv[1]).read_text())
    rows = {}
    for path in sys.argv[2:]:
        config = tomllib.loads(Path(path).read_text())
        rows.update({spec["name"]: spec for spec in config.get("spec", [])})
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    print("| Row | Figure | Limit | CI result | Status |")
    print("|---|---|---|---|---|")
    for name, spec in rows.items():
        unit = spec.get("unit", "")
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']} {unit}".strip())
        if "max" in spec:
            bounds.append(f"<= {spec['max']} {unit}".strip())
        if spec.get("stretch"):
            bounds.append("(stretch)")
        item = items.get(name)
        if item is None:
            text, status = "not run", "not run"
        else:
            text = item["text"].replace("|", "/")
            status = {"pass": "met", "fail": "missed", "error": "no value"}.get(item["status"],
                                                                               item["status"])
            if item.get("pending") and item["status"] != "pass":
                status += " (pending)"
        print(f"| {name} | `{spec['figure']}` | {' '.join(bounds)} | {text} | {status} |")


if __name__ == "__main__":
    main()
