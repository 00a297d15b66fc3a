"""Block simulations that give the loop model its parameters at one corner and sample."""

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from model import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
FS_V = loop.FS_V
# the comparators' references, lowest threshold first, as quant1 and quant2 wire them
STAGE1_REFS = [("t1m7", "t1p7"), ("t1m5", "t1p5"), ("t1m3", "t1p3"), ("t1m1", "t1p1"),
               ("t1p1", "t1m1"), ("t1p3", "t1m3"), ("t1p5", "t1m5"), ("t1p7", "t1m7")]
STAGE2_REFS = [(p.replace("t1", "t2"), n.replace("t1", "t2")) for p, n in STAGE1_REFS]
TAPS = ["t1m7", "t1m5", "t1m3", "t1m1", "t1p1", "t1p3", "t1p5", "t1p7",
        "t2m7", "t2m5", "t2m3", "t2m1", "t2p1", "t2p3", "t2p5", "t2p7"]
# capacitor groups of the product files: file, instance-name pattern
GROUPS = {
    "ci1": ("spice/int1.spice", r"xci[pn](\d+)"),
    "dac1": ("spice/int1.spice", r"xcs[pn](\d+)"),
    "ci2": ("spice/int2.spice", r"xci[pn]()"),
    "dac2": ("spice/int2.spice", r"xcs[pn](\d+)"),
    "cx": ("spice/quant1.spice", r"xcx[pn](\d+)"),
    "cv": ("spice/quant1.spice", r"xcv[pn](\d+)"),
}
# x2 is held at half scale, so its model value is twice its differential voltage in FS
STAGE2_SCALE = 2.0
SEARCH_STEPS = 8
SEARCH_HALF_WIDTH_V = 0.04
NOISE_BAND_HZ = (1.0, 1e11)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block simulation failed or left a figure out."""


# product files

def _value(text):
    text = text.strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    if match is None:
        raise BlockError(f"not a value: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitor_units(root=ROOT):
    """Every cap_cmim unit of each group with its side, index and size, from the product files."""
    units = {}
    for group, (path, pattern) in GROUPS.items():
        found = []
        for line in (pathlib.Path(root) / path).read_text().splitlines():
            fields = line.split()
            if len(fields) < 4 or fields[3].lower() != "cap_cmim":
                continue
            match = re.fullmatch(pattern, fields[0], re.IGNORECASE)
            if match is None:
                continue
            size = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if set(size) - {"w", "l", "m"} or size.get("m", "1") != "1":
                raise BlockError(f"{path}: {fields[0]} is not a plain unit: {line.strip()}")
            side = fields[0][3].lower()
            found.append({"name": fields[0].lower(), "side": side,
                          "index": int(match.group(1) or 0),
                          "w": _value(size["w"]), "l": _value(size["l"])})
        if not found:
            raise BlockError(f"{path}: no {group} units")
        units[group] = found
    return units


# decks

def _head(title, header, netlist, levels=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in levels]
    return lines


def capacitor_deck(units, header, netlist):
    """Each unit on its own source, so that every instance draws its own mismatch."""
    lines = _head("model blocks: capacitor units", header, netlist)
    names = []
    for group, found in units.items():
        for unit in found:
            name = f"{group}_{unit['side']}{unit['index']}"
            names.append(name)
            lines.append(f"v{name} n{name} 0 dc 0 ac 1")
            lines.append(f"x{name} n{name} 0 cap_cmim w={unit['w']:.4g} l={unit['l']:.4g}")
    lines += [".control", "set num_threads=1", "set numdgt=10", "ac lin 1 1meg 1meg"]
    for name in names:
        lines.append(f"let c_{name} = abs(imag(i(v{name})))/(2*pi*1e6)")
        lines.append(f"print c_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _supplies():
    return ["vsup vdd 0 {vdd}",
            "vrp vrp_src 0 0.8", "rrp vrp_src vrefp 10",
            "vrn vrn_src 0 0.4", "rrn vrn_src vrefn 10"]


def comparator_deck(header, netlist):
    """The ladder with its sixteen comparators, each searched for its trip point on its own input.

    Every trial is one track, strobe and latch from a fresh start, and the code is read
    after the latch. All sixteen inputs move together, each after its own decision.
    """
    lines = _head("model blocks: ladder taps and comparator trip points", header, netlist)
    lines += _supplies()
    lines.append("xlad vrefp vrefn vcm " + " ".join(TAPS) + " 0 ladder")
    # the track switches open 0.5 ns before the strobe, as trk1 does around l1
    lines.append("vclk sclk 0 pulse(0 {vdd} 2n 0.2n 0.2n 3n 50n)")
    lines.append("rclk sclk clk 50")
    lines.append("vtrk strk 0 pulse({vdd} 0 1.5n 0.2n 0.2n 5.5n 50n)")
    lines.append("rtrk strk trk 50")
    lines.append("vtrkb strkb 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 5.5n 50n)")
    lines.append("rtrkb strkb trkb 50")
    for k, (refp, refn) in enumerate(STAGE1_REFS + STAGE2_REFS):
        lines.append(f"vip{k} sip{k} 0 0.6")
        lines.append(f"vin{k} sin{k} 0 0.6")
        lines.append(f"rip{k} sip{k} ip{k} 100")
        lines.append(f"rin{k} sin{k} in{k} 100")
        lines.append(f"xcmp{k} ip{k} in{k} {refp} {refn} clk q{k} qb{k} trk trkb vdd 0 cmp")
        lines.append(f"xlq{k} q{k} 0 cparasitic C=100f")
        lines.append(f"xlqb{k} qb{k} 0 cparasitic C=100f")
    # A gmin of 1e-9 S is 0.1 uV across the 100 ohm inputs. Without it the operating point of
    # some mismatch samples failed at ff_cold, with the ladder's rppd iterates running wild.
    lines.append(".options method=gear reltol=1e-4 trtol=12 gmin=1e-9")
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines.append("let vrefp_v = v(vrefp)")
    lines.append("let vrefn_v = v(vrefn)")
    lines.append("print vrefp_v vrefn_v")
    for tap in TAPS:
        lines.append(f"let tap_{tap} = v({tap})")
        lines.append(f"print tap_{tap}")
    refs = STAGE1_REFS + STAGE2_REFS
    # the search vectors live in the constant plot, which destroy leaves alone
    for k, (refp, refn) in enumerate(refs):
        lines.append(f"let centre = v({refp}) - v({refn})")
        lines.append(f'set centre{k} = "$&centre"')
    lines.append("setplot const")
    for k in range(len(refs)):
        lines.append(f"let lo{k} = $centre{k} - {SEARCH_HALF_WIDTH_V}")
        lines.append(f"let hi{k} = $centre{k} + {SEARCH_HALF_WIDTH_V}")
    lines.append("let step = 0")
    lines.append(f"while step < {SEARCH_STEPS}")
    for k in range(len(refs)):
        lines.append(f"  let mid = (lo{k} + hi{k})/2")
        lines.append("  let vp = 0.6 + mid/2")
        lines.append("  let vn = 0.6 - mid/2")
        lines.append(f"  alter vip{k} dc = $&vp")
        lines.append(f"  alter vin{k} dc = $&vn")
    lines.append("  tran 50p 6n 0 0.5n")
    lines.append("  let vh = 0.5*v(vdd)[0]")
    lines.append("  let last = length(v(q0)) - 1")
    for k in range(len(refs)):
        lines.append(f"  let mid = (lo{k} + hi{k})/2")
        lines.append(f"  if v(q{k})[last] > vh")
        lines.append(f"    let hi{k} = mid")
        lines.append("  else")
        lines.append(f"    let lo{k} = mid")
        lines.append("  end")
    lines.append("  destroy all")
    lines.append("  let step = step + 1")
    lines.append("end")
    for k in range(len(refs)):
        lines.append(f"let trip{k} = (lo{k} + hi{k})/2")
        lines.append(f"let trip_{k} = trip{k}")
        lines.append(f"print trip_{k}")
        # a comparator that never flipped ends at an edge of its window
        lines.append(f"let edge{k} = (hi{k} - lo{k})")
        lines.append(f"let window_{k} = edge{k}")
        lines.append(f"print window_{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def alpha_deck(header, netlist):
    """q1 over x1 with the island floating in p1 and the comparators tracking, at 10 MHz."""
    lines = _head("model blocks: q1 attenuation", header, netlist, ["spice/dacsel.spice", "spice/quant1.spice"])
    lines += _supplies()
    lines.append("xlad vrefp vrefn vcm " + " ".join(TAPS) + " 0 ladder")
    for node, level in (("p1", "{vdd}"), ("p1b", "0"), ("p2", "0"), ("p2b", "{vdd}"), ("p2d", "0"),
                        ("p2db", "{vdd}"), ("l1", "0"), ("trk1", "{vdd}"), ("trk1b", "0")):
        lines.append(f"v{node} {node} 0 {level}")
    for k in range(8):
        high = "{vdd}" if k < 4 else "0"
        low = "0" if k < 4 else "{vdd}"
        lines.append(f"vd2_{k} d2_{k} 0 {high}")
        lines.append(f"vd2b_{k} d2b_{k} 0 {low}")
    lines.append("vx1p x1p 0 dc 0.6 ac 0.5")
    lines.append("vx1n x1n 0 dc 0.6 ac 0.5 180")
    # The floating island needs a DC level for the operating point. 10 Mohm is 0.04% of
    # the island's impedance at 10 MHz.
    lines.append("rq1p q1p vcm 10meg")
    lines.append("rq1n q1n vcm 10meg")
    lines.append("xq1 q1p q1n x1p x1n " + " ".join(f"d2_{k}" for k in range(8)) + " "
                 + " ".join(f"d2b_{k}" for k in range(8)) + " "
                 + " ".join(f"d1_{k}" for k in range(8)) + " " + " ".join(f"d1b_{k}" for k in range(8))
                 + " " + " ".join(TAPS[:8]) + " vcm vrefp vrefn p1 p1b p2 p2b p2d p2db l1 trk1 trk1b vdd 0 quant1")
    lines += [".control", "set num_threads=1", "set numdgt=10", "ac lin 1 10meg 10meg",
              "let alpha = abs(v(q1p) - v(q1n))/abs(v(x1p) - v(x1n))",
              "print alpha", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, units):
    """Noise sampled on the stage-1 units through their top-plate switches, and an rppd check.

    ngspice has no periodic noise analysis, so the noise of this clocked circuit is an
    estimate from .noise on the p1 network alone. The ladder's rppd unit with a capacitor
    must give about kT/C, or the resistor model is silent and the figure is not trusted.
    KLU breaks .noise, so this deck keeps the default solver.
    """
    lines = _head("model blocks: sampled noise", header, netlist)
    lines.append("vsup vdd 0 {vdd}")
    lines.append("vicm vicm 0 dc 0.3 ac 1")
    # two top-plate switches in parallel, as int1 has them
    lines.append("xtpa tp vicm vdd 0 swn")
    lines.append("xtpb tp vicm vdd 0 swn")
    for unit in units["dac1"]:
        if unit["side"] == "p":
            lines.append(f"xcs{unit['index']} tp 0 cap_cmim w={unit['w']:.4g} l={unit['l']:.4g}")
    lines.append("vref rs 0 dc 0.6 ac 1")
    lines.append("xrl rn rs 0 rppd w=1e-6 l=5e-6 m=1 b=0")
    first = units["dac1"][0]
    lines.append(f"xcl rn 0 cap_cmim w={first['w']:.4g} l={first['l']:.4g}")
    lines += [".control", "set num_threads=1", "set numdgt=10",
              f"noise v(tp) vicm dec 20 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
              "setplot noise2", "let sampled = onoise_total^2", 'let sampled_v2 = sampled', 'print sampled_v2',
              "setplot noise1", "destroy all",
              f"noise v(rn) vref dec 20 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
              "setplot noise2", "let rppd = onoise_total^2", 'let rppd_v2 = rppd', 'print rppd_v2',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs and figures

def read_figures(text, names):
    """The named 'name = number' lines of an ngspice log; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"figure {name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise BlockError(f"figure {name} is not finite: {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("no figure for " + ", ".join(missing))
    return found


def run_deck(run_dir, name, text):
    run_dir = pathlib.Path(run_dir)
    (run_dir / f"{name}.sp").write_text(text)
    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (run_dir / f"{name}.log").read_text()
    lowered = log_text.lower()
    for sign in ("timestep too small", "simulation(s) aborted", "error:", "fatal"):
        if sign in lowered:
            raise BlockError(f"{name}: ngspice reports '{sign}', see {run_dir / (name + '.log')}")
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exit {result.returncode}, see {run_dir / (name + '.log')}")
    return log_text


def unit_names(units):
    return {group: [f"c_{group}_{unit['side']}{unit['index']}" for unit in found]
            for group, found in units.items()}


def build_params(units, figures, temp_c):
    """Model parameters from the figures of the block decks."""
    names = unit_names(units)

    def values(group, side):
        return np.array([figures[name] for name, unit in zip(names[group], units[group])
                         if unit["side"] == side])

    def by_index(group):
        # differential unit: both sides of the same index in parallel
        pairs = {}
        for name, unit in zip(names[group], units[group]):
            pairs.setdefault(unit["index"], []).append(figures[name])
        if any(len(pair) != 2 for pair in pairs.values()):
            raise BlockError(f"{group}: a unit lacks its other side")
        return np.array([sum(pairs[index]) / 2 for index in sorted(pairs)])

    ci1 = (values("ci1", "p").sum() + values("ci1", "n").sum()) / 2
    ci2 = (values("ci2", "p").sum() + values("ci2", "n").sum()) / 2
    cx = (values("cx", "p").sum() + values("cx", "n").sum()) / 2
    dac1 = by_index("dac1") / ci1
    dac2 = STAGE2_SCALE * by_index("dac2") / ci2
    cv = by_index("cv") / cx
    for group, array in (("dac1", dac1), ("dac2", dac2), ("cv", cv)):
        if len(array) != loop.COMPARATORS:
            raise BlockError(f"{group}: {len(array)} units where the thermometer code has {loop.COMPARATORS}")

    vref = (figures["vrefp_v"] - figures["vrefn_v"]) / FS_V
    alpha = figures["alpha"]
    if not 0.2 < alpha < 1.0:
        raise BlockError(f"alpha {alpha:.4f} is outside 0.2 to 1")
    trips = np.array([figures[f"trip_{k}"] for k in range(2 * loop.COMPARATORS)])
    windows = np.array([figures[f"window_{k}"] for k in range(2 * loop.COMPARATORS)])
    wide = windows.max()
    if wide > 2 * SEARCH_HALF_WIDTH_V / 2 ** (SEARCH_STEPS - 1):
        raise BlockError(f"a trip search did not narrow ({wide * 1e3:.3f} mV)")
    offsets = trips - tap_differences(figures)
    resolution = 2 * SEARCH_HALF_WIDTH_V / 2 ** SEARCH_STEPS
    if np.max(np.abs(offsets)) > SEARCH_HALF_WIDTH_V - resolution:
        raise BlockError(f"a comparator trips {np.max(np.abs(offsets)) * 1e3:.2f} mV off its tap, "
                         f"at the edge of the {SEARCH_HALF_WIDTH_V * 1e3:.0f} mV search")
    thresholds1 = trips[:loop.COMPARATORS] / (FS_V * alpha)
    thresholds2 = STAGE2_SCALE * trips[loop.COMPARATORS:] / FS_V

    # Sampled noise, per side, in p1 from .noise; p2 is taken as equal, because the OTA and
    # the DAC switches are not in the .noise deck.
    kt = 1.380649e-23 * (temp_c + 273.15)
    expected_rppd = kt / figures[names["dac1"][0]]
    if not 0.5 < figures["rppd_v2"] / expected_rppd < 2.0:
        raise BlockError(f"rppd noise {figures['rppd_v2']:.3g} V^2 against kT/C {expected_rppd:.3g} V^2")
    noise1 = math.sqrt(2 * 2 * figures["sampled_v2"]) / FS_V

    ota = {key: float(figures[key]) for key in OTA_FIGURES}
    params = loop.Params(dac1=dac1, cv=cv, dac2=dac2, vref=vref, thresholds1=thresholds1,
                         thresholds2=thresholds2, noise1=noise1, phase_ns=P2_NS, **ota)
    summary = {"ci1_f": ci1, "ci2_f": ci2, "cx_f": cx, "alpha": alpha, "vref_fs": vref,
               "a1": float(dac1.sum()), "g": float(dac2.sum()), "c": float(cv.sum()),
               "offsets1_mv": ((trips[:8] - tap_differences(figures)[:8]) * 1e3).tolist(),
               "offsets2_mv": ((trips[8:] - tap_differences(figures)[8:]) * 1e3).tolist(),
               "noise1_fs": noise1, "rppd_ratio": figures["rppd_v2"] / expected_rppd, **ota}
    return params, summary


def tap_differences(figures):
    refs = STAGE1_REFS + STAGE2_REFS
    return np.array([figures[f"tap_{p}"] - figures[f"tap_{n}"] for p, n in refs])


def params_json(params, summary):
    fields = {key: (np.asarray(value).tolist() if isinstance(value, np.ndarray) else value)
              for key, value in vars(params).items()}
    fields = {key: (None if isinstance(value, float) and math.isinf(value) else value)
              for key, value in fields.items()}
    return json.dumps({"params": fields, "blocks": summary}, indent=1)


def simulate_blocks(run_dir, header, netlist, temp_c):
    """Every block deck at this corner and sample; returns the model parameters."""
    units = capacitor_units()
    figures = {}
    text = run_deck(run_dir, "model_caps", capacitor_deck(units, header, netlist))
    figures.update(read_figures(text, unit_names_flat(units)))
    text = run_deck(run_dir, "model_cmp", comparator_deck(header, netlist))
    figures.update(read_figures(text, ["vrefp_v", "vrefn_v"] + [f"tap_{tap}" for tap in TAPS]
                                + [f"trip_{k}" for k in range(16)] + [f"window_{k}" for k in range(16)]))
    text = run_deck(run_dir, "model_alpha", alpha_deck(header, netlist))
    figures.update(read_figures(text, ["alpha"]))
    text = run_deck(run_dir, "model_noise", noise_deck(header, netlist, units))
    figures.update(read_figures(text, ["sampled_v2", "rppd_v2"]))
    (pathlib.Path(run_dir) / "model_ota.txt").unlink(missing_ok=True)
    run_deck(run_dir, "model_ota", ota_deck(header, netlist))
    try:
        table = measure.read_table(pathlib.Path(run_dir) / "model_ota.txt")
    except (OSError, ValueError) as error:
        raise BlockError(f"model_ota: {error}") from None
    figures.update(step_figures(table))
    return units, figures


def unit_names_flat(units):
    return [name for group in unit_names(units).values() for name in group]


# both integrators stepping in their own configuration

BIAS_NODES = ["n1", "n2", "nr", "su", "sp", "va", "vr", "pc"]
OTA_NODES = ["vbpc", "pcs"]
RESET_CLOCKS = 3
# stage-1 code of each clock after reset, as the latch delivers it 51 ns into the clock
# The two last clocks drive x1 and x2 into the OTAs' output limits.
STEP_CODES = [4, 5, 0, 0, 0, 0]
STOP_NS = (RESET_CLOCKS + len(STEP_CODES)) * 100 + 5
P2_CLOSE_NS = 53.0
P2_NS = 100.5 - P2_CLOSE_NS
OTA_FIGURES = ["gain1", "gain2", "tau1_ns", "tau2_ns", "slew1_fs_ns", "slew2_fs_ns", "swing1", "swing2"]
SETTLED_NS = 99.0
OTA_VECTORS = ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)", "v(xint.inp)", "v(xint.inn)",
               "v(xint2.inp)", "v(xint2.inn)"]


def _pulse(name, high, start_ns, width_ns):
    """A clock phase that rests at its level of the p2 state while the clock is stopped."""
    low, peak = ("{vdd}", "0") if high else ("0", "{vdd}")
    return [f"v{name} s{name} 0 pulse({low} {peak} {{tclk + {start_ns * 1e-9:.4g}}} 0.2n 0.2n {width_ns}n 100n)",
            f"r{name} s{name} {name} 50"]


def ota_deck(header, netlist):
    """int1 and int2 with the bias cell, the ladder and the DAC select, stepped by a code sequence.

    The first run starts the bias with the clock stopped. Every capacitor then starts with the
    charge it holds in operation, because the CMFB loops take ten clocks or more from zero.
    """
    lines = _head("model blocks: integrator steps", header, netlist,
                  ["spice/dacsel.spice", "spice/int1.spice", "spice/int2.spice"])
    lines.append(".options klu method=gear gmin=1e-9")
    lines.append(".param tclk=1u start_vicm={vdd/4} start_vbn1=0.33 start_vbn2=0.33")
    params = [f"start_{node}=0" for node in BIAS_NODES] + ["start_ib1=0", "start_ib2=0"]
    params += [f"start_{stage}_{node}=0" for stage in ("int", "int2") for node in OTA_NODES]
    lines.append(".param " + " ".join(params))
    lines += _supplies()
    lines += ["vip vip_src 0 0.6", "rip vip_src vinp 100", "vin vin_src 0 0.6", "rin vin_src vinn 100"]

    # phases: p2 closed while the clock is stopped, p1 2 to 51 ns, p2 53 to 100.5 ns
    lines += _pulse("p2", True, 0.5, 52.5) + _pulse("p2b", False, 0.5, 52.5)
    lines += _pulse("p2d", True, 1.0, 52.0) + _pulse("p2db", False, 1.0, 52.0)
    lines += _pulse("p1", False, 2.0, 49.0) + _pulse("p1b", True, 2.0, 49.0)
    lines += _pulse("p1d", False, 2.0, 49.5) + _pulse("p1db", True, 2.0, 49.5)
    release = RESET_CLOCKS * 100 + 25
    lines.append(f"vrst srst 0 pwl(0 {{vdd}} {release}n {{vdd}} {release + 0.2}n 0)")
    lines.append(f"vrstb srstb 0 pwl(0 0 {release}n 0 {release + 0.2}n {{vdd}})")
    lines += ["rrst srst rst 50", "rrstb srstb rstb 50"]

    # the code, bit k high for k below it
    for bit in range(8):
        points_d, points_b = ["0 0"], ["0 {vdd}"]
        previous = 4 > bit
        for clock, code in enumerate(STEP_CODES, start=RESET_CLOCKS):
            high = code > bit
            if high != previous:
                t = clock * 100 + 51
                before, after = ("{vdd}", "0") if previous else ("0", "{vdd}")
                points_d += [f"{t}n {before}", f"{t + 0.2}n {after}"]
                points_b += [f"{t}n {after}", f"{t + 0.2}n {before}"]
                previous = high
        first = "{vdd}" if 4 > bit else "0"
        first_b = "0" if 4 > bit else "{vdd}"
        points_d[0], points_b[0] = f"0 {first}", f"0 {first_b}"
        if len(points_d) == 1:
            lines.append(f"vd{bit} d_{bit} 0 {first}")
            lines.append(f"vdb{bit} db_{bit} 0 {first_b}")
        else:
            lines.append(f"vd{bit} d_{bit} 0 pwl({' '.join(points_d)})")
            lines.append(f"vdb{bit} db_{bit} 0 pwl({' '.join(points_b)})")
    bits = " ".join(f"d_{k}" for k in range(8)) + " " + " ".join(f"db_{k}" for k in range(8))
    refs = " ".join(f"rp_{k}" for k in range(8)) + " " + " ".join(f"rn_{k}" for k in range(8))
    phases = "p1 p1b p1d p1db p2 p2b p2d p2db rst rstb"
    lines.append(f"xsel {bits} {refs} vrefp vrefn vdd 0 dacsel")
    lines.append("xbias ib1 ib2 vicm vdd 0 bias")
    lines.append("xlad vrefp vrefn vcm " + " ".join(TAPS) + " 0 ladder")
    lines.append(f"xint vinp vinn vicm vcm x1p x1n {refs} {phases} ib1 vdd 0 int1")
    lines.append(f"xint2 x1p x1n vicm vcm x2p x2n {refs} {phases} ib2 vdd 0 int2")
    lines += ["xwrp vrefp 0 cparasitic c=50f", "xwrn vrefn 0 cparasitic c=50f",
              "xwcm vcm 0 cparasitic c=50f", "xwic vicm 0 cparasitic c=30f"]

    # start state
    lines.append(".ic " + " ".join(f"v(xbias.{node})={{start_{node}}}" for node in BIAS_NODES))
    lines.append(".ic v(ib1)={start_ib1} v(ib2)={start_ib2} v(vdd)={vdd} v(vrefp)=0.8 v(vrefn)=0.4")
    lines.append(".ic v(xbias.xc1.1)={start_vicm} v(vcm)=0.6 v(xlad.xc1.1)=0.6 v(xlad.xc1b.1)=0.6")
    tap_levels = [0.5125, 0.5375, 0.5625, 0.5875, 0.6125, 0.6375, 0.6625, 0.6875]
    lines.append(".ic " + " ".join(f"v(xlad.xc{index + 2}.1)={level}" for index, level in enumerate(tap_levels * 2)))
    for stage, vbn in (("int", "start_vbn1"), ("int2", "start_vbn2")):
        lines.append(".ic " + " ".join(f"v(x{stage}.xota.{node})={{start_{stage}_{node}}}" for node in OTA_NODES))
        lines.append(".ic " + " ".join(f"v(x{stage}.xota.xc{k}.1)=0.6" for k in range(2, 8)))
        lines.append(f".ic v(x{stage}.xota.xc1.1)={{{vbn}}} v(x{stage}.xota.ag)={{{vbn}}} "
                     f"v(x{stage}.xota.bg)={{{vbn}}} v(x{stage}.cmfb)={{{vbn}}}")
    summing = "{start_vicm}"
    lines.append(".ic " + " ".join(f"v(xint.xci{side}{k}.1)={summing}" for side in "pn" for k in range(8)))
    lines.append(".ic " + " ".join(f"v(xint.xcs{side}{k}.1)={summing}" for side in "pn" for k in range(8)))
    lines.append(".ic " + " ".join(f"v(xint.b{side}{k})=0.6" for side in "pn" for k in range(8)))
    lines.append(f".ic v(xint2.xcip.1)={summing} v(xint2.xcin.1)={summing}")
    lines.append(".ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6")

    lines += [".control", "set num_threads=1",
              "save v(vicm) v(ib1) v(ib2) v(xint.xota.vbn) v(xint2.xota.vbn) "
              + " ".join(f"v(xbias.{node})" for node in BIAS_NODES) + " "
              + " ".join(f"v(x{stage}.xota.{node})" for stage in ("int", "int2") for node in OTA_NODES),
              "tran 1n 300n 0 5n uic", "let last = length(v(vicm)) - 1"]
    starts = [("start_vicm", "v(vicm)"), ("start_vbn1", "v(xint.xota.vbn)"), ("start_vbn2", "v(xint2.xota.vbn)"),
              ("start_ib1", "v(ib1)"), ("start_ib2", "v(ib2)")]
    starts += [(f"start_{node}", f"v(xbias.{node})") for node in BIAS_NODES]
    starts += [(f"start_{stage}_{node}", f"v(x{stage}.xota.{node})") for stage in ("int", "int2") for node in OTA_NODES]
    for param, vector in starts:
        lines.append(f"let value = {vector}[last]")
        lines.append(f"alterparam {param} = $&value")
    lines += ["alterparam tclk = 0", "reset", "save " + " ".join(OTA_VECTORS),
              f"tran 0.1n {STOP_NS}n 0 1n uic",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata model_ota.txt " + " ".join(OTA_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _at(time_ns, values, instant_ns):
    if not time_ns[0] <= instant_ns <= time_ns[-1]:
        raise BlockError(f"the step run ends before {instant_ns} ns")
    return float(np.interp(instant_ns, time_ns, values))


def settling(time_ns, values, start_ns, end_ns):
    """Time constant of the linear tail and the fastest slope of one step, in units per ns.

    The tail runs from 10% to 1% of the step left. The slope is taken over 1 ns, so that the
    switches' charge kicks at the edges do not count as slewing.
    """
    grid = np.arange(start_ns, end_ns, 0.1)
    trace = np.interp(grid, time_ns, values)
    final = trace[-1]
    step = final - trace[0]
    if abs(step) < 1e-6:
        raise BlockError(f"no step between {start_ns} and {end_ns} ns")
    left = np.abs(trace - final) / abs(step)

    def entered(level):
        outside = np.nonzero(left >= level)[0]
        if len(outside) == 0 or outside[-1] + 1 >= len(grid):
            raise BlockError(f"the step never settles within {level:.0%} before {end_ns} ns")
        return grid[outside[-1] + 1]

    tau = (entered(0.01) - entered(0.1)) / math.log(10)
    slope = np.abs(trace[10:] - trace[:-10]) / 1.0
    return tau, float(slope.max()), step


def step_figures(table):
    """OTA gain, settling, slew and swing of both integrators from the step run."""
    time_ns = table["time"] * 1e9
    x1 = (table["v(x1p)"] - table["v(x1n)"]) / FS_V
    x2 = STAGE2_SCALE * (table["v(x2p)"] - table["v(x2n)"]) / FS_V
    in1 = table["v(xint.inp)"] - table["v(xint.inn)"]
    in2 = table["v(xint2.inp)"] - table["v(xint2.inn)"]
    first = RESET_CLOCKS

    def settled(clock):
        return clock * 100 + SETTLED_NS

    def gain(x, inputs, scale, clock):
        out = (_at(time_ns, x, settled(clock)) - _at(time_ns, x, settled(clock - 1))) * FS_V / scale
        held = _at(time_ns, inputs, settled(clock)) - _at(time_ns, inputs, settled(clock - 1))
        if held == 0:
            raise BlockError("no summing-node movement for a step")
        return abs(out / held)

    # stage 2 steps by 6 (0 - 0.25) in the first code clock, stage 1 by +1 FS in the next
    tau2, slew2, step2 = settling(time_ns, x2, (first + 1) * 100 + P2_CLOSE_NS, settled(first + 1))
    tau1, slew1, step1 = settling(time_ns, x1, (first + 2) * 100 + P2_CLOSE_NS, settled(first + 2))
    if not (-1.9 < step2 < -1.1 and 0.8 < step1 < 1.2):
        raise BlockError(f"steps of {step1:.3f} FS in x1 and {step2:.3f} in x2, against +1 and -1.5")
    return {"gain1": gain(x1, in1, 1.0, first + 2), "gain2": gain(x2, in2, STAGE2_SCALE, first + 1),
            "tau1_ns": tau1, "tau2_ns": tau2, "slew1_fs_ns": slew1, "slew2_fs_ns": slew2,
            "swing1": abs(_at(time_ns, x1, settled(first + len(STEP_CODES) - 1))),
            "swing2": abs(_at(time_ns, x2, settled(first + len(STEP_CODES) - 1)))}


def params_from_json(text):
    """The model parameters that params_json wrote."""
    fields = json.loads(text)["params"]
    for key, value in fields.items():
        if value is None:
            fields[key] = math.inf
        elif isinstance(value, list):
            fields[key] = np.array(value, dtype=float)
    return loop.Params(**fields)
