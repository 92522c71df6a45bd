"""README results table from sign-off tables with known content."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_the_rows_in_order():
    rows = readme_table.read_rows(CASES / "signoff_table.md")
    assert len(rows) == 2
    assert "29.271" in rows[0]
    assert "1.1822" in rows[1]


def test_missing_table_fails(tmp_path):
    with pytest.raises(readme_table.TableError, match="missing"):
        readme_table.read_rows(tmp_path / "table.md")


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(readme_table.TableError, match="header"):
        readme_table.read_rows(path)


def test_garbled_row_fails(tmp_path):
    text = (CASES / "signoff_table.md").read_text().replace("| 29.271 | % |", "29.271 %")
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(readme_table.TableError, match="not a table row"):
        readme_table.read_rows(path)


def test_table_with_no_rows_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join((CASES / "signoff_table.md").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(readme_table.TableError, match="no rows"):
        readme_table.read_rows(path)


def test_replaces_only_the_marked_section():
    block = readme_table.section([("jamrect", ["| x | y | z | u | w | l | g | s |"])], "the CI run of commit abc1234")
    text = f"# title\n\nbefore\n{readme_table.BEGIN}\nold\n{readme_table.END}\nafter\n"
    out = readme_table.replace_section(text, block)
    assert out.startswith("# title\n\nbefore\n")
    assert out.endswith("\nafter\n")
    assert "old" not in out
    assert "commit abc1234" in out
    assert "| x | y |" in out


def test_readme_without_markers_fails():
    with pytest.raises(readme_table.TableError):
        readme_table.replace_section("# title\n", "block")
