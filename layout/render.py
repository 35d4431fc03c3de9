"""Layout picture"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG picture.")
    parser.add_argument("layout")
    parser.add_argument("picture")
    parser.add_argument("--size", nargs=2, type=int, default=[680, 900], metavar=("WIDTH", "HEIGHT"))
    parser.add_argument("--layers", help="show only these layers, as LAYER/DATATYPE with commas between")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.layout):
        print(f"render: {arguments.layout} is missing, build it first")
        return 1
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's layer colours
    print(f"render: reading {arguments.layout}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.layout, True)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties)

    # Hide every layer but the chosen ones
    if arguments.layers:
        shown = {tuple(int(part) for part in layer.split("/")) for layer in arguments.layers.split(",")}
        iterator = view.begin_layers()
        while not iterator.at_end():
            properties = iterator.current()
            properties.visible = (properties.source_layer, properties.source_datatype) in shown
            view.set_layer_properties(iterator, properties)
            iterator.next()
    view.max_hier()
    view.zoom_fit()

    # Save a small picture of the whole cell
    view.save_image(arguments.picture, *arguments.size)
    print(f"render: wrote {arguments.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
