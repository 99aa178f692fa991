import pytest

from rusca import tech
from rusca.tech import pcell

CMIM_SIDE_UM = 1.15


@pytest.fixture(scope="session")
def cmim_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    pcell.make([tech.cmim_request(CMIM_SIDE_UM)], folder)
    return folder


@pytest.fixture(scope="session")
def cmim_unit(cmim_folder):
    template, record = tech.cmim_template(CMIM_SIDE_UM, cmim_folder)
    return template, record
