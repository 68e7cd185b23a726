import pytest

from rowdec import layout, sram6t, wldrv2


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The default leaf cells written by Magic into a folder of the test session: {name: GDS path}."""
    folder = tmp_path_factory.mktemp("cells")
    return {module.drawing().name: layout.write_cell(module.drawing(), folder) for module in (sram6t, wldrv2)}
