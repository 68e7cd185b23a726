import pytest

from rowdec import layout
from rowdec.cells import sram6t, tile, wldrv2


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The default cells written by Magic, and the tile placed from them, in a folder of the session: {name: GDS}."""
    folder = tmp_path_factory.mktemp("cells")
    found = {module.drawing().name: layout.write_cell(module.drawing(), folder) for module in (sram6t, wldrv2)}
    found[tile.NAME] = tile.write(folder)
    return found
