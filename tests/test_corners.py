"""Model headers of the corners."""

import pytest

from dibtap.corners import Corner, CornerError, model_header
from dibtap.spec import load_spec, models_file
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def models():
    return models_file(load_spec(ROOT / "spec" / "tap.toml"))


def test_header_without_a_seed_draws_no_mismatch(models):
    lines = model_header(Corner("tt", "tt", 27.0, 3.3), models)
    print("\n".join(lines[:2]))
    assert ".param MC_MM_SWITCH=0" in lines
    assert not any(line.startswith(".option seed") for line in lines)


@pytest.mark.parametrize("seed", [1, 40])
def test_header_with_a_seed_draws_that_sample(models, seed):
    lines = model_header(Corner("tt", "tt", 27.0, 3.3), models, seed=seed)
    print(f"seed {seed}: {lines[0]}, {lines[-1]}")
    assert ".param MC_MM_SWITCH=1" in lines and lines[-1] == f".option seed={seed}"


def test_header_of_a_library_that_is_not_there_fails(tmp_path):
    with pytest.raises(CornerError, match="no model file"):
        model_header(Corner("tt", "tt", 27.0, 3.3), tmp_path / "nokit" / "sky130.lib.spice")
