# PA array picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    root = Path(__file__).resolve().parent.parent
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/gds/pa_array.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/pa_array_layout.png"
    if not gds.exists():
        print(f"error: {gds} is missing, run make layout first", file=sys.stderr)
        return 1

    # Render every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 1000)
    print(f"made {png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
