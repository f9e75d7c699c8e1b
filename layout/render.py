# Picture of the drawn core

import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/layout/redac_core.gds"
PICTURE = ROOT / "doc/redac_core_layout.png"
if not os.environ.get("PDK_ROOT"):
    sys.exit("error: PDK_ROOT is not set, so the kit's layer colours cannot be found")
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LONGEST = 1600       # pixels along the layout's longer side

# the marker and text layers hide the devices, so leave them out
HIDDEN = {(44, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0), (128, 0), (30, 25)}


def sign(path, key, text):
    """Name the generator in a tEXt chunk right after the PNG header."""
    data = path.read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    if not SOURCE.exists():
        sys.exit(f"error: {SOURCE.relative_to(ROOT)} is missing; run make gds first")
    print(f"rendering {SOURCE.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(SOURCE), False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = LONGEST / max(box.width(), box.height())
    view.save_image(str(PICTURE), int(box.width() * scale), int(box.height() * scale))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=False).stdout.strip() or "unknown"
    sign(PICTURE, "Software", f"layout/render.py, from build/layout/redac_core.gds of layout/redac_core.py at commit {commit}")
    print(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
