"""Routed block to GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def stream(def_path, platform, out):
    if not def_path.is_file():
        raise StreamError(f"no routed DEF {def_path}")
    platform = platform.resolve()
    lefs = [platform / "sg13g2_tech.lef", platform / "lef" / "itsal_site.lef"]
    lefs += sorted(path for path in (platform / "lef").glob("itsal_*.lef") if path.stem != "itsal_site")
    gds = sorted((platform / "gds").glob("itsal_*.gds"))
    if not gds:
        raise StreamError(f"no cell GDS under {platform / 'gds'}")

    # Read the DEF with the kit's layer map, taking every cell from its own GDS
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(platform / "sg13g2.map")
    config.lef_files = [str(path) for path in lefs]
    config.macro_layout_files = [str(path) for path in gds]
    config.macro_resolution_mode = 2
    config.read_lef_with_def = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)

    # Refuse a cell that came without its drawn layout
    top = layout.top_cell()
    for index in top.each_child_cell():
        child = layout.cell(index)
        if child.is_ghost_cell() or child.is_empty():
            raise StreamError(f"cell {child.name} has no drawn layout in the platform")
    print(f"stream: {top.name} with {len(list(top.each_inst()))} instances", flush=True)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    print(f"stream: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.block.stream")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("--platform", type=Path, required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        stream(args.def_path, args.platform, args.output)
    except StreamError as error:
        print(f"itsal.block.stream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
