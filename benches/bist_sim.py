"""bist_sim: rtl/march_bist.sv in Icarus through cocotb, around the macro model (the cases are in
benches/bist_march_tb.py). A case that raised counts as one failure; no results is an error."""

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
for path in (ROOT, BENCHES):
    if path not in sys.path:
        sys.path.insert(0, path)

RTL = os.path.join(ROOT, "rtl", "march_bist.sv")
TOP = "march_bist"


def fail(message):
    print("bist_sim: " + message, file=sys.stderr)
    sys.exit(1)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bist_sim"))
    if os.path.commonpath([work, ROOT]) == ROOT and \
            os.path.commonpath([work, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        fail("run folder %s is inside the source tree" % work)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog and vvp must be on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail("cocotb is not installed (%s)" % error)
    if not os.path.isfile(RTL):
        fail("missing " + RTL)

    os.makedirs(work, exist_ok=True)
    tally_path = os.path.join(work, "bist_tally.jsonl")
    results_path = os.path.join(work, "bist_results.xml")
    for stale in (tally_path, results_path):
        if os.path.exists(stale):
            os.remove(stale)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=os.path.join(work, "sim_build"),
                     timescale=("1ns", "1ps"), always=True,
                     log_file=os.path.join(work, "build.log"))
        runner.test(test_module="bist_march_tb", hdl_toplevel=TOP, test_dir=work,
                    build_dir=os.path.join(work, "sim_build"), results_xml=results_path,
                    timescale=("1ns", "1ps"), seed=1, log_file=os.path.join(work, "sim.log"))
    except SystemExit:
        raise
    except Exception as error:
        fail("the simulation did not run: %s (logs in %s)" % (error, work))

    if not os.path.isfile(results_path):
        fail("cocotb wrote no results (%s)" % results_path)
    try:
        root = ElementTree.parse(results_path).getroot()
    except ElementTree.ParseError as error:
        fail("unreadable results %s: %s" % (results_path, error))
    raised = {}
    for case in root.iter("testcase"):
        name = case.get("name", "").removeprefix("test_")
        raised[name] = case.find("failure") is not None or case.find("error") is not None
    if not raised:
        fail("no test ran (%s)" % results_path)

    tallies = {}
    if os.path.isfile(tally_path):
        with open(tally_path) as lines:
            for line in lines:
                entry = json.loads(line)
                tallies[entry["case"]] = entry

    failures = checks = 0
    for name, did_raise in raised.items():
        entry = tallies.get(name)
        case_checks = entry["checks"] if entry else 0
        case_failures = entry["failures"] if entry else 0
        if did_raise or entry is None:
            case_failures += 1
            case_checks += 1
        print("%-22s checks %3d  failures %d%s" % (name, case_checks, case_failures,
                                                  "  (raised)" if did_raise else ""))
        failures += case_failures
        checks += case_checks
    print("failures = %d" % failures)
    print("checks = %d" % checks)


if __name__ == "__main__":
    main()
