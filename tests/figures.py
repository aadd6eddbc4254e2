from dataclasses import dataclass

import pytest


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    figures: dict


def read_figures(stdout, names, bench):
    """Every value printed as 'NAME = VALUE' under one of the names, in order."""
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name not in names:
            continue
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pytest.fail(f"{bench}: cannot read '{line}'")
    return figures
