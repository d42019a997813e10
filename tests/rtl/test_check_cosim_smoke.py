#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CHECKER = os.path.join(HERE, "check_cosim_smoke.py")
OUTPUTS = ["tsel0", "tsel1", "tsel2", "tsel3", "tsel4", "tsel5", "tsel6", "tpd", "done"]

# High outputs after each strobe, written out apart from the checker
SEQUENCE = [
    set(), {"tsel0"}, {"tsel1"}, {"tsel2"}, {"tsel3"}, {"tsel4"}, {"tsel5"}, {"tsel6"},
    {"tsel0", "tpd"}, {"tsel6", "tpd"}, {"done"}, {"done"},
]


def level_lines(sequence, dvdd=1.8):
    lines = []
    for step, high in enumerate(sequence):
        fields = " ".join(f"{name}={dvdd if name in high else 0.0}" for name in OUTPUTS)
        lines.append(f"level step={step} {fields}")
    return lines


def check(lines, dvdd="1.8"):
    with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as log:
        log.write("\n".join(["ngspice banner", *lines, ""]))
    try:
        done = subprocess.run([sys.executable, CHECKER, log.name, "--dvdd", dvdd],
                              capture_output=True, text=True)
    finally:
        os.unlink(log.name)
    return done.returncode, done.stdout + done.stderr


def changed(step, high):
    sequence = [set(levels) for levels in SEQUENCE]
    sequence[step] = high
    return level_lines(sequence)


def main():
    cases = [
        ("known sequence passes", level_lines(SEQUENCE), True, "wrong = 0"),
        ("power-down steps swapped", changed(8, {"tsel6", "tpd"}), False, "wrong = 2"),
        ("second power-down step without tpd", changed(9, {"tsel6"}), False, "wrong = 1"),
        ("done dropped after the last strobe", changed(11, set()), False, "wrong = 1"),
        ("iptat step missed", changed(7, {"tsel5"}), False, "wrong = 2"),
        ("missing step", [line for line in level_lines(SEQUENCE) if "step=9 " not in line], False, "9  missing"),
        ("garbled level", [line.replace("tpd=1.8", "tpd=1.8x") for line in level_lines(SEQUENCE)], False,
         "cannot read levels"),
        ("missing output", [line.replace(" tsel6=0.0", "") for line in level_lines(SEQUENCE)], False,
         "cannot read levels"),
        ("no levels", [], False, "levels checked = 0"),
        ("level at mid-rail", [line.replace("step=3 tsel0=0.0", "step=3 tsel0=0.9")
                               for line in level_lines(SEQUENCE)], False, "wrong = 1"),
    ]

    passed = failed = 0
    for name, lines, should_pass, part in cases:
        code, output = check(lines)
        ok = (code == 0) == should_pass and part in output
        if ok:
            passed += 1
            print(f"pass  {name}")
        else:
            failed += 1
            print(f"FAIL  {name}: exit {code}, expected '{part}' in:\n{output}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
