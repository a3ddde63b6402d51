"""bist_reset: the reset test of rtl/march_bist.sv (benches/bist_reset.sv), compiled with
iverilog -g2012 and run with vvp."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "benches", "bist_reset.sv"), os.path.join(ROOT, "rtl", "march_bist.sv")]
FIGURES = ("unknown_bits", "checked_bits")


def fail(message):
    print("bist_reset: " + message, file=sys.stderr)
    sys.exit(1)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bist_reset"))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(tool + " is not on PATH")
    for source in SOURCES:
        if not os.path.isfile(source):
            fail("missing " + source)
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "bist_reset.vvp")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "bist_reset.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail("vvp failed:\n" + run.stdout + run.stderr)

    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\d+)\s*", line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = int(match.group(2))
        elif line.strip() and "$finish" not in line:
            print(line)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        fail("the testbench printed no %s:\n%s" % (", ".join(missing), run.stdout))
    for name in FIGURES:
        print("%s = %d" % (name, values[name]))


if __name__ == "__main__":
    main()
