# ------------------------------------------------------------------------------
# plot_layout.py    PNGs of the drawn column, array and core
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYOUTS = ROOT / "build" / "layout"
PLOTS = ROOT / "doc" / "plots"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# The array's and core's own labels are hidden, because those of 16 columns
# cover them.
# Plot     Layout                  Image                 Width  Height  Turned  Text
FIGURES = {
    "column": ("linetag_column.gds", "column_layout.png", 2400, 260,    True,   True),
    "array":  ("linetag_array.gds",  "array_layout.png",   800, 690,    False,  False),
    "core":   ("linetag_core.gds",   "core_layout.png",    900, 700,    False,  False),
}


def plot(name):
    source, image, width, height, turned, text = FIGURES[name]
    source = LAYOUTS / source
    target = PLOTS / image
    if not source.is_file():
        print(f"plot_layout: no {source}, run make layout first", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)

    # The column is turned a quarter, so the sense amplifier sits at the left.
    if turned:
        top.transform(db.Trans(db.Trans.R270))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")
    return 0


def main(arguments):
    names = arguments or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        print(f"plot_layout: no plot {' '.join(unknown)}; choose from {' '.join(FIGURES)}",
              file=sys.stderr)
        return 2
    return max(plot(name) for name in names)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
