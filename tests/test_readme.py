import pytest

from huiband.readme import BEGIN, END, replace_block, table_block

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Biquad Q, range A, schematic | at least 2, at most 4.5 | 3.1 |  | tt | 3.0 | 3.1 | met on the schematic |
"""


def test_block_names_the_run_and_keeps_rows():
    block = table_block(TABLE, "signoff run of 2026-12-20")
    assert block.startswith(BEGIN) and block.endswith(END)
    assert "signoff run of 2026-12-20" in block
    assert "| Biquad Q, range A, schematic |" in block


def test_block_refuses_an_empty_table():
    with pytest.raises(ValueError):
        table_block("no table here\n", "run")


def test_replace_swaps_only_the_block():
    readme = f"# title\n\n{BEGIN}\nold\n{END}\n\n## after\n"
    new = replace_block(readme, table_block(TABLE, "run"))
    assert "old" not in new and "## after" in new and new.startswith("# title")


def test_replace_refuses_a_readme_without_block():
    with pytest.raises(ValueError):
        replace_block("# title\n", table_block(TABLE, "run"))
