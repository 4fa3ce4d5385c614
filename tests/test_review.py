# Design review table

from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
REVIEW = REPOSITORY / "doc" / "design_review.rst"
PENDING = REPOSITORY / "signoff" / "pending"
HEADER = ["Finding", "Failing case", "Severity", "Fix, or the reason for none",
          "Test or run that covers it"]
FINDINGS = ([f"R{n}" for n in range(1, 15)] + [f"Case {n}" for n in range(1, 6)]
            + [f"L{n}" for n in range(1, 6)] + [f"M{n}" for n in range(1, 6)]
            + [f"N{n}" for n in range(1, 6)] + ["H1", "H2"])
SEVERITIES = {"high", "medium", "low"}


def read_findings(text):
    """Rows of the findings table, refusing any reStructuredText warning."""
    document = docutils.core.publish_doctree(
        text, settings_overrides={"report_level": 2, "halt_level": 2})
    for table in document.findall(docutils.nodes.table):
        rows = [[entry.astext() for entry in row.findall(docutils.nodes.entry)]
                for row in table.findall(docutils.nodes.row)]
        if rows and rows[0] == HEADER:
            for row in rows[1:]:
                if len(row) != len(HEADER) or not all(cell.strip() for cell in row):
                    raise ValueError(f"row with an empty or missing cell: {row[:1]}")
                if row[2] not in SEVERITIES:
                    raise ValueError(f"{row[0]}: severity {row[2]!r} is not high, medium or low")
            return {row[0]: row for row in rows[1:]}
    raise ValueError("no findings table")


def test_every_finding_has_one_row_with_a_severity():
    print("reading", REVIEW.relative_to(REPOSITORY))
    findings = read_findings(REVIEW.read_text(encoding="utf-8"))
    assert list(findings) == FINDINGS


def test_rows_of_unbuilt_parts_name_existing_pending_rows():
    findings = read_findings(REVIEW.read_text(encoding="utf-8"))
    keys = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    for name, row in findings.items():
        cover = row[4]
        if cover.startswith("Not built yet"):
            named = [word.strip(".,") for word in cover.split() if word.startswith("project:")]
            assert named, f"{name} names no row of signoff/pending"
            assert set(named) <= keys, f"{name} names rows missing from signoff/pending"


@pytest.mark.parametrize("change, message", [
    (("     - high\n", "     - severe\n", 1), "is not high, medium or low"),
    (("     - medium\n", "     -\n", 1), "empty or missing cell"),
    (("   * - Finding\n", "   * - Item\n", 1), "no findings table"),
])
def test_garbled_table_is_refused(change, message):
    text = REVIEW.read_text(encoding="utf-8").replace(*change)
    with pytest.raises(ValueError, match=message):
        read_findings(text)


def test_broken_markup_is_refused():
    text = REVIEW.read_text(encoding="utf-8").replace("   * - R2\n", "   * R2\n", 1)
    with pytest.raises(docutils.utils.SystemMessage):
        read_findings(text)
