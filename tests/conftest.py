"""Shared test helpers"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def regenerate_cases(tmp_path):
    """Run a case script of tests/cases into a fresh folder and check that it gives the committed files."""

    def check(script):
        spec = importlib.util.spec_from_file_location(Path(script).stem, CASES / script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        module.main(tmp_path)
        made = sorted(tmp_path.iterdir())
        assert made, f"{script} wrote nothing"
        for fresh in made:
            print(f"comparing {fresh.name}")
            assert fresh.read_bytes() == (CASES / fresh.name).read_bytes(), fresh.name

    return check
