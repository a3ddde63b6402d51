"""The documents' figures name runs that exist: make targets, recorded runs and files, the README's
results table, and development runs only where CI has yet to give the figure."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOCS = ("README.md", "doc/datasheet.md", "doc/design_review.rst")

# rows that stand on development runs until CI gives their figures (G5): the LOW march
WAITING_ON_CI = ("macro_low", "make low")
DEV = re.compile(r"\bdev\b|development run")
MAKE = re.compile(r"\bmake ([a-z][a-z0-9-]*)")
# English after "make", not targets
PROSE = {"target", "targets", "the", "it"}
PATH = re.compile(r"(?<![\w/])((?:doc/runs|doc/img|benches|tests|model|layout)/[A-Za-z0-9_./-]*"
                  r"[A-Za-z0-9_])")


def text(name):
    with open(os.path.join(ROOT, name)) as fh:
        return fh.read()


def targets():
    found = set()
    for line in text("Makefile").splitlines():
        match = re.match(r"^([A-Za-z0-9_./%-]+)\s*:(?!=)", line)
        if match:
            found.add(match.group(1))
    return found


@pytest.mark.parametrize("doc", DOCS)
def test_every_make_target_named_exists(doc):
    missing = sorted(set(MAKE.findall(text(doc))) - PROSE - targets())
    assert not missing, f"{doc} names make targets that the Makefile lacks: {missing}"


@pytest.mark.parametrize("doc", DOCS)
def test_every_file_named_exists(doc):
    missing = sorted({p for p in PATH.findall(text(doc))
                      if not os.path.exists(os.path.join(ROOT, p))})
    assert not missing, f"{doc} names files that do not exist: {missing}"


def results_rows():
    body = text("README.md").split("## Results", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in body.splitlines() if line.startswith("| ")]
    assert rows and rows[0].startswith("| row |"), "README: no results table"
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[1:]]


def test_readme_results_name_their_run():
    for cells in results_rows():
        assert len(cells) == 4, f"README results row of {len(cells)} cells: {cells[0]}"
        run = cells[3]
        named = run.startswith("CI") or MAKE.search(run) or "doc/runs/" in run or \
            (run.startswith("dev") and any(k in " ".join(cells) for k in WAITING_ON_CI)) or \
            (run == "-" and cells[2] == "not run")
        assert named, f"README results row names no run: {cells[0]} ({run!r})"


@pytest.mark.parametrize("doc", DOCS)
def test_development_runs_only_where_ci_has_yet_to_give_the_figure(doc):
    rows = [line for line in text(doc).splitlines()
            if line.startswith("|") or line.startswith("     - ")]
    stray = [line[:80] for line in rows
             if DEV.search(line) and not any(k in line for k in WAITING_ON_CI)]
    assert not stray, f"{doc} gives development-run figures: {stray}"
