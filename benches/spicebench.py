"""What the command benches (cell_margins, model_agree) share: signoff's environment, a
subcircuit out of $SIGNOFF_NETLIST and a net's wiring in it, the kit's OSDI libraries, and an
ngspice run whose log is searched for the faults that ngspice reports and keeps going after."""

import os
import re
import subprocess

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# ngspice keeps going after many faults; these in its log void the run
LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|non-existent node|"
    r"unknown (model|subckt)|could not find|no such vector|singular matrix|"
    r"gmin stepping failed|source stepping failed|unable to find definition",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (this bench runs under signoff)")
    return value


def subckt_block(text, name):
    """The .subckt NAME ... .ends block of a netlist, '+' continuations joined, as lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    block, inside = [], False
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            inside, block = True, [line]
        elif inside:
            block.append(line)
            if tokens[0].lower() == ".ends":
                return block
    raise BenchError(f"no complete .subckt {name} in the netlist")


def wire_cap(block, net):
    """A net's wiring capacitance in a subcircuit block: every capacitor with a plate on it."""
    total = 0.0
    for line in block[1:]:
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "cC" and net.lower() in \
                (tokens[1].lower(), tokens[2].lower()):
            try:
                total += float(tokens[3])
            except ValueError:
                raise BenchError(f"capacitor value not read: {line!r}") from None
    return total


def write_spiceinit(workdir):
    osdi = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for lib in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, lib)
        if not os.path.isfile(path):
            raise BenchError(f"kit model library missing: {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def run_ngspice(workdir, deck, log, outputs=(), timeout=900):
    """ngspice -b on deck in workdir, its output in log; stale outputs are removed first."""
    for name in outputs:
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = open(log, errors="replace").read()
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode}; see {log}")
    bad = LOG_ERRORS.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())]
        raise BenchError(f"ngspice reported: {line.strip()!r}; see {log}")
