import pytest


# Measurement scripts take the corner's supply from signoff; tests run at 1.8 V.
@pytest.fixture(autouse=True)
def typical_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
