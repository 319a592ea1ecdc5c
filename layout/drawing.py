import os

import pya

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}


# LATCH-UP
# The kit's LU.b passes an N+ area once any part of it is near a tie, so every part of
# every N+ and P+ area is measured against the 20 um of LU.a and LU.b. Returns the counts
# of N+ and P+ areas out of reach.
def far_from_ties(layout, top):
    def drawn(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    active, implant, well = drawn("activ"), drawn("psd"), drawn("nwell")
    limit = round(20.0 / layout.dbu)
    far_n = ((active - implant) - well) - ((active & implant) - well).sized(limit)
    far_p = ((active & implant) & well) - ((active - implant) & well).sized(limit)
    return far_n.count(), far_p.count()


# OUTPUT
# The GDS, its size on the terminal and a picture beside it for the datasheet.
def finish(layout, top, output):
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    bounds = top.dbbox()
    print("%s: %.2f um x %.2f um, written to %s" % (top.name, bounds.width(), bounds.height(), output))

    view = pya.LayoutView()
    view.load_layout(output, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(output.replace(".gds", ".png"), 1600, int(1600 * bounds.height() / bounds.width()) + 40)
