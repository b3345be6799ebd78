# Block characterisation for the ORIVA model

import math
import os
import re
import subprocess
from pathlib import Path

from oriva_model import Comparator, Controller, Dac, Divider, Filter, Oriva, Pump, Vco

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# Figures that each deck must print
REQUIRED = {
    "control": ["gm_zero_ua", "dac_zero_ua", "vdrv_v", "ictl_g_us", "ictl_c_ff", "vfb_c_ff", "gm_us",
                "gm_max_ua", "gm_min_ua", "bit0_ua", "bit1_ua", "bit2_ua", "bit3_ua", "bit4_ua", "round_ua",
                "dac_reset_ua", "dac_vref_ua_per_v", "vdrv_vref_slope"],
    "passives": ["ratio", "load_ua", "vout_v", "filter_r_kohm", "reservoir_pf", "output_pf"]
    + [f"divider_{part}_{point}" for point in ("1k", "3k", "10k", "30k", "100k", "300k", "1meg", "3meg", "10meg")
       for part in ("re", "im")],
    "vco": ["f4_mhz", "f9_mhz", "f16_mhz", "f30_mhz"],
    "comp": ["threshold_mv", "window_edge_mv"],
    "pump": ["fclk_mhz", "near_ua", "low_ua"],
    "pump_rail": ["fclk_mhz", "near_ua", "low_ua", "up_ua", "drive_step_v"],
}
# Pump clocks, and the deck of each; only the slowest also steps the driver rail
PUMP_CLOCKS = {"slow": (10e6, "pump_rail"), "middle": (16e6, "pump"), "fast": (25e6, "pump")}
VCO_CURRENTS = (4e-6, 9e-6, 16e-6, 30e-6)
DIVIDER_POINTS = ("1k", "3k", "10k", "30k", "100k", "300k", "1meg", "3meg", "10meg")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def parse(text, required):
    """Figures printed as 'name = number'; a missing, repeated or garbled figure fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in required:
        if name not in found:
            raise BenchError(f"figure {name} is missing")
        if len(set(found[name])) > 1:
            raise BenchError(f"figure {name} is printed with different values: {found[name]}")
        try:
            value = float(found[name][0])
        except ValueError:
            raise BenchError(f"figure {name} is garbled: {found[name][0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {found[name][0]!r}")
        figures[name] = value
    return figures


def subcircuits(path):
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def inline(path, supplied):
    """Deck lines with every .include written out, except blocks that the netlist supplies."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        included = (Path(path).parent / match.group(1)).resolve()
        if subcircuits(included) and subcircuits(included) <= supplied:
            continue
        lines += inline(included, supplied)
    return lines


def assemble(name, run_dir, header, netlist, params=None, label=None):
    """Write a deck of benches/model with the corner's header and netlist into the run folder."""
    lines = inline(DECKS / f"{name}.sp", subcircuits(netlist))
    top = [lines[0], f".include {header}", f".include {netlist}"]
    top += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    body = lines[1:]
    if params:
        # Drop the deck's own defaults of the parameters set above
        body = [line for line in body if not any(re.match(rf"^\s*\.param\s+{key}\s*=", line) for key in params)]
    deck = Path(run_dir) / f"{label or name}.sp"
    deck.write_text("\n".join(top + body) + "\n")
    return deck


def simulate(name, run_dir, header, netlist, params=None, required=None, label=None):
    """Run one deck in ngspice and return its figures; label names the run's deck and log."""
    label = label or name
    deck = assemble(name, run_dir, header, netlist, params, label)
    print(f"model: simulating {label}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(run_dir) / f"{label}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {label} (exit {done.returncode}), see {label}.log")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice reported on {label}: {line.strip()}")
    return parse(log, REQUIRED[name] if required is None else required)


def characterise_pump(run_dir, header, netlist, rail):
    """Held pump currents, one run per clock, so that no pump takes time steps at another clock's edges."""
    figures = {}
    for clock, (frequency, deck) in PUMP_CLOCKS.items():
        run = simulate(deck, run_dir, header, netlist, {"fclk": frequency, "vdrive": rail}, label=f"pump_{clock}")
        if abs(run["fclk_mhz"] * 1e6 - frequency) > 1e-6 * frequency:
            raise BenchError(f"pump_{clock} ran at {run['fclk_mhz']} MHz instead of {frequency / 1e6:g} MHz")
        figures[f"{clock}_mhz"] = run["fclk_mhz"]
        figures[f"{clock}_near_ua"] = run["near_ua"]
        figures[f"{clock}_low_ua"] = run["low_ua"]
        if "up_ua" in run:
            figures[f"{clock}_drive_ua"] = run["up_ua"]
            figures["drive_step_v"] = run["drive_step_v"]
    return figures


def check_vco(vco):
    """Every VCO clock must be positive and rise with the current; a run that ends early reads zero."""
    clocks = [vco[f"f{round(current * 1e6)}_mhz"] for current in VCO_CURRENTS]
    if min(clocks) <= 0 or any(upper <= lower for lower, upper in zip(clocks, clocks[1:])):
        raise BenchError(f"VCO clocks {clocks} MHz do not rise from zero with the current")


def build(figures):
    """The model's blocks from the figures of the five decks."""
    control, passives, vco, comp, pump = (figures[name] for name in ("control", "passives", "vco", "comp", "pump"))
    ua, mhz = 1e-6, 1e6

    if comp["threshold_mv"] >= comp["window_edge_mv"] * 0.99 or comp["threshold_mv"] <= -comp["window_edge_mv"] * 0.99:
        raise BenchError(f"comparator threshold {comp['threshold_mv']} mV sits at the edge of its search window")

    check_vco(vco)

    clocks = ("slow", "middle", "fast")
    model_pump = Pump.from_held_outputs(
        tuple(pump[f"{clock}_mhz"] * mhz for clock in clocks),
        tuple(pump[f"{clock}_near_ua"] * ua for clock in clocks),
        tuple(pump[f"{clock}_low_ua"] * ua for clock in clocks),
        drive=(pump["drive_step_v"], pump["slow_drive_ua"] * ua),
    )
    model_filter = Filter(passives["reservoir_pf"] * 1e-12, passives["filter_r_kohm"] * 1e3,
                          passives["output_pf"] * 1e-12, passives["load_ua"] * ua / passives["vout_v"])
    model_divider = Divider(passives["ratio"], tuple(10 ** (3 + k / 2) for k in range(len(DIVIDER_POINTS))),
                            tuple((passives[f"divider_re_{p}"], passives[f"divider_im_{p}"]) for p in DIVIDER_POINTS))
    model_controller = Controller(control["gm_us"] * ua, control["gm_zero_ua"] * ua,
                                  control["gm_max_ua"] * ua, control["gm_min_ua"] * ua)
    model_dac = Dac(control["dac_zero_ua"] * ua, tuple(control[f"bit{k}_ua"] * ua for k in range(5)),
                    control["round_ua"] * ua, control["dac_vref_ua_per_v"] * ua, control["dac_reset_ua"] * ua)
    model_vco = Vco(VCO_CURRENTS, tuple(vco[f"f{round(i / ua)}_mhz"] * mhz for i in VCO_CURRENTS),
                    control["ictl_g_us"] * ua, control["ictl_c_ff"] * 1e-15)
    model_comparator = Comparator(comp["threshold_mv"] * 1e-3)
    return Oriva(model_pump, model_filter, model_divider, model_controller, model_dac, model_vco, model_comparator,
                 control["vdrv_vref_slope"])


def characterise(run_dir, header, netlist):
    """Simulate every block that the model needs at this corner and sample, and build the model."""
    figures = {"control": simulate("control", run_dir, header, netlist)}
    load = max(figures["control"]["vfb_c_ff"], 0.0) * 1e-15
    figures["passives"] = simulate("passives", run_dir, header, netlist, {"vfb_load": load})
    for name in ("vco", "comp"):
        figures[name] = simulate(name, run_dir, header, netlist)
    figures["pump"] = characterise_pump(run_dir, header, netlist, figures["control"]["vdrv_v"])
    return build(figures), figures


def environment():
    """Run folder, header and netlist from signoff."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
