# ============================================================================
# conftest.py: fixtures shared by the characteriser's tests
# ============================================================================

import pytest

from gals12t.characterise import runs


@pytest.fixture
def models(tmp_path, monkeypatch):
    """A model library stand-in under a PDK_ROOT of its own."""
    library = tmp_path / "pdk" / runs.MODELS
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path
