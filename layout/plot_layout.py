# NUKLO mixer layout picture

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "layout" / "nuklo_mixer.gds"
PICTURE = ROOT / "doc" / "nuklo_mixer_layout.png"
WIDTH = 800

# Colours by layer, lowest first
STYLE = [((64, 20), 0x40c040, 0), ((65, 20), 0x00a000, 1), ((65, 44), 0x806000, 1), ((66, 20), 0xd02020, 1),
         ((86, 20), 0xff8080, 2), ((67, 20), 0xa040ff, 2), ((68, 20), 0x2060ff, 3), ((69, 20), 0xe0a000, 3),
         ((70, 20), 0x00c0c0, 3), ((89, 44), 0xff00ff, 5), ((71, 20), 0xc06000, 3), ((72, 20), 0x808080, 3)]


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else PICTURE
    if not source.is_file():
        sys.exit(f"plot_layout: {source} is missing; run make layout first")

    # load the layout and drop the view's default layer list
    view = lay.LayoutView()
    view.load_layout(str(source), False)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    box = layout.cell("nuklo_mixer").dbbox()

    # colour the drawn layers
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2, 2))

    # save the picture
    height = round(WIDTH * (box.height() + 4) / (box.width() + 4))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)
    shown = target.relative_to(ROOT) if target.is_relative_to(ROOT) else target
    print(f"plot_layout: wrote {shown} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    main()
