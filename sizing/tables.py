# gm/ID tables of the sg13_lv devices

import math
import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "sizing"

# Corner name: (model section, temperature in C)
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow": ("mos_ss", 0.0),
    "fast": ("mos_ff", 70.0),
    "sshot": ("mos_ss", 70.0),
}

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Sweep grid
SWEEP_W = 5e-6
SWEEP_L = [0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 1.5e-6,
           2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 10e-6]
SWEEP_VDS = [0.1, 0.2, 0.3, 0.45, 0.6]
FIT_VDS = 0.6

# Kit mismatch, delvto sigma per device in V m
AVT = {"nmos": 3.9e-9, "pmos": 2.2e-9}

COLUMNS = ["l", "vds", "vgs", "id_sq", "gm_id", "va", "cgg_w", "vth", "vdsat"]
FIT_COLUMNS = ["l", "n", "ispec_sq"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class TableError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gm_id_ekv(ic, n, ut):
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float))))


def ic_from_gm_id(gm_id, n, ut):
    # Invert the EKV interpolation; valid for 0 < n UT gm/ID < 1
    g = n * ut * np.asarray(gm_id, dtype=float)
    return ((2.0 / g - 1.0) ** 2 - 1.0) / 4.0


def interpolate(x, xp, fp, what="value"):
    """Linear interpolation that accepts xp in either order and refuses to extrapolate."""
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    if xp.shape != fp.shape or xp.ndim != 1 or xp.size < 2:
        raise TableError(f"{what}: need two equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(xp)) and np.all(np.isfinite(fp))):
        raise TableError(f"{what}: table holds a non-finite number")
    order = np.argsort(xp)
    xp, fp = xp[order], fp[order]
    if np.any(np.diff(xp) <= 0):
        raise TableError(f"{what}: table abscissa is not strictly monotonic")
    x = np.asarray(x, dtype=float)
    if np.any(x < xp[0]) or np.any(x > xp[-1]):
        raise TableError(f"{what}: {x} lies outside the table ({xp[0]:.4g} to {xp[-1]:.4g})")
    return np.interp(x, xp, fp)


def table_path(kind, corner, directory=None):
    return Path(directory or TABLE_DIR) / f"{kind}_{corner}.csv"


def fit_path(kind, corner, directory=None):
    return Path(directory or TABLE_DIR) / f"{kind}_{corner}_fit.csv"


def read_csv(path, columns):
    """Read one table written by sweep.py, with clear errors for a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}: run python3 sizing/sweep.py first")
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = [field.strip() for field in line.split(",")]
            if header is None:
                header = fields
                if header != columns:
                    raise TableError(f"garbled table {path}: header {header}, expected {columns}")
                continue
            if len(fields) != len(columns):
                raise TableError(f"garbled table {path}, line {number}: {len(fields)} fields, expected {len(columns)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"garbled table {path}, line {number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"garbled table {path}, line {number}: non-finite number")
            rows.append(values)
    if header is None or not rows:
        raise TableError(f"garbled table {path}: no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def write_csv(path, columns, data, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    matrix = np.column_stack([np.asarray(data[name], dtype=float) for name in columns])
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        handle.write(",".join(columns) + "\n")
        for row in matrix:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def extract_fit(gm_id, id_sq, ut):
    """Slope factor from the peak of gm/ID, Ispec per square as the geometric mean of
    ID_sq / IC over the points where the EKV form puts IC between 0.2 and 5."""
    gm_id = np.asarray(gm_id, dtype=float)
    id_sq = np.asarray(id_sq, dtype=float)
    n = 1.0 / (ut * np.max(gm_id))
    ic = ic_from_gm_id(gm_id, n, ut)
    usable = (ic >= 0.2) & (ic <= 5.0) & (n * ut * gm_id < 1.0)
    if np.count_nonzero(usable) < 3:
        raise TableError("too few points in moderate inversion to fit Ispec")
    ispec = float(np.exp(np.mean(np.log(id_sq[usable] / ic[usable]))))
    return n, ispec


class DeviceTable:
    """Tables of one device type at one corner, looked up by IC, L and VDS."""

    def __init__(self, kind, corner="tt", directory=None):
        if kind not in DEVICES:
            raise TableError(f"unknown device type {kind!r} (nmos or pmos)")
        if corner not in CORNERS:
            raise TableError(f"unknown corner {corner!r} ({', '.join(CORNERS)})")
        self.kind = kind
        self.corner = corner
        self.temp = CORNERS[corner][1]
        self.ut = thermal_voltage(self.temp)
        self.data = read_csv(table_path(kind, corner, directory), COLUMNS)
        fit = read_csv(fit_path(kind, corner, directory), FIT_COLUMNS)
        self.lengths = np.unique(self.data["l"])
        self.vds_values = np.unique(self.data["vds"])
        if not np.allclose(np.sort(fit["l"]), self.lengths, rtol=1e-3):
            raise TableError(f"garbled fit for {kind} {corner}: lengths differ from the table")
        order = np.argsort(fit["l"])
        self.fit_n = fit["n"][order]
        self.fit_ispec = fit["ispec_sq"][order]

    def _interpolate_length(self, l, values):
        # Interpolate in log L between the two nearest swept lengths
        if len(values) == 1:
            return values[0]
        return float(interpolate(math.log(l), np.log(self.lengths), values, "L"))

    def _check_length(self, l):
        low, high = self.lengths[0], self.lengths[-1]
        if not (low * 0.999 <= l <= high * 1.001):
            raise TableError(f"L = {l:.3g} m outside the swept range {low:.3g} to {high:.3g} m")
        return min(max(l, low), high)

    def slope_factor(self, l):
        l = self._check_length(l)
        return self._interpolate_length(l, self.fit_n)

    def ispec(self, l):
        l = self._check_length(l)
        return math.exp(self._interpolate_length(l, np.log(self.fit_ispec)))

    def _at(self, l, vds, ic, name):
        rows = (np.isclose(self.data["l"], l, rtol=1e-3)) & (np.isclose(self.data["vds"], vds))
        index = int(np.argmin(np.abs(self.lengths - l)))
        ic_table = self.data["id_sq"][rows] / self.fit_ispec[index]
        values = self.data[name][rows]
        if not ic_table.min() <= ic <= ic_table.max():
            raise TableError(f"IC {ic:.3g} outside the {self.kind} table at L = {l:.3g} m, "
                             f"VDS {vds} V ({ic_table.min():.2g} to {ic_table.max():.3g})")
        return float(interpolate(math.log(ic), np.log(ic_table), values, f"IC of {self.kind} L={l:.3g}"))

    def lookup(self, l, ic, vds=0.3):
        """Every tabulated quantity at this L, IC and |VDS|."""
        l = self._check_length(l)
        if ic <= 0:
            raise TableError("IC must be positive")
        low, high = self.vds_values[0], self.vds_values[-1]
        vds = min(max(vds, low), high)
        upper = int(np.searchsorted(self.vds_values, vds))
        upper = min(max(upper, 1), len(self.vds_values) - 1)
        vds_pair = (self.vds_values[upper - 1], self.vds_values[upper])
        vds_weight = (vds - vds_pair[0]) / (vds_pair[1] - vds_pair[0])
        upper = int(np.searchsorted(self.lengths, l))
        upper = min(max(upper, 1), len(self.lengths) - 1)
        length_pair = (self.lengths[upper - 1], self.lengths[upper])
        length_weight = (math.log(l) - math.log(length_pair[0])) / (math.log(length_pair[1]) - math.log(length_pair[0]))
        length_weight = min(max(length_weight, 0.0), 1.0)
        result = {}
        for name in ("vgs", "gm_id", "va", "cgg_w", "vth", "vdsat"):
            by_length = []
            for length in length_pair:
                at_low = self._at(length, vds_pair[0], ic, name)
                at_high = self._at(length, vds_pair[1], ic, name)
                by_length.append(at_low + vds_weight * (at_high - at_low))
            if name in ("va", "cgg_w"):
                value = math.exp(math.log(by_length[0]) + length_weight * (math.log(by_length[1]) - math.log(by_length[0])))
            else:
                value = by_length[0] + length_weight * (by_length[1] - by_length[0])
            result[name] = value
        return result


def size_device(kind, l, current, ic=None, w=None, corner="tt", vds=0.3, directory=None, table=None):
    """Size one device from either IC (W follows) or W (IC follows)."""
    if (ic is None) == (w is None):
        raise TableError("give exactly one of ic and w")
    if current <= 0 or l <= 0:
        raise TableError("ID and L must be positive")
    table = table or DeviceTable(kind, corner, directory)
    ispec = table.ispec(l)
    if ic is None:
        ic = current * l / (w * ispec)
    else:
        w = current * l / (ic * ispec)
    values = table.lookup(l, ic, vds)
    n = table.slope_factor(l)
    gm = values["gm_id"] * current
    return {
        "type": kind,
        "corner": corner,
        "id": current,
        "l": l,
        "w": w,
        "ic": ic,
        "n": n,
        "ispec_sq": ispec,
        "gm_id": values["gm_id"],
        "gm_id_ekv": float(gm_id_ekv(ic, n, table.ut)),
        "gm": gm,
        "va": values["va"],
        "gain": values["gm_id"] * values["va"],
        "cgg": values["cgg_w"] * w,
        "vgs": values["vgs"],
        "vth": values["vth"],
        "vdsat": values["vdsat"],
        "sigma_vt": AVT[kind] / math.sqrt(w * l),
        "vds": vds,
    }


def environment():
    """Environment for ngspice with the kit's paths set."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    return env
