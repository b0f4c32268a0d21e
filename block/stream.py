"""GDS of the routed block: the DEF of OpenROAD with our cells' own layouts.

python3 block/stream.py DEF OUT.gds TECH_LEF CELL.lef ... -- CELL.gds ...
"""

import sys
from pathlib import Path

import klayout.db as db

KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


def stream(def_path, out, lefs, layouts, pdk_root):
    for path in [def_path, *lefs, *layouts]:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} not found")
    layer_map = Path(pdk_root) / KIT_MAP
    if not layer_map.is_file():
        raise FileNotFoundError(f"{layer_map} not found")

    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in layouts]
    # the cells' own GDS stands in for every macro, never the LEF abstract
    config.macro_resolution_mode = 2
    config.read_lef_with_def = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{def_path} gives {len(tops)} top cells")
    for layout_cell in layout.each_cell():
        if layout_cell.is_ghost_cell():
            raise ValueError(f"no layout for macro {layout_cell.name}")
    layout.write(str(out))
    return tops[0].name


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or "--" not in argv:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    split = argv.index("--")
    def_path, out, *lefs = argv[:split]
    layouts = argv[split + 1:]
    import os
    try:
        top = stream(def_path, out, lefs, layouts, os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"cannot write the block GDS: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out} ({top})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
