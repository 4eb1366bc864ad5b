#!/usr/bin/env python3
"""Run the PDK's full KLayout deck, front-end checks included, on one GDS."""

import argparse
import collections
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def deck_copy(kit_deck, copy):
    """The kit deck without its macro wrapper, with FEOL on and one thread."""
    text = ElementTree.parse(kit_deck).getroot().findtext("text")
    if not text:
        raise SystemExit(f"drc_full: no deck text in {kit_deck}")
    edits = [(r"^FEOL\s*=\s*false\b", "FEOL    = true"), (r"^threads\(\d+\)", "threads(1)")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"drc_full: expected one '{pattern}' in the kit deck, found {count}")
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)


def violations(report):
    """Count of markers by rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"drc_full: cannot read {report}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise SystemExit(f"drc_full: {report} is not a KLayout report database")
    counts = collections.Counter()
    for item in root.find("items").iter("item"):
        counts[(item.findtext("category") or "?").strip("'")] += 1
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--folder", default="build/drc_full")
    options = parser.parse_args()

    folder = Path(options.folder).resolve()
    kit_deck = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/drc/sky130A.lydrc")
    copy, report = folder / "sky130A_feol.drc", folder / (Path(options.gds).stem + ".lyrdb")
    deck_copy(kit_deck, copy)
    report.unlink(missing_ok=True)

    # a stale report must never pass, so it is removed above and must exist afterwards
    result = subprocess.run(["klayout", "-b", "-rd", f"input={Path(options.gds).resolve()}", "-rd", f"report={report}", "-r", str(copy)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "klayout.log").write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-2000:])
        raise SystemExit(f"drc_full: klayout exited with {result.returncode}")
    if not report.exists():
        raise SystemExit(f"drc_full: klayout wrote no report {report}")

    counts = violations(report)
    for rule, count in sorted(counts.items()):
        print(f"{rule}: {count}")
    total = sum(counts.values())
    print(f"drc_full: {total} errors in {options.gds} (report {report})")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
