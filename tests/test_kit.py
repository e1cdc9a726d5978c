"""Kit lookup tests"""

import tomllib
from pathlib import Path

import pytest

from itsal import kit

ROOT = Path(__file__).resolve().parents[1]


def test_known_kit_found():
    print("looking up", kit.KIT)
    assert (kit.kit_root() / "libs.tech" / "klayout").is_dir()


def test_unknown_kit_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_wrong_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_root()


def test_signoff_limits_name_the_kit():
    limits = tomllib.loads((ROOT / "signoff" / "itsal.limits.toml").read_text())
    assert limits["kit"] == kit.KIT
