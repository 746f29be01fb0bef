import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = (ROOT / "analysis" / "lock.py").read_text()
MUTANTS = tomllib.loads((ROOT / "tests" / "faults" / "lock_mutants.toml").read_text())["mutant"]
PARAMETER_SET = type(pytest.param())


def lock_tests_for(source, monkeypatch):
    """The lock tests, imported afresh against a module built from source."""
    module = type(sys)("analysis.lock")
    module.__file__ = str(ROOT / "analysis" / "lock.py")
    exec(compile(source, module.__file__, "exec"), module.__dict__)
    monkeypatch.setitem(sys.modules, "analysis.lock", module)
    spec = importlib.util.spec_from_file_location("lock_tests_under_mutation", ROOT / "tests" / "test_loop_lock.py")
    tests = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tests)
    return tests


def failures(test):
    """Parameter sets of a test function that fail; a plain test has one, the empty one."""
    sets = [{}]
    for mark in getattr(test, "pytestmark", []):
        if mark.name == "parametrize":
            names = mark.args[0].replace(" ", "").split(",") if isinstance(mark.args[0], str) else mark.args[0]
            values = [entry.values if isinstance(entry, PARAMETER_SET) else entry for entry in mark.args[1]]
            values = [value if len(names) > 1 else (value,) for value in values]
            sets = [dict(base, **dict(zip(names, value))) for base in sets for value in values]
    failed = []
    for arguments in sets:
        try:
            test(**arguments)
        except (Exception, pytest.fail.Exception):
            failed.append(arguments)
    return failed


def test_killing_tests_pass_on_the_source(monkeypatch):
    tests = lock_tests_for(SOURCE, monkeypatch)
    for name in sorted({mutant["test"] for mutant in MUTANTS}):
        assert failures(getattr(tests, name)) == [], name


@pytest.mark.parametrize("mutant", MUTANTS, ids=[mutant["name"] for mutant in MUTANTS])
def test_mutant_is_killed(mutant, monkeypatch):
    assert SOURCE.count(mutant["find"]) == 1, f"the mutated line is not in analysis/lock.py once: {mutant['find']}"
    tests = lock_tests_for(SOURCE.replace(mutant["find"], mutant["replace"]), monkeypatch)
    assert failures(getattr(tests, mutant["test"])), f"{mutant['test']} passes with the mutant"
