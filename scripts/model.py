#!/usr/bin/env python3
"""Model against the transistor chain"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError
from modelparams import block_params


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params = block_params(header, netlist, folder, corner)
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
