"""Draw lna_core and its blocks"""

import argparse
import shutil
import sys
from pathlib import Path

from . import BUILDERS, build_core


def main():
    parser = argparse.ArgumentParser(description="draw the layouts of the core and its blocks")
    parser.add_argument("out", nargs="?", default="build/gds", help="folder for the GDS")
    parser.add_argument("--core-only", action="store_true",
                        help="draw lna_core from the blocks already in the folder, drawing only those missing")
    parser.add_argument("--no-core", action="store_true", help="draw the blocks only")
    args = parser.parse_args()
    if shutil.which("klayout") is None:
        sys.exit("klayout is not on the PATH")
    out_folder = Path(args.out)
    out_folder.mkdir(parents=True, exist_ok=True)

    # draw the blocks, then the core from them
    if not args.core_only:
        for name, build in BUILDERS.items():
            print(f"drawing {name}", flush=True)
            build(out_folder)
    if not args.no_core:
        print("drawing lna_core", flush=True)
        build_core(out_folder)


if __name__ == "__main__":
    main()
