"""PNG of a drawn layout, through KLayout's own renderer with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HIDDEN_LAYER = 129


def kit_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="sampler")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), False)
    view.load_layer_props(str(kit_properties()))

    # the MIM contact array would cover every plate in a dense pattern
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source_layer == HIDDEN_LAYER:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
