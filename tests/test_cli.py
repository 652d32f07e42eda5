import re
import subprocess
import sys
from pathlib import Path

import pytest

from kozeff import cli

ROOT = Path(__file__).resolve().parents[1]


def commands():
    parser = cli.command_parser()
    action = next(action for action in parser._actions if action.dest == "command")
    return sorted(action.choices)


def readme_commands():
    text = (ROOT / "README.md").read_text()
    start = text.index("| command | what it does |\n|---|---|\n| `library` |")
    table = text[start:text.index("\n\n", start)]
    return sorted(re.findall(r"^\| `([a-z-]+)` \|", table, re.M))


def test_top_level_help_lists_every_command():
    done = subprocess.run([sys.executable, "-m", "kozeff", "--help"], capture_output=True, text=True, cwd=ROOT)

    assert done.returncode == 0, done.stderr
    listed = re.findall(r"^    (\S+) +\S", done.stdout, re.M)
    assert sorted(listed) == commands()


@pytest.mark.parametrize("name", commands())
def test_every_command_prints_its_help(name, capsys):
    with pytest.raises(SystemExit) as ended:
        cli.main([name, "--help"])

    assert ended.value.code == 0
    assert f"python -m kozeff {name}" in capsys.readouterr().out


def test_readme_names_the_commands_that_exist():
    assert readme_commands() == commands()

