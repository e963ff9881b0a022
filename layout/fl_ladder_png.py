# fl_ladder layout picture

import os
import struct
import sys
import zlib

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fl_ladder.gds"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/fl_ladder.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout with the kit's layer colours
print(f"reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Write a small picture of the whole cell
view.save_image(output, 640, 1280)

# Name the generator in a text chunk after the PNG header
with open(output, "rb") as picture:
    data = picture.read()
text = b"Comment\0written by layout/fl_ladder_png.py from " + source.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header = 8 + 25
with open(output, "wb") as picture:
    picture.write(data[:header] + chunk + data[header:])
print(f"wrote {output} ({os.path.getsize(output) // 1024} kB)")
