#!/usr/bin/env python3
"""Design review checks on a signoff sim log"""
import re
import sys

# Figure, bound and kind of bound for each check of the design review
TARGETS = {
    ("buffer_dc", "range_error_mv"): ("max", 0.5),
    ("bias_dc", "vref_rout_ohm"): ("max", 3000),
    ("source_match", "match_error_pct"): ("max", 2),
    ("pixel_cal", "sv_leak_pa"): ("max", 20),
    ("guard", "guard_error_mv"): ("max", 2),
}
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def read_figures(lines):
    """Collect name = value pairs printed as 'bench corner: a=1, b=2'."""
    figures = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        for pair in rest.split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[(bench, corner, name)] = float(value)
            except ValueError:
                continue
    return figures


def judge(figures):
    """Return one report line for each target and corner, and the failures."""
    report, failures = [], 0
    for (bench, name), (kind, bound) in TARGETS.items():
        for corner in CORNERS:
            value = figures.get((bench, corner, name))
            if value is None:
                ok, text = False, "not measured"
            else:
                ok = value <= bound if kind == "max" else value >= bound
                text = f"{value:g} ({kind} {bound:g})"
            failures += not ok
            report.append(f"{'PASS' if ok else 'FAIL'} {bench}.{name} {corner}: {text}")
    return report, failures


def main(argv):
    if len(argv) != 2:
        print("review_checks: give the signoff sim log", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            figures = read_figures(handle)
    except OSError as error:
        print(f"review_checks: {error}", file=sys.stderr)
        return 1
    report, failures = judge(figures)
    print("\n".join(report))
    print(f"review_checks: {len(report) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
