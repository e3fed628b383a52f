"""Render a GDS to PNG with KLayout's layout view and the kit's layer colours (for datasheets)."""
from __future__ import annotations

import pathlib
import sys

import klayout.lay as lay

from .kit import LAYER_PROPS, kit_file


def render(gds: pathlib.Path, png: pathlib.Path, width_px: int = 900, height_px: int = 1100,
           hide: tuple[str, ...] = ()) -> pathlib.Path:
    """Whole-cell view of the GDS's top cell. `hide`: layer/datatype strings to leave out, e.g. '134/0'."""
    if not gds.is_file():
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_file(LAYER_PROPS)))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source.split("@")[0] in hide:
            node.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    return png


if __name__ == "__main__":
    render(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]))
