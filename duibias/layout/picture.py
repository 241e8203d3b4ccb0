"""PNG picture of a drawn cell, for a look at placement and routing."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from duibias.layout import tech

# layer, fill colour and stipple (0 solid, 1 hollow, 5 sparse hatch)
SHOWN = (
    ("NWell", 0x9090b0, 1),
    ("Activ", 0x20b020, 5),
    ("GatPoly", 0xd02020, 5),
    ("PolyRes", 0xff8000, 5),
    ("Metal1", 0x4060ff, 5),
    ("Metal2", 0xd0d000, 5),
    ("Metal3", 0xe040e0, 5),
    ("Metal4", 0x00c0c0, 5),
    ("Via1", 0xffffff, 0),
    ("Via2", 0xffffff, 0),
    ("Via3", 0xffffff, 0),
)


def render(gds: Path, png: Path, width: int = 2400, height: int = 1000) -> None:
    """Write a picture of the top cell of gds, every hierarchy level shown."""
    import klayout.lay as lay

    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    wanted = {tech.LAYERS[name]: (colour, stipple) for name, colour, stipple in SHOWN}
    found = set()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in wanted
        if key in wanted:
            colour, stipple = wanted[key]
            props.fill_color = props.frame_color = colour
            props.dither_pattern = stipple
            found.add(key)
        view.set_layer_properties(entry, props)
        entry.next()
    if not found:
        raise ValueError(f"{gds}: none of the pictured layers holds a shape")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m duibias.layout.picture",
                                     description="Write a PNG picture of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        render(Path(args.gds), Path(args.png))
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"picture: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
