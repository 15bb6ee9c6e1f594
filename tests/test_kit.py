"""sprygm.kit: the only module that knows PDK_ROOT and device names."""
import pytest

from sprygm import kit


def test_models_found_under_pdk_root():
    assert kit.model_lib().is_file()


def test_unknown_device_kind_refused():
    with pytest.raises(kit.KitError):
        kit.device("nokit_nfet")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.pdk_root()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.pdk_root()
