#!/usr/bin/env python3
"""Prints each row of signoff/pending that leaves a cell out at a corner, with what signoff's run of
signoff/unmet.toml measured of that cell there."""

import json
import re
import sys

ROW = re.compile(r"^extractcalc:liberty:([^/\s]+)/([^/\s]+)/present$")
TABLE = re.compile(r"the table gives ([-+0-9.eE]+) ps .*; ngspice ([-+0-9.eE]+) ps")


def read_pending(path):
    rows = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: a row needs a key and a reason")
            rows.append((fields[0], fields[1]))
    return rows


def read_items(path):
    with open(path, encoding="utf-8") as handle:
        report = json.load(handle)
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{path} has no checks")
    items = []
    for check, body in checks.items():
        for item in body.get("items", []):
            if "name" not in item or "status" not in item:
                raise ValueError(f"{path}: an item of {check} lacks its name or status")
            items.append((check, item["name"], item["status"], item.get("text", "")))
    return report.get("verdict", "?"), items


def figures(cell, corner, items):
    prefix = f"{cell}/{corner}/"
    mine = [item for item in items if item[1].startswith(prefix)]
    if not mine:
        return "no item of the unmet run names it"
    parts = []
    for check in sorted({item[0] for item in mine}):
        some = [item for item in mine if item[0] == check]
        passed = sum(1 for item in some if item[2] == "pass")
        parts.append(f"{check} {passed} of {len(some)} pass")

    worst = None
    for check, name, status, text in mine:
        match = TABLE.search(text)
        if check != "arcs" or not match:
            continue
        table, ngspice = float(match.group(1)), float(match.group(2))
        if ngspice == 0.0:
            continue
        error = (table - ngspice) / ngspice
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, name[len(prefix):], table, ngspice)
    text = ", ".join(parts)
    if worst:
        text += (f"; worst table entry {worst[0] * 100:+.2f}% at {worst[1]}"
                 f" ({worst[2]:g} ps against ngspice {worst[3]:g} ps)")
    failed = [item for item in mine if item[2] == "fail"]
    if failed:
        text += f"; first failing item {failed[0][1][len(prefix):]}: {failed[0][3]}"
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: unmet_figures.py PENDING REPORT_JSON", file=sys.stderr)
        return 2
    pending, report = argv[1], argv[2]
    rows = read_pending(pending)
    try:
        verdict, items = read_items(report)
    except (OSError, ValueError) as error:
        print(f"unmet run: no figures, {error}")
        return 1
    print(f"unmet run: verdict {verdict}, {len(items)} items")
    shown = 0
    for key, reason in rows:
        match = ROW.match(key)
        if not match or "*" in key:
            continue
        shown += 1
        print(f"{key}  {reason}")
        print(f"    signoff/unmet.toml: {figures(match.group(1), match.group(2), items)}")
    print(f"unmet run: {shown} rows of {pending} leave a cell out at one corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
