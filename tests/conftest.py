import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest, unlike python -m pytest, does not put the repository root on the path
sys.path.insert(0, str(ROOT))


@pytest.fixture
def load_bench(tmp_path, monkeypatch):
    """A bench script loaded as a module, with the environment that signoff gives it."""
    def load(name):
        for key, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
            monkeypatch.setenv(key, value)
        spec = importlib.util.spec_from_file_location(name + "_bench", ROOT / "benches" / (name + ".py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load
