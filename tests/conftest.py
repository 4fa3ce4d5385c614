"""Fixtures shared by the tests."""

import pytest

from char import spice
from layout import pdk


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A PDK_ROOT holding empty model files under the kit's own paths."""
    root = tmp_path / "pdk"
    ngspice = root / pdk.KIT / "libs.tech" / "ngspice"
    (ngspice / "osdi").mkdir(parents=True)
    (ngspice / "models").mkdir()
    for name in spice.OSDI_MODELS:
        (ngspice / "osdi" / name).write_text("")
    for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        (ngspice / "models" / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return ngspice
