import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

MEASURE = pathlib.Path(__file__).resolve().parent.parent / "measure"


def load(name):
    spec = importlib.util.spec_from_file_location(name, MEASURE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def loop_margin():
    return load("loop_margin")


@pytest.fixture(scope="session")
def settle():
    return load("settle_time")


@pytest.fixture(scope="session")
def run_script():
    def run(name, *arguments):
        command = [sys.executable, str(MEASURE / f"{name}.py"), *map(str, arguments)]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    return run


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="session")
def read_figures():
    return figures
