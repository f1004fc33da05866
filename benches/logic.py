import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = [os.path.join(ROOT, "rtl", "gim_ctrl.sv")]

# testbench top, its figure, and the line that shows it checked something
BENCHES = [
    ("gim_ctrl_tb", "failures", "checks"),
    ("gim_ctrl_reset_tb", "reset_unknown", "samples"),
]


class LogicError(Exception):
    pass


def count(text, name):
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def figure(text, name, checked):
    if count(text, checked) == 0:
        raise LogicError(f"the bench made no checks ({checked} = 0)")
    return count(text, name)


def simulate(top, sources, work):
    image = os.path.join(work, f"{top}.vvp")
    log = os.path.join(work, f"{top}.log")
    bench = os.path.join(ROOT, "rtl", "tb", f"{top}.sv")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", top, *sources, bench],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{build.stderr}")

    # Limits are by clock count inside each testbench, so no wall-time limit is set here.
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {top} (log {log})")
    return run.stdout


def main(sources=RTL):
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    figures = []
    try:
        for top, name, checked in BENCHES:
            figures.append((name, figure(simulate(top, sources, work), name, checked)))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
