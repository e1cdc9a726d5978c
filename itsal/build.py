"""Library build driver"""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def cell_names():
    return sorted(path.name for path in CELLS.iterdir() if (path / f"{path.name}.py").is_file())


def load_generator(name):
    path = CELLS / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_layouts(names, out):
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"layout {name}", flush=True)
        load_generator(name).build().save(out / f"{name}.gds")


def build_lefs(names, gds, out):
    from itsal.lef import write_lef, write_site_lef
    out.mkdir(parents=True, exist_ok=True)
    write_site_lef(out / "itsal_site.lef")
    for name in names:
        print(f"lef {name}", flush=True)
        write_lef(gds / f"{name}.gds", CELLS / name / f"{name}.cdl", out / f"{name}.lef", cell=name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.build")
    parser.add_argument("step", choices=["layouts", "lef", "list"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    names = args.cells or cell_names()
    build = Path(args.build)
    if args.step == "list":
        print(" ".join(names))
    elif args.step == "layouts":
        build_layouts(names, build / "gds")
    else:
        build_lefs(names, build / "gds", build / "lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
