import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BUILD = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(BUILD, "results", "sky130hd", "gim_ctrl", "base")
REPORTS = os.path.join(BUILD, "reports", "sky130hd", "gim_ctrl", "base")
LOGS = os.path.join(BUILD, "logs", "sky130hd", "gim_ctrl", "base")
CORES = 2

# Each corner is judged at both temperature ends of the kit's Liberty, and the worse one counts. The fast Liberty
# stops at 1.95 V, 30 mV under the fast corner, and the 5% derate is taken to cover that.
LIBERTY = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}


class FlowError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


def slack(text, kind):
    value = one(rf"^worst slack {kind} (\S+)$", text, f"'worst slack {kind}' line")
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"worst slack {kind} is '{value}'") from None
    if not math.isfinite(number):
        raise FlowError(f"worst slack {kind} is {value}: no path was timed")
    return number


def worst_slack(texts):
    if not texts:
        raise FlowError("no timing report")
    return min(min(slack(text, "max"), slack(text, "min")) for text in texts)


def antenna_violations(text):
    nets = int(one(r"Found (\d+) net violations\.", text, "antenna net count"))
    pins = int(one(r"Found (\d+) pin violations\.", text, "antenna pin count"))
    if pins < nets:
        raise FlowError(f"{nets} antenna nets but only {pins} pins")
    return nets


def route_violations(report, log):
    counted = len(re.findall(r"^violation type:", report, re.MULTILINE))
    final = re.findall(r"Number of violations = (\d+)\.", log)
    if not final:
        raise FlowError("the routing log gives no violation count")
    if int(final[-1]) != counted:
        raise FlowError(f"the routing log ends at {final[-1]} violations but its report lists {counted}")
    return counted


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as f:
        return f.read()


def run(command, log, **kwargs):
    with open(log, "w") as f:
        done = subprocess.run(command, stdout=f, stderr=subprocess.STDOUT, **kwargs)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode} (log {log})")
    return read(log)


def environment(name):
    if not os.environ.get(name):
        raise FlowError(f"${name} is not set")
    return os.environ[name]


# Stale results would pass unseen, so the build starts from nothing. Make runs in the build folder because the
# flow writes scratch files into its working directory.
def build():
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    run(["make", "-f", os.path.join(environment("FLOW_HOME"), "Makefile"),
         f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={BUILD}",
         f"NUM_CORES={CORES}"],
        os.path.join(BUILD, "flow.log"), cwd=BUILD)


def final_checks(liberty):
    library = os.path.join(environment("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", liberty)
    if not os.path.isfile(library):
        raise FlowError(f"missing {library}")
    variables = dict(os.environ, FLOW_LIBERTY=library, FLOW_RESULTS=RESULTS,
                     FLOW_SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
    return run(["openroad", "-exit", "-no_init", "-threads", str(CORES), os.path.join(ROOT, "flow", "final.tcl")],
               os.path.join(BUILD, liberty.replace(".lib", ".log")), env=variables, cwd=BUILD)


def main():
    try:
        build()
        reports = {corner: [final_checks(liberty) for liberty in names] for corner, names in LIBERTY.items()}
        antennas = {antenna_violations(text) for texts in reports.values() for text in texts}
        if len(antennas) != 1:
            raise FlowError(f"antenna counts differ between runs: {sorted(antennas)}")
        violations = route_violations(read(os.path.join(REPORTS, "5_route_drc.rpt")),
                                      read(os.path.join(LOGS, "5_2_route.log"))) + antennas.pop()
        figures = {"violations": violations,
                   "slack_slow_ns": worst_slack(reports["slow"]),
                   "slack_fast_ns": worst_slack(reports["fast"])}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
