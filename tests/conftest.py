"""Test run over the cores with pytest-xdist, as make test runs it"""

import os
import pathlib

import pytest

# Seconds that the slowest tests and module fixtures took on one core each of two, from --durations (leaks with
# hot, which it uses). A run over the cores hands these out first, so that no worker is left running one of them
# after the others have run dry; a test or fixture not named here counts as none.
COSTS = {
    "test_studies.py::topology": 60,
    "test_accumulator.py::schematic": 46,
    "test_studies.py::test_settling_of_a_one_pole_transconductor": 26,
    "test_studies.py::test_worst_settling_in_either_order": 26,
    "test_accumulator.py::leaks": 23,
    "test_settle_bench.py::test_one_pole_with_the_library_cells": 17,
    "test_xschem.py::built": 9,
    "test_xschem.py::bench": 8,
    "test_xschem.py::swapped": 8,
    "test_studies.py::test_finger_conductance_predicts_the_switch": 9,
    "test_studies.py::worst_stand_in": 8,
    "test_model_cards.py::cards": 12,
    "test_model_conversion.py::test_study_on_the_model_at_tt": 5,
    "test_macromodel.py::test_fit_returns_its_own_figures": 4,
}


def pytest_configure(config):
    """Know the group mark in a run without pytest-xdist too"""
    config.addinivalue_line("markers", "xdist_group(name): run with the other tests of the group on one worker")


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    """One worker for each core that this run may use, so that taskset and CI's two cores count as they are"""
    if "PYTEST_XDIST_AUTO_NUM_WORKERS" in os.environ:
        return None
    return len(os.sched_getaffinity(0))


def shared_fixtures(item):
    """File, name and parameter of each module-scoped fixture of the tests' own files that a test uses"""
    found = []
    info = getattr(item, "_fixtureinfo", None)
    for name, definitions in (info.name2fixturedefs.items() if info else ()):
        definition = definitions[-1]
        if definition.scope == "function" or not definition.baseid:
            continue
        callspec = getattr(item, "callspec", None)
        param = callspec.params[name] if callspec and name in callspec.params else None
        found.append((pathlib.PurePath(definition.baseid).name, name, param))
    return found


def group_name(key):
    """xdist reads the group after the last @, and none when a ] follows it"""
    file, name, param = key
    text = f"{file}::{name}" if param is None else f"{file}::{name}={param}"
    return text.replace("@", "_").replace("]", "_")


def pytest_collection_modifyitems(config, items):
    """Put the tests that share a module-scoped fixture into one xdist group, so that under --dist loadgroup
    one worker computes that fixture once, and on a worker put the costliest groups and tests first"""
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    keys = {item.nodeid: shared_fixtures(item) for item in items}
    for item in items:
        for key in keys[item.nodeid][1:]:
            parent[root(key)] = root(keys[item.nodeid][0])

    # Cost of each unit of work, a group or a test alone
    units, costs, counted = {}, {}, set()
    for item in items:
        unit = units[item.nodeid] = group_name(root(keys[item.nodeid][0])) if keys[item.nodeid] else item.nodeid
        test = f"{item.path.name}::{getattr(item, 'originalname', item.name)}"
        costs[unit] = costs.get(unit, 0) + COSTS.get(test, 0)
        for file, name, _ in keys[item.nodeid]:
            if (unit, file, name) not in counted:
                counted.add((unit, file, name))
                costs[unit] += COSTS.get(f"{file}::{name}", 0)
        if keys[item.nodeid]:
            item.add_marker(pytest.mark.xdist_group(unit))

    # xdist hands out the units in the order of the workers' collection, with --no-loadscope-reorder
    if hasattr(config, "workerinput"):
        items.sort(key=lambda item: -costs[units[item.nodeid]])
