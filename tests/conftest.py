# Test set-up shared by every test file

import pytest

from amber_gate import spice


@pytest.fixture(autouse=True)
def own_run_folder(tmp_path, monkeypatch):
    """Give each test its own run folders, so that tests on parallel workers never share
    one."""
    def run_folder(*parts):
        folder = tmp_path.joinpath("runs", *parts)
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    monkeypatch.setattr(spice, "run_folder", run_folder)
