import ast
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "doc" / "design_review.rst"

CASES = ([f"O{i}" for i in range(1, 6)] + [f"L{i}" for i in range(1, 6)] + [f"B{i}" for i in range(1, 6)]
         + ["1", "2", "3", "4"] + [f"R{i}" for i in range(1, 6)] + ["I28"])
HEADER = ["Case", "Finding", "Severity", "Fix", "Covered by"]
SEVERITIES = ("high", "medium")
CITED_TEST = re.compile(r"tests/(\w+\.py)::(\w+)")
CITED_FILE = re.compile(r"tests/(\w+\.py)")
ROW_START = re.compile(r"^( *)\* -(?: +(.*))?$")
CELL_START = re.compile(r"^( *)-(?: +(.*))?$")


def read_tables(text):
    """Rows of each list-table directive in text, header rows included, each row a list of its cells."""
    tables = []
    table = None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            table = {"header_rows": None, "rows": []}
            tables.append(table)
            continue
        if table is None:
            continue
        if line and not line[0].isspace():
            table = None
            continue

        row = ROW_START.match(line)
        cell = CELL_START.match(line)
        stripped = line.strip()
        if stripped.startswith(":header-rows:"):
            table["header_rows"] = stripped.split(":", 2)[2].strip()
        elif row:
            table["indent"] = len(row.group(1))
            table["rows"].append([row.group(2) or ""])
        elif cell and table["rows"] and len(cell.group(1)) == table["indent"] + 2:
            table["rows"][-1].append(cell.group(2) or "")
        elif stripped and table["rows"]:
            table["rows"][-1][-1] = f"{table['rows'][-1][-1]} {stripped}".strip()
    return tables


def defined_names(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    return {node.name for node in tree.body
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef))}


def table_problems(path, tests_dir=REPO / "tests"):
    """What is wrong with the review table at path: an empty list when nothing is."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        return [f"cannot read {path}: {err}"]

    tables = read_tables(text)
    if not tables:
        return [f"{path}: no list-table"]

    problems = []
    rows = []
    for n, table in enumerate(tables, 1):
        if table["header_rows"] != "1":
            problems.append(f"table {n}: header-rows is {table['header_rows']!r}, not '1'")
        if not table["rows"] or table["rows"][0] != HEADER:
            problems.append(f"table {n}: header is {table['rows'][:1]}, not {HEADER}")
        rows += table["rows"][1:]

    # one row a case, five cells a row
    ids = []
    for row in rows:
        if len(row) != len(HEADER):
            problems.append(f"row {row[0]!r}: {len(row)} cells, not {len(HEADER)}")
            continue
        ids.append(row[0])
        if row[2] not in SEVERITIES:
            problems.append(f"row {row[0]}: severity {row[2]!r} is not high or medium")
    for case in CASES:
        if ids.count(case) == 0:
            problems.append(f"case {case} is missing")
        elif ids.count(case) > 1:
            problems.append(f"case {case} stands {ids.count(case)} times")
    for case in sorted(set(ids) - set(CASES)):
        problems.append(f"case {case!r} is not a case of the reviews")
    if not problems and ids != CASES:
        problems.append(f"cases out of order: {ids}")

    # cited tests and test files
    for name in sorted(set(CITED_FILE.findall(text))):
        if not (tests_dir / name).is_file():
            problems.append(f"cites tests/{name}, which does not exist")
    for name, function in sorted(set(CITED_TEST.findall(text))):
        path_cited = tests_dir / name
        if path_cited.is_file() and function not in defined_names(path_cited):
            problems.append(f"cites tests/{name}::{function}, which tests/{name} does not define")
    return problems


def test_real_table_passes():
    assert table_problems(TABLE) == []


def test_real_table_cites_tests():
    assert CITED_TEST.search(TABLE.read_text())


# edits of the real text

def _row_span(lines, case):
    """First and past-last line of the row of case."""
    starts = [i for i, line in enumerate(lines) if line.strip() == f"* - {case}"]
    assert len(starts) == 1, f"{len(starts)} rows {case}"
    start = starts[0]
    end = start + 1
    while end < len(lines) and lines[end].strip() and not lines[end].strip().startswith("* - "):
        end += 1
    return start, end


def drop_row(text, case):
    lines = text.splitlines()
    start, end = _row_span(lines, case)
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def double_row(text, case):
    lines = text.splitlines()
    start, end = _row_span(lines, case)
    return "\n".join(lines[:end] + lines[start:end] + lines[end:]) + "\n"


def set_severity(text, case, severity):
    lines = text.splitlines()
    start, end = _row_span(lines, case)
    cells = [i for i in range(start + 1, end) if CELL_START.match(lines[i])
             and lines[i].index("-") == lines[start].index("*") + 2]
    assert lines[cells[1]].strip() in ("- high", "- medium"), lines[cells[1]]
    lines[cells[1]] = lines[cells[1]].replace(lines[cells[1]].strip(), f"- {severity}")
    return "\n".join(lines) + "\n"


def drop_cell(text, case):
    lines = text.splitlines()
    start, end = _row_span(lines, case)
    cells = [i for i in range(start + 1, end) if CELL_START.match(lines[i])
             and lines[i].index("-") == lines[start].index("*") + 2]
    del lines[cells[0]]
    return "\n".join(lines) + "\n"


def rename(text, old, new):
    assert old in text, old
    return text.replace(old, new)


EDITS = {
    # name: (edit of the real text, what table_problems must say)
    "row_removed": (lambda t: drop_row(t, "B3"), "case B3 is missing"),
    "second_review_row_removed": (lambda t: drop_row(t, "2"), "case 2 is missing"),
    "row_doubled": (lambda t: double_row(t, "L2"), "case L2 stands 2 times"),
    "severity_low": (lambda t: set_severity(t, "O1", "low"), "row O1: severity 'low'"),
    "severity_capitalised": (lambda t: set_severity(t, "R3", "Medium"), "row R3: severity 'Medium'"),
    "unknown_case": (lambda t: rename(t, "* - R5\n", "* - R6\n"), "case 'R6' is not a case"),
    "test_not_defined": (lambda t: rename(t, "::test_layout_follows_the_orders", "::test_layout_follows_no_order"),
                         "tests/test_layout_views.py::test_layout_follows_no_order, which"),
    "test_file_missing": (lambda t: rename(t, "tests/test_netlist_check.py::test_real_netlist_passes",
                                           "tests/test_no_such_file.py::test_real_netlist_passes"),
                          "cites tests/test_no_such_file.py, which does not exist"),
    "empty": (lambda t: "", "no list-table"),
    "truncated": (lambda t: t[: len(t) // 2], "is missing"),
    "cell_dropped": (lambda t: drop_cell(t, "O4"), "row 'O4': 4 cells, not 5"),
    "header_garbled": (lambda t: rename(t, "     - Severity\n", "     - Severty\n"), "table 1: header is"),
    "directive_unindented": (lambda t: rename(t, "   :header-rows: 1\n", ":header-rows: 1\n"), "header-rows is None"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_edited_table_fails(edit, tmp_path):
    change, message = EDITS[edit]
    text = TABLE.read_text()
    edited = change(text)
    assert edited != text
    path = tmp_path / "design_review.rst"
    path.write_text(edited)
    problems = table_problems(path)
    assert any(message in problem for problem in problems), problems


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "design_review.rst"
    path.write_bytes(b"\xff\xfe\x00 list-table \x9c")
    assert table_problems(path)[0].startswith(f"cannot read {path}")


def test_missing_file_fails(tmp_path):
    assert table_problems(tmp_path / "no_such.rst")[0].startswith("cannot read")
