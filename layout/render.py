"""Layout picture of the current core"""

import argparse
import os
import sys

import klayout.lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"render: no layout {args.gds}")

    # draw every layer of the top cell, framed with a small border
    view = klayout.lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.zoom_fit()
    layout = view.active_cellview().layout()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    print(f"render: {args.gds}, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
