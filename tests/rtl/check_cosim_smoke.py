#!/usr/bin/env python3
import argparse
import re
import sys

OUTPUTS = ["tsel0", "tsel1", "tsel2", "tsel3", "tsel4", "tsel5", "tsel6", "tpd", "done"]
LAST_STEP = 11  # one strobe after done


def expected_high(step):
    """Outputs that must be high after the given number of strobes."""
    if step == 0:
        return set()
    if step <= 7:
        return {f"tsel{step - 1}"}
    if step == 8:
        return {"tsel0", "tpd"}
    if step == 9:
        return {"tsel6", "tpd"}
    return {"done"}


def read_levels(path):
    rows = {}
    pattern = re.compile(r"^level step=(\d+) (.*)$")
    with open(path) as log:
        for line in log:
            match = pattern.match(line.strip())
            if not match:
                continue
            fields = dict(item.split("=", 1) for item in match.group(2).split())
            rows[int(match.group(1))] = {name: float(fields[name]) for name in OUTPUTS}
    return rows


def main():
    parser = argparse.ArgumentParser(description="Check the levels printed by cosim_smoke.sp.")
    parser.add_argument("log", help="ngspice output of cosim_smoke.sp")
    parser.add_argument("--dvdd", type=float, required=True)
    args = parser.parse_args()

    try:
        rows = read_levels(args.log)
    except (OSError, KeyError, ValueError) as error:
        print(f"cannot read levels from {args.log}: {error}")
        return 1

    # A level counts only when it is a clean CMOS level, within 10 % of a rail.
    low_limit = 0.1 * args.dvdd
    high_limit = 0.9 * args.dvdd
    checked = 0
    wrong = 0
    print("step  " + " ".join(f"{name:>6}" for name in OUTPUTS))
    for step in range(LAST_STEP + 1):
        if step not in rows:
            print(f"{step:>4}  missing")
            wrong += len(OUTPUTS)
            continue
        cells = []
        for name in OUTPUTS:
            volts = rows[step][name]
            good = volts > high_limit if name in expected_high(step) else volts < low_limit
            checked += 1
            wrong += not good
            cells.append(f"{volts:6.3f}" if good else f"{volts:5.3f}!")
        print(f"{step:>4}  " + " ".join(cells))

    print(f"levels checked = {checked}, wrong = {wrong}")
    return 1 if wrong or checked == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
