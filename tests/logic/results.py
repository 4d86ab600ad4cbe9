# ---------------------------------------------------------------------------
# results.py         Case verdicts of the logic bench, written and read
# ---------------------------------------------------------------------------
import re
from pathlib import Path

CASE   = re.compile(r"^case (?P<name>[a-z][a-z0-9_]*) (?P<verdict>pass|miss)(?: (?P<detail>\S.*))?$")
FIGURE = re.compile(r"^figure (?P<name>[a-z][a-z0-9_]*) (?P<value>-?\d+)$")


def case_line(name, passed, detail=""):
    line = f"case {name} {'pass' if passed else 'miss'}"
    line += f" {' '.join(detail.split())}" if detail.strip() else ""
    if not CASE.match(line):
        raise ValueError(f"case name {name!r} cannot be written")
    return line


def figure_line(name, value):
    line = f"figure {name} {int(value)}"
    if not FIGURE.match(line):
        raise ValueError(f"figure name {name!r} cannot be written")
    return line


def append(path, line):
    with open(path, "a") as out:
        out.write(line + "\n")


def parse(text):
    """Verdicts {case: (passed, detail)} and figures {name: int} of a results file.

    Every non-blank line must be a case or a figure line, and no name may come
    twice, or ValueError is raised.
    """
    cases, figures = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        case, figure = CASE.match(line), FIGURE.match(line)
        if case:
            name = case["name"]
            if name in cases:
                raise ValueError(f"line {number}: case {name} given twice")
            cases[name] = (case["verdict"] == "pass", case["detail"] or "")
        elif figure:
            name = figure["name"]
            if name in figures:
                raise ValueError(f"line {number}: figure {name} given twice")
            figures[name] = int(figure["value"])
        else:
            raise ValueError(f"line {number} is not a case or a figure: {line!r}")
    return cases, figures


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no results file {path}")
    return parse(path.read_text())
