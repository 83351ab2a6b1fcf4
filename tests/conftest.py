import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

MEASURE = pathlib.Path(__file__).resolve().parent.parent / "measure"

# the scripts import their shared module from their own folder, as when run from a bench
sys.path.insert(0, str(MEASURE))


def load(name, folder=MEASURE):
    spec = importlib.util.spec_from_file_location(name, folder / f"{name}.py")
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
def latch():
    return load("latch_offset")


@pytest.fixture(scope="session")
def sweep():
    return load("null_sweep")


@pytest.fixture(scope="session")
def switch():
    return load("switch_noise")


@pytest.fixture(scope="session")
def run_script():
    def run(name, *arguments):
        command = [sys.executable, str(MEASURE / f"{name}.py"), *map(str, arguments)]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture(scope="session")
def rejected():
    """Run a script on bad input: it must exit with status 1, an error message and no figure."""
    def check(name, message, figure, *arguments):
        command = [sys.executable, str(MEASURE / f"{name}.py"), *map(str, arguments)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        assert result.returncode == 1
        assert result.stderr.startswith("error: ")
        assert message in result.stderr
        assert figure not in result.stdout

    return check


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="session")
def read_figures():
    return figures
