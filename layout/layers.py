# Kit layer numbers

import os
import re

LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def kit_layers(path=LAYER_FILE):
    """Map names such as 'Metal1.drawing' to (layer, datatype) from the kit's .lyp file."""
    with open(path) as handle:
        text = handle.read()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table.setdefault(name.strip(), (int(layer), int(datatype)))
    if "Metal1.drawing" not in table:
        raise ValueError(f"no Metal1.drawing in {path}")
    return table
