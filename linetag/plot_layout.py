# ------------------------------------------------------------------------------
# plot_layout.py    PNG of the drawn column
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout" / "linetag_column.gds"
PLOT = ROOT / "doc" / "plots" / "column_layout.png"
LAYERS = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

WIDTH = 2400
HEIGHT = 260


def main(arguments):
    source = Path(arguments[0]) if arguments else LAYOUT
    target = Path(arguments[1]) if len(arguments) > 1 else PLOT
    if not source.is_file():
        print(f"plot_layout: no {source}, run make layout first", file=sys.stderr)
        return 1

    # The column is turned a quarter, so the sense amplifier sits at the left.
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    top.transform(db.Trans(db.Trans.R270))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, HEIGHT)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
