"""The crossing runs' table from sign-off tables with known content."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corner_table  # noqa: E402
import readme_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_rst_table_keeps_every_cell():
    rows = readme_table.read_rows(CASES / "signoff_table.md")
    text = corner_table.rst_table(rows)
    assert text.startswith(".. list-table::")
    assert text.count("   * - ") == len(rows) + 1
    assert "29.271" in text and "1.1822" in text


def test_missing_crossing_table_fails(tmp_path):
    with pytest.raises(readme_table.TableError, match="missing"):
        corner_table.write_crossings(tmp_path / "table.md", "a test run", tmp_path / "out.rst")
