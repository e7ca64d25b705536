#!/usr/bin/env python3
"""Draws a GDS to a PNG with KLayout's default layer colours."""

import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    main()
