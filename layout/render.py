"""Layout picture"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 5):
        print("usage: render.py LAYOUT.gds PICTURE.png [WIDTH HEIGHT]")
        return 2
    layout_path, picture_path = sys.argv[1], sys.argv[2]
    width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (680, 900)
    if not os.path.isfile(layout_path):
        print(f"render: {layout_path} is missing, run make layout first")
        return 1
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's layer colours
    print(f"render: reading {layout_path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout_path, True)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # Save a small picture of the whole cell
    view.save_image(picture_path, width, height)
    print(f"render: wrote {picture_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
