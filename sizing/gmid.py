#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
SUMMARY_PATH = ROOT / "doc" / "gmid_tables.md"

# DEVICES AND CORNERS
PREFIX = "sky130_fd_pr__"
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}
CORNERS = {
    # name: fet models, res and cap parameter files, rescap files, temperature
    "tt": ("tt", "nom", "typical", 27),
    "ss_cold": ("ss", "high", "high", -10),
    "ff_hot": ("ff", "low", "low", 70),
}
UNIT_W = 5.0
VDS_VALUES = [0.9, 0.3]
VGS_STEP = 0.01
VGS_MAX = 1.8

TRIODE_DEVICE = "pfet_01v8_lvt"
TRIODE_LENGTHS = [0.35, 0.5, 1.0]
TRIODE_VDS = [0.0, 0.05, 0.1]
TRIODE_SOURCE = 1.0
TRIODE_VSG_MAX = 1.2  # the gate goes below ground at the slow corner's top overdrive
TRIODE_VSG_STEP = 0.001
TRIODE_VOV_MAX = 0.4
TRIODE_VOV_STEP = 0.005
REPLICA_L = 1.0
REPLICA_DENSITIES = [0.1, 0.3, 1.0, 3.0]  # uA per um of W/L

MISMATCH_CORNER = "tt"
MISMATCH_SEED = 4711
MISMATCH_SAMPLES = 100
MISMATCH_SIZES = [
    ("nfet_01v8", 2.0, 1.0),
    ("nfet_01v8_lvt", 2.0, 1.0),
    ("pfet_01v8", 2.0, 1.0),
    ("pfet_01v8_lvt", 2.0, 1.0),
    ("pfet_01v8_lvt", 20.0, 10.0),
]
MISMATCH_BIAS = 0.9  # |VGS| and |VDS|

GMID_COLUMNS = ["l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz",
                "cgg_per_w", "vth", "vdsat"]
TRIODE_COLUMNS = ["l_um", "vov", "vsg", "vt", "gds_vds0", "gds_vds50", "gds_vds100"]
REPLICA_COLUMNS = ["density_ua", "vsg"]
PELGROM_COLUMNS = ["device", "w_um", "l_um", "corner", "samples", "seed", "mean_vt",
                   "sigma_vt_mv", "a_vt_mv_um", "kit_constant_mv"]

NGSPICE_TIMEOUT = 600
MAX_PARALLEL = 2


def short_name(device):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    return name


def check_corner(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")


def gmid_path(device, corner, directory=None):
    return Path(directory or TABLE_DIR) / f"gmid_{short_name(device)}_{corner}.csv"


def triode_path(corner, directory=None):
    return Path(directory or TABLE_DIR) / f"triode_{TRIODE_DEVICE}_{corner}.csv"


def replica_path(corner, directory=None):
    return Path(directory or TABLE_DIR) / f"replica_{TRIODE_DEVICE}_{corner}.csv"


def pelgrom_path(directory=None):
    return Path(directory or TABLE_DIR) / "pelgrom.csv"


# CSV FILES
def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.9g}"
                             for value in row])


def read_csv(path, columns, text_columns=()):
    """Read a table into a dict of column arrays, refusing missing or garbled files."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(
            f"table {path} is missing; run `python3 sizing/gmid.py build` first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    data = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} fields, "
                             f"expected {len(header)}")
        for name, field in zip(header, row):
            if name in text_columns:
                data[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path} line {number}: {name} = {field!r} "
                                 "is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is not finite")
            data[name].append(value)
    if len(lines) < 2:
        raise ValueError(f"{path} has no rows")
    return {name: (values if name in text_columns else np.array(values))
            for name, values in data.items()}


# NGSPICE DECKS
def model_lines(corner, mismatch=False):
    check_corner(corner)
    fet, res_cap, rescap, temperature = CORNERS[corner]
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous" / "models_fet.spice").is_file():
        raise FileNotFoundError(f"no sky130A combined models under {kit}")
    continuous = kit / "continuous"
    corners = kit / "corners"
    rescap_stem = f"res_{rescap}__cap_{rescap}"
    includes = [
        continuous / f"parameters_fet_{fet}.spice",
        continuous / f"parameters_res_{res_cap}.spice",
        continuous / f"parameters_cap_{res_cap}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        corners / f"{fet}.spice",
        corners / fet / "specialized_cells.spice",
        kit / "rescap" / f"{rescap_stem}.spice",
        kit / "rescap" / f"{rescap_stem}__lin.spice",
    ]
    switch = 1 if mismatch else 0
    lines = [f".param MC_MM_SWITCH={switch} MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines.append(f".temp {temperature}")
    return lines


def mos_line(name, drain, gate, source, bulk, device, w, l):
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} {PREFIX}{device} w={w:g} l={l:g} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def probe(instance, device, quantity):
    return f"@m.{instance}.m{PREFIX}{device}[{quantity}]"


GMID_QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat"]


def gmid_deck(device, corner):
    polarity, lengths = DEVICES[device]
    lines = [f"* gm/ID sweep of {PREFIX}{device} at {corner}"]
    lines += model_lines(corner)

    # unit devices, one per length, on shared gate and drain sources
    if polarity == "n":
        lines += ["vgs g 0 0", f"vds d 0 {VDS_VALUES[0]}"]
        source = "0"
    else:
        lines += [f"vdd s 0 {VGS_MAX}", "vgs s g 0", f"vds s d {VDS_VALUES[0]}"]
        source = "s"
    instances = [f"xl{index}" for index in range(len(lengths))]
    for instance, length in zip(instances, lengths):
        lines.append(mos_line(instance, "d", "g", source, source, device, UNIT_W, length))

    vectors = [probe(instance, device, quantity)
               for instance in instances for quantity in GMID_QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for vds in VDS_VALUES:
        lines += [f"alter vds dc={vds}",
                  f"dc vgs 0 {VGS_MAX} {VGS_STEP}",
                  f"wrdata {sweep_name(vds)} " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_name(vds):
    return f"sweep_vds{round(vds * 1000):d}.dat"


def triode_deck(corner):
    device = TRIODE_DEVICE
    lines = [f"* triode and replica sweep of {PREFIX}{device} at {corner}"]
    lines += model_lines(corner)

    # triode devices with source and well at the same potential
    lines += [f"vsrc s 0 {TRIODE_SOURCE}", "vsg s g 0", "vsd s d 0"]
    instances = [f"xl{index}" for index in range(len(TRIODE_LENGTHS))]
    for instance, length in zip(instances, TRIODE_LENGTHS):
        lines.append(mos_line(instance, "d", "g", "s", "s", device, UNIT_W, length))

    # diode-connected replicas, one per density
    replicas = []
    for index, density in enumerate(REPLICA_DENSITIES):
        node = f"r{index}"
        current = density * UNIT_W / REPLICA_L
        lines.append(mos_line(f"xr{index}", node, node, "s", "s", device, UNIT_W, REPLICA_L))
        lines.append(f"ir{index} {node} 0 {current:g}u")
        replicas.append(node)

    vectors = [probe(instance, device, quantity)
               for instance in instances for quantity in ("gds", "id", "vth")]
    replica_vectors = ["v(s)"] + [f"v({node})" for node in replicas]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors + replica_vectors),
              "op",
              "wrdata replica.dat " + " ".join(replica_vectors)]
    for vds in TRIODE_VDS:
        lines += [f"alter vsd dc={vds}",
                  f"dc vsg 0 {TRIODE_VSG_MAX} {TRIODE_VSG_STEP}",
                  f"wrdata triode_vds{round(vds * 1000):d}.dat " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck():
    lines = [f"* threshold mismatch at {MISMATCH_CORNER}, {MISMATCH_SAMPLES} instances a size"]
    lines += model_lines(MISMATCH_CORNER, mismatch=True)
    lines.append(f".option seed={MISMATCH_SEED}")
    lines += [f"vdd s 0 {2 * MISMATCH_BIAS}", f"vbias b 0 {MISMATCH_BIAS}"]

    # every instance draws its own AGAUSS term when the subcircuit is expanded
    groups = []
    for group, (device, w, l) in enumerate(MISMATCH_SIZES):
        polarity = DEVICES[device][0]
        names = [f"xg{group}s{sample}" for sample in range(MISMATCH_SAMPLES)]
        for name in names:
            if polarity == "n":
                lines.append(mos_line(name, "b", "b", "0", "0", device, w, l))
            else:
                lines.append(mos_line(name, "b", "b", "s", "s", device, w, l))
        groups.append([probe(name, device, "vth") for name in names])

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vector for group in groups for vector in group), "op"]
    for group, vectors in enumerate(groups):
        lines.append(f"wrdata mismatch_g{group}.dat " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(workdir, deck):
    """Run one deck in its own folder and fail on a crash, a timeout or an error line."""
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("*.dat"):
        stale.unlink()
    (workdir / "deck.sp").write_text(deck)
    log = workdir / "ngspice.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice timed out after {NGSPICE_TIMEOUT} s in {workdir}")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {workdir}, see {log}")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|fatal|singular|no convergence|aborted", line, re.I)]
    if errors:
        raise RuntimeError(f"ngspice reported errors in {workdir}: {errors[0].strip()}")
    return workdir


def read_wrdata(path, vectors, points=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    with open(path) as handle:
        header = handle.readline().split()
    if header[1:] != vectors:
        raise RuntimeError(f"{path} has unexpected vectors {header[1:4]}...")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(vectors) + 1:
        raise RuntimeError(f"{path} has {data.shape[1]} columns, expected {len(vectors) + 1}")
    if points is not None and data.shape[0] != points:
        raise RuntimeError(f"{path} has {data.shape[0]} points, expected {points}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds non-finite values")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(vectors)}


# BUILD
def build_gmid(device, corner):
    workdir = run_deck(TABLE_DIR / "runs" / f"gmid_{device}_{corner}", gmid_deck(device, corner))
    lengths = DEVICES[device][1]
    points = round(VGS_MAX / VGS_STEP) + 1
    rows = []
    for vds in VDS_VALUES:
        vectors = [probe(f"xl{index}", device, quantity)
                   for index in range(len(lengths)) for quantity in GMID_QUANTITIES]
        sweep, values = read_wrdata(workdir / sweep_name(vds), vectors, points)
        for index, length in enumerate(lengths):
            get = {quantity: values[probe(f"xl{index}", device, quantity)]
                   for quantity in GMID_QUANTITIES}
            current = np.abs(get["id"])
            gm = get["gm"]

            # the cgg output holds the intrinsic part only, so the overlaps are added
            cgg = get["cgg"] + get["cgso"] + get["cgdo"] + get["cgbo"]
            if np.any(current <= 0) or np.any(cgg <= 0) or np.any(get["gds"] <= 0):
                raise RuntimeError(f"{device} {corner} L={length}: zero current, cgg or gds")
            for point in range(points):
                rows.append([length, abs(sweep[point]), vds, current[point] / UNIT_W,
                             gm[point] / current[point], gm[point] / get["gds"][point],
                             gm[point] / (2 * math.pi * cgg[point]), cgg[point] / UNIT_W,
                             abs(get["vth"][point]), abs(get["vdsat"][point])])
    write_csv(gmid_path(device, corner), GMID_COLUMNS, rows)
    return f"{device} {corner}: {len(rows)} rows"


def build_triode(corner):
    device = TRIODE_DEVICE
    workdir = run_deck(TABLE_DIR / "runs" / f"triode_{corner}", triode_deck(corner))

    # replica VSG per density
    nodes = ["v(s)"] + [f"v(r{index})" for index in range(len(REPLICA_DENSITIES))]
    _, values = read_wrdata(workdir / "replica.dat", nodes, 1)
    replica_rows = [[density, values["v(s)"][0] - values[f"v(r{index})"][0]]
                    for index, density in enumerate(REPLICA_DENSITIES)]
    write_csv(replica_path(corner), REPLICA_COLUMNS, replica_rows)

    # triode conductance per W/L against overdrive
    instances = [f"xl{index}" for index in range(len(TRIODE_LENGTHS))]
    vectors = [probe(instance, device, quantity)
               for instance in instances for quantity in ("gds", "id", "vth")]
    sweeps = {}
    for vds in TRIODE_VDS:
        sweeps[vds] = read_wrdata(workdir / f"triode_vds{round(vds * 1000):d}.dat", vectors,
                                  round(TRIODE_VSG_MAX / TRIODE_VSG_STEP) + 1)
    overdrive = np.arange(0.0, TRIODE_VOV_MAX + TRIODE_VOV_STEP / 2, TRIODE_VOV_STEP)
    rows = []
    for instance, length in zip(instances, TRIODE_LENGTHS):
        sweep, values = sweeps[0.0]
        threshold = np.abs(values[probe(instance, device, "vth")])
        if np.ptp(threshold) > 1e-3:
            raise RuntimeError(f"triode {corner} L={length}: VT moves with VSG at VDS = 0")
        vt = float(np.median(threshold))
        vsg = vt + overdrive
        if vsg[-1] > sweep[-1]:
            raise RuntimeError(f"triode {corner} L={length}: sweep ends below VT + "
                               f"{TRIODE_VOV_MAX} V")
        columns = []
        for vds in TRIODE_VDS:
            sweep, values = sweeps[vds]
            gds = values[probe(instance, device, "gds")] / (UNIT_W / length)
            columns.append(np.interp(vsg, sweep, gds))
        for point in range(len(overdrive)):
            rows.append([length, overdrive[point], vsg[point], vt]
                        + [column[point] for column in columns])
    write_csv(triode_path(corner), TRIODE_COLUMNS, rows)
    return f"triode {corner}: {len(rows)} rows, replica {len(replica_rows)} rows"


def kit_mismatch_constant(device):
    """The kit's VT matching constant of a device, in mV um."""
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
            / "continuous" / "models_global.spice")
    pattern = re.compile(rf"sw_mm_vth0_{PREFIX}{device}\s*=\s*([0-9.eE+-]+)")
    match = pattern.search(path.read_text())
    if not match:
        raise RuntimeError(f"no matching constant for {device} in {path}")
    return float(match.group(1)) * 1e3


def build_pelgrom():
    workdir = run_deck(TABLE_DIR / "runs" / "pelgrom", mismatch_deck())
    rows = []
    samples_rows = []
    for group, (device, w, l) in enumerate(MISMATCH_SIZES):
        names = [probe(f"xg{group}s{sample}", device, "vth")
                 for sample in range(MISMATCH_SAMPLES)]
        _, values = read_wrdata(workdir / f"mismatch_g{group}.dat", names, 1)
        threshold = np.abs(np.array([values[name][0] for name in names]))
        if len(np.unique(threshold)) < MISMATCH_SAMPLES // 2:
            raise RuntimeError(f"{device} W={w} L={l}: the instances did not draw "
                               "their own mismatch")
        sigma = float(np.std(threshold, ddof=1)) * 1e3
        rows.append([device, w, l, MISMATCH_CORNER, MISMATCH_SAMPLES, MISMATCH_SEED,
                     float(np.mean(threshold)), sigma, sigma * math.sqrt(w * l),
                     kit_mismatch_constant(device)])
        samples_rows += [[device, w, l, sample, value] for sample, value in enumerate(threshold)]
    write_csv(pelgrom_path(), PELGROM_COLUMNS, rows)
    write_csv(TABLE_DIR / "pelgrom_samples.csv", ["device", "w_um", "l_um", "sample", "vth"],
              samples_rows)
    return "pelgrom: " + ", ".join(f"{row[0]} {row[1]:g}/{row[2]:g} A_VT {row[8]:.2f} mV um"
                                   for row in rows)


def build():
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    jobs = [(build_gmid, device, corner) for device in DEVICES for corner in CORNERS]
    jobs += [(build_triode, corner) for corner in CORNERS]
    jobs.append((build_pelgrom,))

    # two ngspice runs at a time, since the machine is shared
    failures = []
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(*job) for job in jobs]
        for future in futures:
            try:
                print(future.result(), flush=True)
            except Exception as error:
                failures.append(error)
                print(f"FAILED: {error}", file=sys.stderr, flush=True)
    if failures:
        raise SystemExit(f"{len(failures)} of {len(jobs)} runs failed")
    print(f"{len(jobs)} runs done, tables in {TABLE_DIR}")


# LOOKUP
@dataclass
class Table:
    path: Path
    device: str
    corner: str
    vds: float
    columns: dict

    def lengths(self):
        return sorted(set(self.columns["l_um"].tolist()))

    def curve(self, l_um):
        """Rows of one length on the branch that ends at the top of the sweep and over
        which gm/ID falls with VGS."""
        rows = np.isclose(self.columns["l_um"], l_um, rtol=0, atol=1e-6)
        if not rows.any():
            raise ValueError(f"{self.device} at {self.corner} was not swept at L = {l_um} um "
                             f"(swept: {', '.join(f'{length:g}' for length in self.lengths())})")
        order = np.argsort(self.columns["vgs"][rows])
        curve = {name: values[rows][order] for name, values in self.columns.items()}
        gm_id = curve["gm_id"]

        # a hump below threshold (pfet_01v8 at L = 0.15 um) raises gm/ID again at low VGS,
        # so the branch is walked down from the top of the sweep instead of from the peak
        stop = len(gm_id)
        start = stop - 1
        while start > 0 and gm_id[start - 1] > gm_id[start]:
            start -= 1
        if stop - start < 2:
            raise ValueError(f"{self.path}: gm/ID does not fall with VGS at L = {l_um} um")
        return {name: values[start:stop] for name, values in curve.items()}


def load(device, corner, vds=0.9, directory=None):
    device = short_name(device)
    check_corner(corner)
    path = gmid_path(device, corner, directory)
    columns = read_csv(path, GMID_COLUMNS)
    rows = np.isclose(columns["vds"], vds, rtol=0, atol=1e-6)
    if not rows.any():
        swept = ", ".join(f"{value:g}" for value in sorted(set(columns["vds"].tolist())))
        raise ValueError(f"{path} holds no sweep at |VDS| = {vds} V (swept: {swept})")
    return Table(path, device, corner, vds, {name: values[rows] for name, values in columns.items()})


def lookup(device, corner, l_um, gm_id, column, vds=0.9, directory=None):
    table = load(device, corner, vds, directory)
    if column not in table.columns:
        raise ValueError(f"no column {column!r} in {table.path} (columns: {', '.join(GMID_COLUMNS)})")
    curve = table.curve(l_um)
    low, high = curve["gm_id"][-1], curve["gm_id"][0]
    if not low <= gm_id <= high:
        raise ValueError(f"gm/ID = {gm_id} is outside {low:.3g} to {high:.3g} for "
                         f"{table.device} at {corner}, L = {l_um} um, |VDS| = {vds} V")
    return float(np.interp(gm_id, curve["gm_id"][::-1], curve[column][::-1]))


def triode_gds(corner, l_um, vov, vds=0.0, directory=None):
    """Drain conductance per W/L (S) of the LVT PMOS at an overdrive in V."""
    check_corner(corner)
    path = triode_path(corner, directory)
    columns = read_csv(path, TRIODE_COLUMNS)
    key = {round(value * 1000): f"gds_vds{round(value * 1000)}" for value in TRIODE_VDS}
    if round(vds * 1000) not in key or not math.isclose(vds * 1000, round(vds * 1000)):
        raise ValueError(f"triode table holds |VDS| = 0, 50 and 100 mV only, not {vds} V")
    rows = np.isclose(columns["l_um"], l_um, rtol=0, atol=1e-6)
    if not rows.any():
        swept = ", ".join(f"{value:g}" for value in sorted(set(columns["l_um"].tolist())))
        raise ValueError(f"triode table at {corner} has no L = {l_um} um (swept: {swept})")
    overdrive = columns["vov"][rows]
    if not overdrive.min() <= vov <= overdrive.max():
        raise ValueError(f"overdrive {vov} V is outside {overdrive.min():g} to "
                         f"{overdrive.max():g} V")
    return float(np.interp(vov, overdrive, columns[key[round(vds * 1000)]][rows]))


def replica_vsg(corner, density, directory=None):
    """VSG of the diode-connected LVT PMOS at a density in uA per um of W/L."""
    check_corner(corner)
    path = replica_path(corner, directory)
    columns = read_csv(path, REPLICA_COLUMNS)
    densities = columns["density_ua"]
    if not densities.min() <= density <= densities.max():
        raise ValueError(f"density {density} uA is outside {densities.min():g} to "
                         f"{densities.max():g} uA per um of W/L")

    # VSG goes with the log of the current near threshold, so interpolate in log density
    return float(np.interp(math.log(density), np.log(densities), columns["vsg"]))


def pelgrom(directory=None):
    columns = read_csv(pelgrom_path(directory), PELGROM_COLUMNS,
                       text_columns=("device", "corner"))
    return [dict(zip(columns, values)) for values in zip(*columns.values())]


# SUMMARY
SUMMARY_GMID = [5, 10, 15, 20]
SUMMARY_VOV = [0.100, 0.130, 0.165]


def summary_point(device, corner, length, gm_id):
    try:
        return [lookup(device, corner, length, gm_id, column)
                for column in ("id_per_w", "vgs", "ft_hz", "gm_gds")]
    except ValueError as error:
        if "is outside" in str(error):
            return None
        raise


def summary():
    lines = [
        "<!-- Generated by sizing/gmid.py summary from the tables in build/gmid. "
        "Do not edit by hand. -->",
        "",
        "# gm/ID tables",
        "",
        "We size every device in the VCO from sweeps of the kit's continuous models in "
        "ngspice. Each device is a single finger of W = 5 um with its junction areas and "
        "perimeters, its source and bulk on their rails, and |VGS| swept from 0 to 1.8 V "
        "in 10 mV steps at |VDS| = 0.9 V and 0.3 V. The full tables are in build/gmid and "
        "are read through `sizing.gmid.lookup`.",
        "",
        "| Corner | FET models | Resistors and caps | Temperature |",
        "|---|---|---|---|",
    ]
    for corner, (fet, res_cap, _, temperature) in CORNERS.items():
        lines.append(f"| {corner} | {fet} | {res_cap} | {temperature} C |")
    lines += [
        "",
        "Note that gm and gds are the small-signal values of the intrinsic device, so the "
        "diffusion resistance outside it is not in them. The model's cgg output holds only "
        "the intrinsic charge, so the gate-source, gate-drain and gate-bulk overlap "
        "capacitances are added to it before fT = gm / (2 pi cgg) is taken.",
        "",
        "## Lookup range",
        "",
        "The lookup reads each length on the branch that ends at |VGS| = 1.8 V and over "
        "which gm/ID falls with VGS, and it refuses a gm/ID outside that branch. The range "
        "at |VDS| = 0.9 V is given below.",
        "",
        "| Device | L (um) | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    humps = []
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            ranges = []
            for corner in CORNERS:
                table = load(device, corner, 0.9)
                curve = table.curve(length)
                ranges.append(f"{curve['gm_id'][-1]:.2f} to {curve['gm_id'][0]:.1f}")
                rows = np.isclose(table.columns["l_um"], length, rtol=0, atol=1e-6)
                peak = table.columns["gm_id"][rows].max()
                if peak - curve["gm_id"][0] > 0.1:
                    humps.append(f"{device} at L = {length:g} um and {corner} "
                                 f"({peak:.1f} at |VGS| = "
                                 f"{table.columns['vgs'][rows][np.argmax(table.columns['gm_id'][rows])]:.2f} V)")
            lines.append(f"| {device} | {length:g} | " + " | ".join(ranges) + " |")
    if humps:
        lines += ["", "A hump below threshold raises gm/ID again at lower VGS, above the "
                  "branch's own peak, in these sweeps:", ""]
        lines += [f"- {hump}" for hump in humps]
        lines += ["", "The lookup leaves those higher values out, so a gm/ID is never "
                  "answered from the hump."]
    lines += [
        "",
        "## Design points",
        "",
        "The points below are at |VDS| = 0.9 V. A dash marks a gm/ID outside the lookup range.",
    ]
    for device, (_, lengths) in DEVICES.items():
        lines += ["", f"### {device}", "",
                  "| Corner | L (um) | gm/ID (1/V) | ID/W (uA/um) | VGS (V) | fT (GHz) | gm/gds |",
                  "|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            for length in sorted({lengths[0], 1.0}):
                for gm_id in SUMMARY_GMID:
                    point = summary_point(device, corner, length, gm_id)
                    if point is None:
                        lines.append(f"| {corner} | {length:g} | {gm_id} | - | - | - | - |")
                        continue
                    density, vgs, ft, gain = point
                    lines.append(f"| {corner} | {length:g} | {gm_id} | {density * 1e6:.3g} | "
                                 f"{vgs:.3f} | {ft / 1e9:.3g} | {gain:.3g} |")

    # thresholds
    lines += ["", "## Thresholds", "",
              "The threshold is the model's own at |VGS| = 0 and |VDS| = 0.9 V, in volts.", "",
              "| Device | L (um) | " + " | ".join(CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            values = []
            for corner in CORNERS:
                table = load(device, corner, 0.9)
                rows = np.isclose(table.columns["l_um"], length, rtol=0, atol=1e-6)
                first = np.argmin(table.columns["vgs"][rows])
                values.append(f"{table.columns['vth'][rows][first]:.3f}")
            lines.append(f"| {device} | {length:g} | " + " | ".join(values) + " |")

    # triode
    lines += ["", "## Triode conductance of the LVT PMOS", "",
              f"The control devices are {TRIODE_DEVICE} with the source and the well at "
              f"{TRIODE_SOURCE:g} V. The overdrive is |VGS| - |VT|, where VT is the model's "
              "threshold at VDS = 0, so the three drain voltages share the gate voltage. "
              "gds is the small-signal drain conductance per W/L, in uS.", "",
              "| Corner | L (um) | VT (V) | Overdrive (mV) | gds at 0 mV | gds at 50 mV | "
              "gds at 100 mV |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        columns = read_csv(triode_path(corner), TRIODE_COLUMNS)
        for length in TRIODE_LENGTHS:
            rows = np.isclose(columns["l_um"], length, rtol=0, atol=1e-6)
            vt = columns["vt"][rows][0]
            for vov in SUMMARY_VOV:
                values = [triode_gds(corner, length, vov, vds) * 1e6 for vds in TRIODE_VDS]
                lines.append(f"| {corner} | {length:g} | {vt:.3f} | {vov * 1000:.0f} | "
                             + " | ".join(f"{value:.3g}" for value in values) + " |")

    # replica
    lines += ["", "## Replica VSG", "",
              f"A diode-connected {TRIODE_DEVICE} at L = {REPLICA_L:g} um, with the source and "
              f"the well at {TRIODE_SOURCE:g} V, gives this |VSG| in volts against the current "
              "per um of W/L.", "",
              "| Corner | " + " | ".join(f"{density:g} uA" for density in REPLICA_DENSITIES) + " |",
              "|---|" + "---|" * len(REPLICA_DENSITIES)]
    for corner in CORNERS:
        values = read_csv(replica_path(corner), REPLICA_COLUMNS)["vsg"]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3f}" for value in values) + " |")

    # pelgrom
    records = pelgrom()
    seed = int(records[0]["seed"])
    samples = int(records[0]["samples"])
    lines += [
        "", "## Threshold mismatch", "",
        "In the continuous models the mismatch of these four devices is a single term in "
        "each subcircuit's delvto, a Gaussian draw scaled by mismatch_factor and switched "
        "on by MC_MM_SWITCH, and divided by the root of the device area. The oxide and "
        "mobility terms are commented out in the kit. The mismatch.corner files of the "
        "older binned models are not read by these devices, since the corner files "
        "include only the special_nfet_01v8 and special_pfet_01v8_hvt ones.",
        "",
        f"We ran one operating point at {MISMATCH_CORNER} with MC_MM_SWITCH=1, "
        f"mismatch_factor=1 and `.option seed={seed}`, holding {samples} instances of each "
        "size. Every instance draws its own term when its subcircuit is expanded. Each "
        f"instance is diode-connected at |VGS| = |VDS| = {MISMATCH_BIAS:g} V, and its "
        "threshold is the model's own. sigma VT is the sample deviation of one device, and "
        "A_VT = sigma VT sqrt(W L). The difference within a pair has sqrt(2) times that "
        "sigma. The kit "
        "constant is the matching constant in the model's global parameters. Only the "
        "nfet_01v8 subcircuit multiplies its draw by further geometry factors.",
        "",
        "| Device | W (um) | L (um) | Samples | Seed | Mean VT (V) | sigma VT (mV) | "
        "A_VT (mV um) | Kit constant (mV um) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        lines.append(f"| {record['device']} | {record['w_um']:g} | {record['l_um']:g} | "
                     f"{int(record['samples'])} | {int(record['seed'])} | "
                     f"{record['mean_vt']:.3f} | {record['sigma_vt_mv']:.2f} | "
                     f"{record['a_vt_mv_um']:.2f} | {record['kit_constant_mv']:.2f} |")
    standard_error = 100 / math.sqrt(2 * (samples - 1))
    lines += ["", f"With {samples} samples the standard error of each sigma is about "
              f"{standard_error:.0f}%."]

    SUMMARY_PATH.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY_PATH.write_text("\n".join(lines) + "\n")
    print(f"wrote {SUMMARY_PATH}")


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 devices")
    parser.add_argument("command", choices=["build", "summary"])
    arguments = parser.parse_args()
    if arguments.command == "build":
        build()
    else:
        summary()


if __name__ == "__main__":
    main()
