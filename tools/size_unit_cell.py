#!/usr/bin/env python3
# =============================================================================
# size_unit_cell.py   Feasibility sizing of the unit current cell
# =============================================================================
"""Size the unit cell as a feasibility problem F_i >= C_i.

The score is the normalised violation of the paper on topology-based
understanding and sizing of AMS circuits (TopoSizing, Section IV,
Optimization Formulation):

    r_i = phi_i * (F_i - C_i) / max(|F_i|, |C_i|),   phi_i = +1 (min) or -1 (max)
    FoM = sum_i min(0, r_i),                          feasible when FoM = 0

The search starts from a Latin-hypercube sample and refines inside a trust
region around the best point (Section III of the same paper), with the
matched switch pair tied to one width and length.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import qmc

ROOT = Path(__file__).resolve().parent.parent
SAMPLES_CSV = ROOT / "tools" / "size_unit_cell_samples.csv"
DEFAULT_RUN_ROOT = ROOT / "build" / "size_unit_cell"


# =============================================================================
# Targets
# =============================================================================

UNIT_CURRENT_8MA = 31.37e-6
UNIT_CURRENT_2MA = 7.84e-6
REFERENCE_CELLS_8MA = 4
REFERENCE_CELLS_2MA = 16
VSUM_REF = 0.375
VSUM_HIGH = 0.42             # top of the vsum_ref row, worst for the switch

A_VT_MV_UM = 3.9
A_BETA_PCT_UM = 0.5

# Copy-error case
# sum and the reference leg are both regulated to vsum_ref, so they differ by
# the input offsets of the boost amplifier (hv PMOS pair) and of the vbn
# amplifier (lv PMOS pair). VT coefficients from the kit's MOS mismatch
# library, pair sizes from cells/boost_ota.spice and cells/bias_generator.spice.
OFFSET_PAIRS = (
    # (A_VT in mV um, W in um, L in um)
    (4.5, 4.0, 1.0),    # boost amplifier input pair, sg13_hv_pmos
    (2.2, 4.0, 1.0),    # vbn amplifier input pair, sg13_lv_pmos
)


def offset_span_v(pairs=OFFSET_PAIRS, sigmas=3.0):
    """Three sigma of the difference between sum and the reference leg's drain."""
    variance = sum(2.0 * (a_vt / math.sqrt(w * l)) ** 2 for a_vt, w, l in pairs)
    return sigmas * math.sqrt(variance) * 1e-3


VSUM_LOW_COPY = VSUM_REF - offset_span_v()
VSUM_HIGH_COPY = VSUM_REF + offset_span_v()

CORNERS = {
    "typ":  {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27,  "vdd": 1.20},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -40, "vdd": 1.08},
}


# =============================================================================
# Tied parameters
# =============================================================================

@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    grid: float

    def from_unit(self, u):
        # Log scale, because both widths and lengths span a decade or more.
        value = math.exp(math.log(self.low) + u * (math.log(self.high) - math.log(self.low)))
        return round(round(value / self.grid) * self.grid, 6)


# One group per matched set. Both switches share one width and length.
PARAMETER_GROUPS = {
    "switch": (Parameter("switch_w_um", 1.0, 12.0, 0.01),
               Parameter("switch_l_um", 0.13, 0.40, 0.01)),
    "source": (Parameter("source_w_um", 2.0, 40.0, 0.01),
               Parameter("source_l_um", 1.0, 12.0, 0.01)),
}

DEVICE_GROUPS = {
    "xswitch_sum":  "switch",
    "xswitch_dump": "switch",
    "xsource":      "source",
}


def ordered_parameters(groups):
    """Parameters sorted by name, so the declaration order never changes a sample."""
    return sorted((p for group in groups.values() for p in group), key=lambda p: p.name)


def sizes_from_unit(unit_point, groups):
    parameters = ordered_parameters(groups)
    if len(unit_point) != len(parameters):
        raise ValueError(f"point has {len(unit_point)} coordinates, expected {len(parameters)}")
    return {p.name: p.from_unit(float(u)) for p, u in zip(parameters, unit_point)}


# One finger a device keeps the drawn array at three transistors a cell, which
# sets the simulation time of every bench on the extracted array.
FINGERS = 1


def device_sizes(sizes, device_groups=DEVICE_GROUPS):
    """Width, length and fingers of every device, taken from its group."""
    devices = {}
    for device, group in device_groups.items():
        devices[device] = (sizes[f"{group}_w_um"], sizes[f"{group}_l_um"], FINGERS)
    return devices


# =============================================================================
# Constraints and score
# =============================================================================

@dataclass(frozen=True)
class Constraint:
    figure: str
    bound: float
    sense: str          # "max": F <= C, "min": F >= C
    reason: str


# Bounds and their reasons
CONSTRAINTS = (
    # The copy error is a gain error common to every cell. At three sigma of the two
    # amplifiers' offsets it takes half of the 1 % systematic full-scale budget.
    Constraint("current_error_8ma_pct", 0.5,  "max",
               "copy with sum three sigma of amplifier offset from the reference leg, 8 mA range"),
    Constraint("current_error_2ma_pct", 0.5,  "max",
               "as on the 8 mA range"),
    Constraint("source_vdsat_v",        0.20, "max",
               "headroom budget on the 8 mA range, worst of typical and slow"),
    Constraint("switch_vds_mv",         50.0, "max",
               "switch in triode at the slow corner with sum at 0.42 V and gate at vdd"),
    Constraint("common_headroom_v",     0.10, "min",
               "common node above source VDSAT at the slow corner, 100 mV margin on a saturated device"),
    Constraint("sigma_2ma_pct",         1.15, "max",
               "random matching budget, 6 sigma DNL and 8 sigma INL"),
    Constraint("sum_capacitance_ff",    3.0,  "max",
               "255 cells on sum stay below 0.8 pF before wiring"),
    Constraint("source_area_um2",       60.0, "max",
               "gate charge on vbn and sum, planned near 46 um2"),
)


def normalised_score(value, bound, sense):
    """r = phi (F - C) / max(|F|, |C|), positive when met, negative when violated."""
    if sense not in ("max", "min"):
        raise ValueError(f"unknown constraint sense {sense!r}")
    if not (math.isfinite(value) and math.isfinite(bound)):
        raise ValueError(f"non-finite figure {value!r} or bound {bound!r}")
    scale = max(abs(value), abs(bound))
    if scale == 0.0:
        return 0.0
    phi = 1.0 if sense == "min" else -1.0
    return phi * (value - bound) / scale


def score(figures, constraints=CONSTRAINTS):
    """FoM = sum of min(0, r_i) and the smallest r_i (the margin of a feasible point)."""
    scores = {}
    for c in constraints:
        if c.figure not in figures:
            raise KeyError(f"figure {c.figure} missing for scoring")
        scores[(c.figure, c.sense)] = normalised_score(figures[c.figure], c.bound, c.sense)
    fom = sum(min(0.0, r) for r in scores.values())
    margin = min(scores.values())
    return fom, margin, scores


def worst_magnitude(*values):
    return max(abs(v) for v in values)


def derive_figures(raw, sizes):
    """Constraint figures from the figures printed by the two decks."""
    sigma_vt = raw["source_gm_over_id_2ma"] * A_VT_MV_UM * 1e-3 * 100.0
    sigma = math.hypot(sigma_vt, A_BETA_PCT_UM) / math.sqrt(sizes["source_w_um"] * sizes["source_l_um"])
    return {
        "current_error_8ma_pct": worst_magnitude(raw["error_8ma_low_pct"], raw["error_8ma_high_pct"]),
        "current_error_2ma_pct": worst_magnitude(raw["error_2ma_low_pct"], raw["error_2ma_high_pct"]),
        "source_vdsat_v":        max(raw["source_vdsat_v"], raw["slow_source_vdsat_v"]),
        "switch_vds_mv":         raw["slow_switch_vds_mv"],
        "common_headroom_v":     raw["slow_common_v"] - raw["slow_source_vdsat_v"],
        "sigma_2ma_pct":         sigma,
        "sum_capacitance_ff":    raw["sum_capacitance_off_ff"],
        "source_area_um2":       sizes["source_w_um"] * sizes["source_l_um"],
    }


# =============================================================================
# Decks
# =============================================================================

TYPICAL_FIGURES = (
    "error_8ma_low_pct", "error_8ma_high_pct", "error_2ma_low_pct", "error_2ma_high_pct",
    "source_vdsat_v", "source_gm_over_id_2ma", "vbn_8ma_v", "vbn_2ma_v",
    "sum_capacitance_off_ff", "sum_capacitance_on_ff",
)
SLOW_FIGURES = ("switch_vds_mv", "common_v", "source_vdsat_v", "vbn_8ma_v")


def cell_netlist(devices):
    lines = [".subckt unit_cell sum dmp sw swb vbn vss"]
    terminals = {
        "xsource":      "common vbn vss vss",
        "xswitch_sum":  "sum sw common vss",
        "xswitch_dump": "dmp swb common vss",
    }
    for device in sorted(devices):
        width, length, fingers = devices[device]
        lines.append(f"{device} {terminals[device]} sg13_lv_nmos w={width:.2f}u l={length:.2f}u ng={fingers}")
    lines.append(".ends unit_cell")
    return "\n".join(lines)


def model_header(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {settings['mos']}",
        f".lib {models}/cornerRES.lib {settings['res']}",
        f".lib {models}/cornerCAP.lib {settings['cap']}",
        f".temp {settings['temp']}",
    ])


def reference_leg(label, cells, current, vdd_node="vdd"):
    """Reference copies with switches on, held at vsum_ref by a bounded loop on vbn."""
    lines = [
        f"iref_{label} 0 sumref_{label} dc {cells * current:.6e}",
        f"vdmpref_{label} dmpref_{label} 0 {VSUM_REF}",
    ]
    for k in range(cells):
        lines.append(f"xref_{label}_{k} sumref_{label} dmpref_{label} {vdd_node} 0 vbn_{label} 0 unit_cell")
    # The tanh limit keeps the loop out of a false operating point with vbn far beyond the supply.
    lines.append(f"bvbn_{label} vbn_{label} 0 v = 0.25 + 0.5*(1 + tanh(2000*(v(sumref_{label}) - {VSUM_REF})))")
    lines.append(f".nodeset v(sumref_{label})={VSUM_REF} v(vbn_{label})=0.45")
    return lines


def copy_cell(name, label, vsum):
    return [
        f"vsum_{name} sum_{name} 0 {vsum}",
        f"vdmp_{name} dmp_{name} 0 {vsum}",
        f"x{name} sum_{name} dmp_{name} vdd 0 vbn_{label} 0 unit_cell",
    ]


def typical_deck(devices):
    body = [
        "* unit cell sizing, typical corner",
        model_header("typ"),
        cell_netlist(devices),
        f"vdd vdd 0 {CORNERS['typ']['vdd']}",
    ]
    body += reference_leg("8ma", REFERENCE_CELLS_8MA, UNIT_CURRENT_8MA)
    body += reference_leg("2ma", REFERENCE_CELLS_2MA, UNIT_CURRENT_2MA)
    for label in ("8ma", "2ma"):
        body += copy_cell(f"copy_{label}_low", label, VSUM_LOW_COPY)
        body += copy_cell(f"copy_{label}_high", label, VSUM_HIGH_COPY)
    body += [
        f"vac_off sum_off 0 dc {VSUM_HIGH} ac 1",
        f"vdmp_off dmp_off 0 {VSUM_HIGH}",
        "xcap_off sum_off dmp_off 0 vdd vbn_8ma 0 unit_cell",
        f"vac_on sum_on 0 dc {VSUM_HIGH} ac 1",
        f"vdmp_on dmp_on 0 {VSUM_HIGH}",
        "xcap_on sum_on dmp_on vdd 0 vbn_8ma 0 unit_cell",
        ".options method=gear reltol=1e-4",
        ".control",
        "op",
    ]
    for label, unit in (("8ma", UNIT_CURRENT_8MA), ("2ma", UNIT_CURRENT_2MA)):
        for tag in ("low", "high"):
            body.append(f"let error_{label}_{tag}_pct = 100*(-i(vsum_copy_{label}_{tag})/{unit:.6e} - 1)")
        body.append(f"let vbn_{label}_v = v(vbn_{label})")
    source = "n.xcopy_8ma_high.xsource.nsg13_lv_nmos"
    source_2ma = "n.xcopy_2ma_high.xsource.nsg13_lv_nmos"
    body += [
        f"let source_vdsat_v = @{source}[vdss]",
        f"let source_gm_over_id_2ma = @{source_2ma}[gm]/@{source_2ma}[ids]",
    ]
    # Print the operating-point figures first, because the ac run replaces the current plot.
    body += [f'echo "{name} = $&{name}"' for name in TYPICAL_FIGURES if "capacitance" not in name]
    body += [
        "ac lin 1 10meg 10meg",
        "let sum_capacitance_off_ff = 1e15*(-imag(i(vac_off))/(2*pi*1e7))",
        "let sum_capacitance_on_ff = 1e15*(-imag(i(vac_on))/(2*pi*1e7))",
    ]
    body += [f'echo "{name} = $&{name}"' for name in TYPICAL_FIGURES if "capacitance" in name]
    body += ['echo "deck_complete = 1"', ".endc", ".end"]
    return "\n".join(body) + "\n"


def slow_deck(devices):
    body = [
        "* unit cell sizing, slow corner",
        model_header("slow"),
        cell_netlist(devices),
        f"vdd vdd 0 {CORNERS['slow']['vdd']}",
    ]
    body += reference_leg("8ma", REFERENCE_CELLS_8MA, UNIT_CURRENT_8MA)
    body += copy_cell("copy_8ma_400", "8ma", VSUM_HIGH)
    source = "n.xcopy_8ma_400.xsource.nsg13_lv_nmos"
    body += [
        ".options method=gear reltol=1e-4",
        ".control",
        "op",
        "let switch_vds_mv = 1000*(v(sum_copy_8ma_400) - v(xcopy_8ma_400.common))",
        "let common_v = v(xcopy_8ma_400.common)",
        f"let source_vdsat_v = @{source}[vdss]",
        "let vbn_8ma_v = v(vbn_8ma)",
    ]
    body += [f'echo "{name} = $&{name}"' for name in SLOW_FIGURES]
    body += ['echo "deck_complete = 1"', ".endc", ".end"]
    return "\n".join(body) + "\n"


# =============================================================================
# Simulation and result parsing
# =============================================================================

class ResultError(RuntimeError):
    """An ngspice result that is missing, cut short or unreadable."""


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_results(path, expected):
    """Read `name = number` lines. Every expected name must be present and finite."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: result file missing")
    figures = {}
    complete = False
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name == "deck_complete":
            complete = True
            continue
        if name not in expected:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise ResultError(f"{path}: {name} is not a number ({text!r})") from error
        if not math.isfinite(value):
            raise ResultError(f"{path}: {name} is not finite ({text!r})")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ResultError(f"{path}: missing figures {', '.join(missing)}")
    if not complete:
        raise ResultError(f"{path}: deck did not run to its end")
    return figures


def prepare_run_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_ngspice(deck_text, folder, name):
    """Run one deck in its own folder and return the path of its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as output:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT, timeout=300)
    if completed.returncode != 0:
        raise ResultError(f"{log}: ngspice exited with {completed.returncode}")
    return log


def simulate(sizes, folder):
    devices = device_sizes(sizes)
    typical = parse_results(run_ngspice(typical_deck(devices), folder, "typical"), TYPICAL_FIGURES)
    slow = parse_results(run_ngspice(slow_deck(devices), folder, "slow"), SLOW_FIGURES)
    raw = dict(typical)
    raw.update({f"slow_{name}": value for name, value in slow.items()})
    return raw


# =============================================================================
# Search
# =============================================================================

@dataclass
class Sample:
    index: int
    phase: str
    unit_point: np.ndarray
    sizes: dict
    raw: dict
    figures: dict
    fom: float
    margin: float

    @property
    def feasible(self):
        return self.fom == 0.0

    @property
    def key(self):
        # Feasibility first, then the largest worst-case margin.
        return (self.fom, self.margin)


def latin_hypercube(count, dimensions, seed, low=None, high=None):
    points = qmc.LatinHypercube(d=dimensions, seed=seed).random(count)
    if low is not None:
        points = qmc.scale(points, low, high)
    return points


def search(evaluate_batch, groups, constraints, seed=1, initial=16, budget=64, batch=4,
           radius=0.15, radius_min=0.02, radius_max=0.4, grow=1.5, shrink=0.5, patience=3):
    """Latin hypercube, then trust-region refinement around the best sample.

    evaluate_batch(list of sizes) returns a list of (raw, figures) pairs.
    Every limit is a sample count.
    """
    dimensions = len(ordered_parameters(groups))
    samples = []
    rng = np.random.default_rng(seed)

    def run(points, phase):
        sizes_list = [sizes_from_unit(p, groups) for p in points]
        results = evaluate_batch(sizes_list)
        for point, sizes, (raw, figures) in zip(points, sizes_list, results):
            fom, margin, _ = score(figures, constraints)
            samples.append(Sample(len(samples), phase, np.asarray(point), sizes, raw, figures, fom, margin))

    run(latin_hypercube(initial, dimensions, seed), "initial")
    best = max(samples, key=lambda s: s.key)
    stalled = 0

    while len(samples) < budget:
        count = min(batch, budget - len(samples))
        low = np.clip(best.unit_point - radius, 0.0, 1.0)
        high = np.clip(best.unit_point + radius, 0.0, 1.0)
        step_seed = int(rng.integers(0, 2**31 - 1))
        run(latin_hypercube(count, dimensions, step_seed, low, high), "trust_region")

        candidate = max(samples[-count:], key=lambda s: s.key)
        if candidate.key > best.key:
            best = candidate
            radius = min(grow * radius, radius_max)
            stalled = 0
        else:
            radius = max(shrink * radius, radius_min)
            stalled += 1
        # Reopen the region after a long stall, since the paper's redirection step has no stand-in here.
        if stalled >= patience and radius == radius_min:
            radius = 0.15
            stalled = 0

    return samples, best


def first_feasible(samples):
    for sample in samples:
        if sample.feasible:
            return sample.index + 1
    return None


# =============================================================================
# Records
# =============================================================================

RAW_COLUMNS = tuple(TYPICAL_FIGURES) + tuple(f"slow_{name}" for name in SLOW_FIGURES)


def write_samples(samples, path, groups, constraints):
    parameters = [p.name for p in ordered_parameters(groups)]
    figures = [c.figure for c in constraints]
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tools/size_unit_cell.py, every ngspice sample of one run\n")
        writer = csv.writer(handle)
        writer.writerow(["sample", "phase"] + parameters + list(RAW_COLUMNS) + figures + ["fom", "margin", "feasible"])
        for s in samples:
            writer.writerow([s.index + 1, s.phase]
                            + [f"{s.sizes[name]:.2f}" for name in parameters]
                            + [f"{s.raw[name]:.6g}" for name in RAW_COLUMNS]
                            + [f"{s.figures[name]:.6g}" for name in figures]
                            + [f"{s.fom:.6g}", f"{s.margin:.6g}", int(s.feasible)])


def report(best, samples, constraints):
    print(f"samples: {len(samples)} ngspice samples, 2 decks each")
    count = first_feasible(samples)
    print("first feasible: " + (f"sample {count}" if count else "none"))
    print(f"chosen: sample {best.index + 1}, FoM {best.fom:.4g}, margin {best.margin:.4g}")
    for name, value in best.sizes.items():
        print(f"  {name:<24} {value:8.2f}")
    for c in constraints:
        relation = "<=" if c.sense == "max" else ">="
        print(f"  {c.figure:<24} {best.figures[c.figure]:10.4g}  {relation} {c.bound:g}")
    for name in RAW_COLUMNS:
        print(f"  {name:<24} {best.raw[name]:10.4g}")


# =============================================================================
# Main
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-root", type=Path, default=DEFAULT_RUN_ROOT)
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--initial", type=int, default=16)
    parser.add_argument("--budget", type=int, default=96)
    parser.add_argument("--samples-csv", type=Path, default=SAMPLES_CSV)
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
    folders = [prepare_run_folder(arguments.run_root / f"w{k}") for k in range(arguments.workers)]

    def evaluate_batch(sizes_list):
        def one(job):
            position, sizes = job
            raw = simulate(sizes, folders[position % len(folders)])
            return raw, derive_figures(raw, sizes)
        # One worker per run folder, so jobs sharing a folder are run in turn.
        results = [None] * len(sizes_list)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders)) as pool:
            for start in range(0, len(sizes_list), len(folders)):
                jobs = list(enumerate(sizes_list))[start:start + len(folders)]
                for (position, _), result in zip(jobs, pool.map(one, jobs)):
                    results[position] = result
        return results

    samples, best = search(evaluate_batch, PARAMETER_GROUPS, CONSTRAINTS, seed=arguments.seed,
                           initial=arguments.initial, budget=arguments.budget)
    write_samples(samples, arguments.samples_csv, PARAMETER_GROUPS, CONSTRAINTS)
    report(best, samples, CONSTRAINTS)
    return 0 if best.feasible else 1


if __name__ == "__main__":
    sys.exit(main())
