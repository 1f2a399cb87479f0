#!/usr/bin/env python3
"""Print each check's verdict and duration from a signoff report."""

import json
import sys


def main(path):
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        checks = report["checks"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError) as error:
        print(f"durations: cannot read {path}: {error}", file=sys.stderr)
        return 1
    if not checks:
        print(f"durations: {path} holds no check", file=sys.stderr)
        return 1
    print(f"{report.get('name', path)}: {verdict}")
    for name, check in checks.items():
        print(f"  {name:<12} {check['status']:<6} {check['seconds']:8.1f} s")
    print(f"  {'total':<12} {'':<6} {sum(check['seconds'] for check in checks.values()):8.1f} s")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: durations.py REPORT", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
