import pytest

from ostprim import kits


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs one short ngspice process; part of make test")


@pytest.fixture(params=kits.KITS)
def kit(request):
    return kits.load(request.param)


@pytest.fixture
def out_dir(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder
