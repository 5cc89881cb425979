"""Render a GDS to PNG with KLayout's layer colours, and print its box and drawn layers as JSON.

Run with the Python that holds the klayout module ($PYTHON_EXE), which has no matplotlib.
"""

import json
import sys

import klayout.lay as lay

# wells, devices and routing only: implants, markers, cuts and pins clutter a small picture
SHOWN = ("dnwell.drawing", "nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "capm.drawing", "met4.drawing")


def main(argv):
    gds, properties, image, pixels = argv[0], argv[1], argv[2], int(argv[3])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    used = set()
    for layer in layout.layer_indexes():
        if not top.bbox_per_layer(layer).empty():
            used.add((layout.get_info(layer).layer, layout.get_info(layer).datatype))

    drawn = []
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        name = (node.name or "").split(" ")[0]
        show = key in used and name in SHOWN
        node.visible = show
        view.set_layer_properties(iterator, node)
        if show:
            drawn.append({"name": name.replace(".drawing", ""),
                          "fill": f"#{node.fill_color & 0xffffff:06x}",
                          "frame": f"#{node.frame_color & 0xffffff:06x}"})
        iterator.next()

    height = round(pixels * box.height() / box.width())
    view.save_image_with_options(image, pixels, height, 0, 0, 0, box, False)
    print(json.dumps({"box": [box.left, box.bottom, box.right, box.top], "layers": drawn}))


if __name__ == "__main__":
    main(sys.argv[1:])
