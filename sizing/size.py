#!/usr/bin/env python3
# Device sizing from the gm/ID tables

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

USAGE = """\
python3 sizing/size.py                          table of every sizing/devices/*.toml
python3 sizing/size.py --type nmos --l 10e-6 --id 0.2e-6 --ic 0.5     size one device (W follows)
python3 sizing/size.py --type pmos --l 4e-6 --id 1e-6 --w 10e-6       check one device (IC follows)
Run python3 sizing/sweep.py once first; it writes the tables to build/sizing/."""

DEVICE_DIR = Path(__file__).resolve().parent / "devices"

HEADER = ["block", "device", "type", "corner", "ID nA", "L um", "W um", "IC", "gm/ID",
          "VA V", "gm/gds", "Cgg fF", "VGS V", "sVT mV", "note"]


def row(block, name, result, note=""):
    return [
        block,
        name,
        result["type"],
        result["corner"],
        f"{result['id'] * 1e9:.4g}",
        f"{result['l'] * 1e6:.3g}",
        f"{result['w'] * 1e6:.3g}",
        f"{result['ic']:.3g}",
        f"{result['gm_id']:.1f}",
        f"{result['va']:.3g}",
        f"{result['gain']:.3g}",
        f"{result['cgg'] * 1e15:.3g}",
        f"{result['vgs']:.3f}",
        f"{result['sigma_vt'] * 1e3:.2f}",
        note,
    ]


def print_table(rows):
    widths = [max(len(str(line[column])) for line in [HEADER] + rows) for column in range(len(HEADER))]
    for line in [HEADER] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())


def read_devices(path):
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise tables.TableError(f"{path}: {error}") from None
    devices = content.get("device")
    if not isinstance(devices, list) or not devices:
        raise tables.TableError(f"{path}: no [[device]] entries")
    return devices


def size_entry(entry, path, cache):
    missing = [key for key in ("name", "type", "id", "l") if key not in entry]
    if missing:
        raise tables.TableError(f"{path}: device {entry.get('name', '?')} lacks {', '.join(missing)}")
    corner = entry.get("corner", "tt")
    key = (entry["type"], corner)
    if key not in cache:
        cache[key] = tables.DeviceTable(entry["type"], corner)
    return tables.size_device(entry["type"], float(entry["l"]), float(entry["id"]),
                              ic=entry.get("ic"), w=entry.get("w"), corner=corner,
                              vds=float(entry.get("vds", 0.3)), table=cache[key])


def report_blocks(folder):
    files = sorted(Path(folder).glob("*.toml"))
    if not files:
        raise tables.TableError(f"no device files in {folder}")
    rows = []
    cache = {}
    for path in files:
        for entry in read_devices(path):
            result = size_entry(entry, path, cache)
            rows.append(row(path.stem, entry["name"], result, entry.get("note", "")))
    print_table(rows)


def report_one(args):
    result = tables.size_device(args.type, args.l, args.id, ic=args.ic, w=args.w,
                                corner=args.corner, vds=args.vds)
    print_table([row("query", "-", result)])
    print(f"n {result['n']:.3f}, Ispec {result['ispec_sq'] * 1e9:.1f} nA per square, "
          f"gm/ID by EKV {result['gm_id_ekv']:.1f} 1/V, gm {result['gm'] * 1e6:.3g} uS, "
          f"VDSsat {result['vdsat']:.3f} V, ro {result['va'] / result['id'] / 1e6:.3g} MOhm "
          f"(|VDS| {result['vds']} V, VSB 0)")


def main():
    parser = argparse.ArgumentParser(
        description="Size MOS devices by inversion coefficient from the sg13_lv gm/ID tables.",
        usage=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--type", choices=sorted(tables.DEVICES), help="device type for a one-device query")
    parser.add_argument("--l", type=float, help="channel length in m")
    parser.add_argument("--id", type=float, help="drain current in A")
    sizing = parser.add_mutually_exclusive_group()
    sizing.add_argument("--ic", type=float, help="inversion coefficient (W follows)")
    sizing.add_argument("--w", type=float, help="total width in m (IC follows)")
    parser.add_argument("--corner", default="tt", choices=list(tables.CORNERS),
                        help="tt (27 C), slow (ss 0 C), fast (ff 70 C), sshot (ss 70 C)")
    parser.add_argument("--vds", type=float, default=0.3, help="|VDS| in V for VA and gm/gds (0.1 to 0.6)")
    parser.add_argument("--devices", type=Path, default=DEVICE_DIR, help="folder of block device files")
    args = parser.parse_args()

    try:
        if args.type is None:
            report_blocks(args.devices)
        else:
            if args.l is None or args.id is None or (args.ic is None and args.w is None):
                parser.error("a query needs --type, --l, --id and one of --ic or --w")
            report_one(args)
    except tables.TableError as error:
        sys.exit(f"size: {error}")


if __name__ == "__main__":
    main()
