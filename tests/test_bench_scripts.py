"""Every bench post script fails, and prints no figure, on a missing table or a garbled line."""

import shutil

import pytest

from bench_scripts import CASES, run

# (post script, the table that its bench writes, the garbled copy in tests/cases)
SCRIPTS = [
    ("leakage.py", "leakage.txt", "leakage_garbled.txt"),
    ("settle.py", "settling.txt", "settling_garbled.txt"),
    ("switching.py", "switching.txt", "switching_garbled.txt"),
]


@pytest.mark.parametrize("script, table, garbled", SCRIPTS)
def test_missing_table_fails(tmp_path, script, table, garbled):
    code, figures, output = run(script, tmp_path)
    assert code != 0 and not figures, output


@pytest.mark.parametrize("script, table, garbled", SCRIPTS)
def test_garbled_line_fails(tmp_path, script, table, garbled):
    shutil.copy(CASES / garbled, tmp_path / table)
    code, figures, output = run(script, tmp_path)
    assert code != 0 and not figures, output
