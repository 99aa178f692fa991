import os
import shutil
from pathlib import Path

import pytest

from rusca import tech
from rusca.tech import pcell

CMIM_SIDE_UM = 1.15
KIT = "sg13g2"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def cmim_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    pcell.make([tech.cmim_request(CMIM_SIDE_UM)], folder)
    return folder


@pytest.fixture(scope="session")
def cmim_unit(cmim_folder):
    template, record = tech.cmim_template(CMIM_SIDE_UM, cmim_folder)
    return template, record


@pytest.fixture(scope="session")
def templates(tmp_path_factory):
    """One template folder for the transistor, switch and resistor tests, so each variant is made once."""
    return tmp_path_factory.mktemp("templates")


@pytest.fixture(scope="session")
def grids():
    return tech.grids(KIT)


@pytest.fixture
def stand_in_klayout(tmp_path, monkeypatch):
    """Puts a script of tests/cases/tech first on PATH as klayout."""
    def install(case):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        shutil.copy(CASES / "tech" / case, folder / "klayout")
        os.chmod(folder / "klayout", 0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.fixture
def klayout_forbidden(monkeypatch):
    """Fails the test if the PCell runner starts klayout."""
    def no_klayout(*args, **kwargs):
        raise AssertionError("klayout ran")

    monkeypatch.setattr(pcell.subprocess, "run", no_klayout)
