# Shared by the cell scripts: writes a drawn cell to GDS with its lower left
# corner at the origin and without KLayout's context records.
import os
import pya


def save(ly, top, path):
    """Moves top to the origin and writes ly to path."""
    bbox = top.dbbox()
    top.transform(pya.DTrans(-bbox.left, -bbox.bottom))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    ly.write(path, options)
