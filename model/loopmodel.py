import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import calibration, loop, measure, spice  # noqa: E402
from model import blocks, pump_table  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
REF_PHASE = PERIOD / 2   # first rising edge of ref
SETUP = 0.4 * PERIOD     # register inputs change this long before the rising edge that samples them
MODEL = Path(__file__).resolve().parent
RTL = spice.ROOT / "rtl"
INPUTS = ("rst_b", "por_b", "wr", "rd", "addr", "wdata")
WIDTHS = {"rst_b": 1, "por_b": 1, "wr": 1, "rd": 1, "addr": 5, "wdata": 8}

# Controller outputs as (lowest bit, width) in the d_cosim output vector
OUTPUTS = {"n": (0, 4), "band": (4, 3), "pump": (7, 3), "hold": (10, 1), "div_rst_b": (11, 1), "ring_en": (12, 1),
           "sw_rst_b": (13, 1), "sel": (14, 2), "div": (16, 2), "en": (18, 1), "rdata": (19, 8), "irq": (27, 1),
           "locked": (28, 1), "cal_fail": (29, 1)}

# Every output of the digital side reaches ngspice this late. Icarus can't step back in time, and a delay
# shorter than a rejected analog step ends the run with a time reversal, so it is kept at twice the longest step.
COSIM_DELAY = 200e-12

# The oscillator's pair turns once in four ring periods, so at 1 GHz this step gives 128 points a turn. Trap
# integration runs the pair slow by about (2 pi f h / 4)^2 / 12, 0.02% here.
MAX_STEP = 31e-12
# The relock runs take a longer step. The ring clock then moves by up to one step at each edge, 9% of the relock's
# 1 ns bound, while the error passes that bound at 60 to 100 ps a reference cycle, so the settle time moves by
# about one cycle. Trap runs the pair 0.2% slow at 1 GHz, as the relock runs did at 31 ps with the pair at the
# ring's own rate.
RELOCK_STEP = 90e-12


class ModelError(RuntimeError):
    pass


# PARAMETERS

def read_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read model parameters from {path}: {error}") from None
    for key in ("run", "oscillator", "pump", "vpre", "pfd", "divider"):
        if key not in params:
            raise ModelError(f"{path} has no {key!r}")
    params["pump"]["up"] = {int(code): values for code, values in params["pump"]["up"].items()}
    params["pump"]["down"] = {int(code): values for code, values in params["pump"]["down"].items()}
    return params


def write_params(params, path):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def frequency(params, band, vtune):
    """f(band, vtune) as the oscillator model interpolates its table."""
    volts = params["oscillator"]["volts"]
    return float(np.interp(vtune, volts, params["oscillator"]["table"][band]))


def gain(params, band, vtune):
    """Slope of the interpolated table at vtune, Hz/V."""
    volts = np.asarray(params["oscillator"]["volts"])
    row = np.asarray(params["oscillator"]["table"][band])
    segment = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
    return float((row[segment + 1] - row[segment]) / (volts[segment + 1] - volts[segment]))


def lock_voltage(params, band, target):
    """vtune at which the band runs at target, or None outside its table."""
    volts = params["oscillator"]["volts"]
    row = params["oscillator"]["table"][band]
    if not row[0] <= target <= row[-1]:
        return None
    return float(np.interp(target, row, volts))


def pump_current(params, code, vcp, side):
    table = params["pump"]["up" if side == "up" else "down"][code]
    return float(np.interp(vcp, params["pump"]["volts"], table))


# STIMULUS

def ref_edge_after(time_s):
    """The first rising edge of ref at or after time_s."""
    return REF_PHASE + math.ceil((time_s - REF_PHASE) / PERIOD - 1e-9) * PERIOD


def write_register(time_s, addr, data):
    edge = ref_edge_after(time_s + SETUP)
    return [(edge - SETUP, "addr", addr), (edge - SETUP, "wdata", data), (edge - SETUP, "wr", 1),
            (edge - SETUP + PERIOD, "wr", 0)]


def read_register(time_s, addr):
    edge = ref_edge_after(time_s + SETUP)
    return [(edge - SETUP, "addr", addr), (edge - SETUP, "rd", 1), (edge - SETUP + PERIOD, "rd", 0)]


def stimulus_file(stimulus, duration):
    """d_source lines: ref, rst_b, por_b, wr, rd, addr[4:0], wdata[7:0], one line at every change. The power-on
    reset is low from time zero and, unless the stimulus drives it, rises with the first release of rst_b."""
    for time_s, name, value in stimulus:
        if name not in INPUTS:
            raise ModelError(f"stimulus input {name!r} is none of {', '.join(INPUTS)}")
        if not 0 <= int(value) < 2 ** WIDTHS[name] or time_s < 0:
            raise ModelError(f"stimulus {name} = {value} at {time_s:g} s is out of range")
    if not any(name == "por_b" for _, name, _ in stimulus):
        release = min((time_s for time_s, name, value in stimulus if name == "rst_b" and value), default=None)
        stimulus = [*stimulus, *([(release, "por_b", 1)] if release is not None else [])]
    changes = {}
    for time_s, name, value in stimulus:
        changes.setdefault(round(time_s, 15), []).append((name, int(value)))
    edges = int(duration / (PERIOD / 2)) + 2
    for index in range(edges):
        changes.setdefault(round(REF_PHASE + index * PERIOD / 2, 15), []).append(("ref", 1 - index % 2))

    state = {"ref": 0, "rst_b": 0, "por_b": 0, "wr": 0, "rd": 0, "addr": 0, "wdata": 0}
    lines = ["* time ref rst_b por_b wr rd addr[4:0] wdata[7:0]"]
    for time_s in sorted({0.0, *changes}):
        for name, value in changes.get(time_s, []):
            state[name] = value
        bits = [state["ref"], state["rst_b"], state["por_b"], state["wr"], state["rd"]]
        bits += [state["addr"] >> bit & 1 for bit in range(4, -1, -1)]
        bits += [state["wdata"] >> bit & 1 for bit in range(7, -1, -1)]
        lines.append(f"{time_s:.6e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


# DECK

# The oscillator model takes seven control voltages and holds its table flat outside them.
OSC_POINTS = 7


def osc_points(volts, table):
    """The table at exactly seven control voltages. A shorter table gets points 0.1 V beyond its ends, alternately
    below and above, each with its end's frequencies, so that the model still holds it flat outside its own
    voltages."""
    volts, rows = [float(v) for v in volts], [[float(f) for f in row] for row in table]
    if not 2 <= len(volts) <= OSC_POINTS or np.any(np.diff(volts) <= 0):
        raise ModelError(f"the oscillator table needs two to {OSC_POINTS} rising control voltages, got {volts}")
    if any(len(row) != len(volts) for row in rows):
        raise ModelError("a row of the oscillator table does not match its control voltages")
    below = True
    while len(volts) < OSC_POINTS:
        if below:
            volts.insert(0, volts[0] - 0.1)
            rows = [[row[0], *row] for row in rows]
        else:
            volts.append(volts[-1] + 0.1)
            rows = [[*row, row[-1]] for row in rows]
        below = not below
    return volts, rows


def osc_model(params):
    volts, table = osc_points(params["oscillator"]["volts"], params["oscillator"]["table"])
    values = [f"v{k}={v:.4f}" for k, v in enumerate(volts)]
    values += [f"f{band}_{k}={f:.6e}" for band, row in enumerate(table) for k, f in enumerate(row)]
    lines = [".model ring_model osc"]
    for start in range(0, len(values), 8):
        lines.append("+ " + " ".join(values[start:start + 8]))
    return "\n".join(lines) + "\n"


def pump_expression(params, side):
    """Current of one side as a function of the code bits and vcp, clipped as the measured pump clips."""
    volts = params["pump"]["volts"]
    tables = params["pump"]["up" if side == "up" else "down"]

    def table(code):
        points = ", ".join(f"{v:.3f}, {i:.4e}" for v, i in zip(volts, tables[code]))
        return f"pwl(v(vcp), {points})"

    def choose(bit, low_code):
        if bit < 0:
            return table(low_code)
        return (f"(v(pump{bit}) > 0.5 ? {choose(bit - 1, low_code + (1 << bit))} : {choose(bit - 1, low_code)})")

    return choose(2, 0)


def fscale_points(fscale):
    """PWL points of the frequency scale: each factor holds from its time on, with a 1 ps step."""
    points, level = ["0 1"], 1.0
    for time_s, factor in sorted(fscale or []):
        if factor <= 0:
            raise ModelError(f"fscale {factor} at {time_s:g} s is not positive")
        points += [f"{time_s:.12e} {level:.6f}", f"{time_s + 1e-12:.12e} {factor:.6f}"] if time_s > 0 else []
        if time_s <= 0:
            points = [f"0 {factor:.6f}"]
        level = factor
    return " ".join(points)


# The flops' reset delay. The and gate takes the rest of the measured minimum pulse.
PFD_RESET_DELAY = 50e-12
PFD_OR_DELAY = 10e-12


def pfd_lines(params):
    """The PFD, its late level and the bridge of up, dn and any to upa, dna and anya, with ref, fb and hold (c10)
    as inputs."""
    pfd = params["pfd"]
    and_delay = max(pfd["min_pulse"] - PFD_RESET_DELAY - PFD_OR_DELAY, 10e-12)
    output_delay = max(pfd["edge_delay"] - PFD_RESET_DELAY, 1e-12)
    threshold = 0.5 * (pfd["late_lag"] + pfd["late_lead"]) + pfd["min_pulse"]
    return f"""* PFD
* Tri-state flops cleared by hold, reset through the delay that gives the measured minimum pulse
* The flops take a clock and a reset with the same delay, and the rest of the edge delay follows them on up and
* dn, as the block's output drivers do. A flop that posted its output the whole edge delay after the clock could
* have a clear arrive before that output. In runs at 90 ps the clear was then lost, and both flops stayed set
* under a held clear.
apullup one pullup
.model pullup d_pullup
aup one ref null clear up_q null pfd_flop
adn one fb null clear dn_q null pfd_flop
.model pfd_flop d_dff(clk_delay={PFD_RESET_DELAY:.4e} set_delay=10p reset_delay={PFD_RESET_DELAY:.4e} rise_delay=1p fall_delay=1p)
aboth [up_q dn_q] both pfd_and
.model pfd_and d_and(rise_delay={and_delay:.4e} fall_delay={and_delay:.4e})
aclear [both c10] clear pfd_or
aany [up_q dn_q] any pfd_or
.model pfd_or d_or(rise_delay={PFD_OR_DELAY:.4e} fall_delay={PFD_OR_DELAY:.4e})
aup_out up_q up pfd_output
adn_out dn_q dn pfd_output
.model pfd_output d_buffer(rise_delay={output_delay:.4e} fall_delay={output_delay:.4e})
apfd_dac [up dn any] [upa dna anya] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* LATE LEVEL
* A ramp of 1 V/ns runs while up or dn is high, so the adc threshold in volts is the pulse length in ns.
* seen sets while the ramp is over the threshold and no clear is on, as the block's latch does, so a pulse that
* is still over it when the clear after a falling ref edge ends sets seen again for the next sample.
bramp 0 ramp i=1e-3*v(anya) - 1e-2*(1 - v(anya))*v(ramp)
cramp ramp 0 1p
aover [ramp] [over] late_adc
.model late_adc adc_bridge(in_low={threshold * 1e9:.4f} in_high={threshold * 1e9:.4f} rise_delay=1p fall_delay=1p)
aseen_open seen_clear seen_open fast_inverter
aover_open [over seen_open] over_open fast_and
.model fast_and d_and(rise_delay=1p fall_delay=1p)
aseen one over_open null seen_clear seen null seen_flop
.model seen_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aref_b ref ref_b fast_inverter
.model fast_inverter d_inverter(rise_delay=1p fall_delay=1p)
aref_late ref_b ref_late clear_delay
.model clear_delay d_buffer(rise_delay=100p fall_delay=100p)
aref_late_b ref_late ref_late_b fast_inverter
aclear_pulse [ref_b ref_late_b] clear_pulse clear_and
.model clear_and d_and(rise_delay=20p fall_delay=20p)
aseen_clear [clear_pulse c10] seen_clear fast_or
.model fast_or d_or(rise_delay=1p fall_delay=1p)
alate seen ref_b null null late null late_flop
.model late_flop d_dff(clk_delay={pfd['late_delay']:.4e} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

"""


def deck(params, name, duration, fscale, netlist, max_step=MAX_STEP):
    fb_delay = params["divider"]["delay"] - COSIM_DELAY
    scale = fscale_points(fscale)
    text = f"""* loop model {name}
.include "models.spice"
.include "{netlist}"
.option method=trap

* REFERENCE AND REGISTER PORT
astimulus [ref rst_b por_b wr rd a4 a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] stimulus
.model stimulus d_source(input_file="stimulus.txt")

* CONTROLLER, DIVIDER AND SWITCH-BOX STAND-IN
adigital [por_b w7 w6 w5 w4 w3 w2 w1 w0 a4 a3 a2 a1 a0 rd wr rst_b late ref ring_d]
+ [fb_raw c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ digital
.model digital d_cosim simulation="ivlng" sim_args=["model_top"] delay={COSIM_DELAY * 1e12:.0f}p

* DIVIDER DELAY
* The divider's delay is made here, not in Icarus. An fb edge delayed inside Icarus and landing close to the next
* ring edge at its input did not always reach the PFD (N = 10 at ss_hot).
afb_delay fb_raw fb fb_line
.model fb_line d_buffer(rise_delay={fb_delay:.4e} fall_delay={fb_delay:.4e})

* DIGITAL TO ANALOG
adac [c4 c5 c6 c7 c8 c9 c10 c12] [band0 band1 band2 pump0 pump1 pump2 hold ring_en] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

{pfd_lines(params)}* PUMP
bpump 0 vcp i=v(upa)*{pump_expression(params, 'up')}
+ - v(dna)*{pump_expression(params, 'down')}

* HOLD PRESET
bhold_vcp vcp 0 i=v(hold)*(v(vcp) - {params['vpre']:.4f})/1k
bhold_vc1 vc1 0 i=v(hold)*(v(vc1) - {params['vpre']:.4f})/1k

* FILTER
xlf vcp vc1 vtune 0 lf
* V-to-I gate and wiring of the ring on vtune, 52 to 55 fF at 1 MHz on the compact core
cvtune_gate vtune 0 55f

* OSCILLATOR
vfscale fscale 0 pwl({scale})
nring vtune band0 band1 band2 ring_en fscale ring ring45 ring90 ring135 ring_model
{osc_model(params)}aring [ring ring45 ring90 ring135] [sign0 sign45 sign90 sign135] ring_adc
.model ring_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
aring_clock [sign0 sign45 sign90 sign135] ring_d ring_xor
.model ring_xor d_xor(rise_delay=1p fall_delay=1p)

.ic v(vcp)={params['vpre']:.4f} v(vc1)={params['vpre']:.4f} v(vtune)={params['vpre']:.4f}
.control
pre_osdi osc.osdi
save v(vtune) v(vcp) v(vc1)
tran 1n {duration:.6e} 0 {max_step:.3e} uic
wrdata analog_full.txt v(vcp)
linearize v(vtune) v(vcp)
set wr_singlescale
wrdata analog.txt v(vtune) v(vcp)
.endc
.end
"""
    return text


def disturbances(text, vcp_leak=None, fb_lag=None):
    """Faults of the logic bench added to a deck. vcp_leak = [(time_s, amps)] is a current into vcp from each time
    on. fb_lag = (start_s, stop_s, seconds) delays fb at the PFD and holds the pump off between start and stop, so
    the PFD sees a steady lag while the ring keeps its frequency."""
    if vcp_leak:
        points = []
        for when, amps in vcp_leak:
            if points:
                points.append((when - 1e-12, points[-1][1]))
            points.append((when, amps))
        values = " ".join(f"{when:.12e} {amps:.4e}" for when, amps in points)
        text = text.replace("* HOLD PRESET\n", f"* LEAK INTO VCP\nileak 0 vcp pwl({values})\n\n* HOLD PRESET\n")
    if fb_lag:
        start, stop, seconds = fb_lag
        edits = (("adn one fb null", "adn one fb_pfd null"),
                 ("bpump 0 vcp i=v(upa)*", "bpump 0 vcp i=(1 - v(lag))*(v(upa)*"),
                 ("\n\n* HOLD PRESET\n", ")\n\n* HOLD PRESET\n"))
        for old, new in edits:
            if text.count(old) != 1:
                raise ModelError(f"the deck has no single {old.strip()!r} for the fb lag")
            text = text.replace(old, new)
        text = text.replace("* PUMP\n", f"""* FB LAG
vlag lag 0 pwl(0 0 {start:.12e} 0 {start + 1e-12:.12e} 1 {stop:.12e} 1 {stop + 1e-12:.12e} 0)
alag_bridge [lag] [lag_on] lag_adc
.model lag_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
alag_line fb fb_late lag_line
.model lag_line d_buffer(rise_delay={seconds:.4e} fall_delay={seconds:.4e})
alag_off lag_on lag_off fast_inverter
alag_direct [fb lag_off] fb_direct lag_and
alag_late [fb_late lag_on] fb_delayed lag_and
.model lag_and d_and(rise_delay=1p fall_delay=1p)
alag_pfd [fb_direct fb_delayed] fb_pfd fast_or

* PUMP
""")
    return text


# BUILD AND RUN

def models_header(params):
    """The corner's model includes, with the kit's root taken from this machine."""
    root = os.environ.get("PDK_ROOT")
    lines = params["models"]
    if any("$PDK_ROOT" in line for line in lines) and not root:
        raise ModelError("PDK_ROOT is not set, so the corner's models can't be found")
    return "\n".join(line.replace("$PDK_ROOT", root or "") for line in lines) + "\n"


def compile_digital(folder, params, fixed):
    """OpenVAF for the oscillator and Icarus for the digital side, both into the run folder."""
    for tool in ("openvaf", "iverilog"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    done = subprocess.run(["openvaf", str(MODEL / "osc.va"), "-o", str(folder / "osc.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"openvaf failed: {done.stdout[-500:]} {done.stderr[-500:]}")

    sources = [MODEL / "stand_ins.sv", MODEL / "model_top.sv"]
    if params["divider"]["delay"] < COSIM_DELAY:
        raise ModelError("the divider is faster than the digital side's output delay")
    options = ["-Pmodel_top.DIV_DELAY=0"]
    if fixed is None:
        rtl = sorted(RTL.glob("*.sv"))
        if not any(path.name == "clockgen_ctrl.sv" for path in rtl):
            raise ModelError("the controller rtl/clockgen_ctrl.sv is missing")
        sources = [*rtl, MODEL / "ctrl_cosim.sv", *sources]
        options += ["-DWITH_CONTROLLER", f"-I{RTL}"]
    else:
        options += [f"-Pmodel_top.FIXED_N={fixed['n']}", f"-Pmodel_top.FIXED_BAND={fixed['band']}",
                    f"-Pmodel_top.FIXED_PUMP={fixed['pump']}",
                    f"-Pmodel_top.FIXED_RELEASE={round(fixed['release'] * 1e12)}",
                    f"-Pmodel_top.FIXED_DIV_RELEASE={round(fixed['div_release'] * 1e12)}",
                    f"-Pmodel_top.FIXED_RING_ON={round(fixed['ring_on'] * 1e12)}"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", str(folder / "model_top"), *options,
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stdout[-800:]} {done.stderr[-800:]}")


@dataclass
class Trace:
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    outputs: dict
    reads: list
    tile_rises: np.ndarray
    tile_falls: np.ndarray
    vtune: tuple
    vcp: tuple
    folder: Path = None
    extras: dict = field(default_factory=dict)

    def errors(self):
        return measure.phase_errors(self.ref_edges, self.fb_edges, PERIOD)

    def value(self, name, time_s):
        """An output's value at time_s, None before its first known value."""
        value = None
        for when, level in self.outputs[name]:
            if when > time_s:
                break
            value = level
        return value


def read_events(path, fb_delay=0.0):
    """fb, ref and tile-clock edges and controller output changes from the digital side's log, at the times
    ngspice sees them."""
    edges = {"fb": [], "ref": [], "tck_rise": [], "tck_fall": []}
    changes = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the digital side wrote no event log: {error}") from None
    for line in lines:
        parts = line.split()
        if len(parts) == 2 and parts[0] in edges:
            edges[parts[0]].append(float(parts[1]) * 1e-12 + (0 if parts[0] == "ref" else COSIM_DELAY))
            if parts[0] == "fb":
                edges["fb"][-1] += fb_delay
        elif len(parts) == 3 and parts[0] == "ctrl" and len(parts[2]) == 30:
            changes.append((float(parts[1]) * 1e-12 + COSIM_DELAY, parts[2]))
        else:
            raise ModelError(f"unreadable line in {path}: {line!r}")
    outputs = {name: [] for name in OUTPUTS}
    for time_s, bits in changes:
        for name, (low, width) in OUTPUTS.items():
            field_bits = bits[29 - (low + width - 1):30 - low]
            value = None if any(bit not in "01" for bit in field_bits) else int(field_bits, 2)
            if not outputs[name] or outputs[name][-1][1] != value:
                outputs[name].append((time_s, value))
    return {name: np.array(times) for name, times in edges.items()}, outputs


def run(params, stimulus, duration, folder, fscale=None, name="run", fixed=None, measures=(), vcp_leak=None,
        fb_lag=None, max_step=MAX_STEP):
    """Run the loop model for duration seconds in folder/name and return its Trace. fixed = dict(n, band, pump,
    release, div_release, ring_on) replaces the controller by fixed codes; measures are extra .meas lines;
    vcp_leak and fb_lag are the logic bench's faults (see disturbances); max_step is the solver's longest step."""
    if not 0 < max_step <= COSIM_DELAY / 2:
        raise ModelError(f"a step of {max_step * 1e12:.0f} ps is not under half the digital side's output delay")
    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    compile_digital(folder, params, fixed)
    (folder / "models.spice").write_text(models_header(params))
    (folder / "stimulus.txt").write_text(stimulus_file(stimulus, duration))
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(spice.ROOT / "spice" / "lf.spice")
    text = disturbances(deck(params, name, duration, fscale, netlist, max_step), vcp_leak, fb_lag)
    if measures:
        text = text.replace("wrdata analog_full.txt v(vcp)\n", "".join(line + "\n" for line in measures))
    else:
        text = text.replace("wrdata analog_full.txt v(vcp)\n", "")
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = spice.run(text, folder / "model.sp", timeout_minutes=60)
    if re.search(r"Message: .*(failed to|cannot open|mismatched)", log):
        raise ModelError(f"the digital side did not start cleanly; see {folder / 'model.log'}")

    edges, outputs = read_events(folder / "events.txt", params["divider"]["delay"] - COSIM_DELAY)
    time_s, wave = measure.read_table(folder / "analog.txt", ["vtune", "vcp"])
    reads = []
    for when, entry, value in stimulus:
        if entry == "rd" and value == 1:
            sampled = ref_edge_after(when)
            addr = [v for t, e, v in sorted(stimulus, key=lambda entry: entry[0]) if e == "addr" and t <= when]
            trace_outputs = outputs["rdata"]
            data = None
            for change, level in trace_outputs:
                if change > sampled + PERIOD + PERIOD / 4:
                    break
                data = level
            reads.append((when, addr[-1] if addr else 0, data))
    trace = Trace(edges["ref"], edges["fb"], outputs, reads, edges["tck_rise"], edges["tck_fall"],
                  (time_s, wave["vtune"]), (time_s, wave["vcp"]), folder)
    trace.extras["log"] = log
    return trace


# FIXED-CODE STEP

def fixed_step(params, band, code, n, start_error, release):
    """Codes and switching times that start a fixed-code run with the first fb edge start_error after the first
    ref edge after release. The ring starts from a known phase, so the edge times follow from f(band, vpre)."""
    divide = 8 + n
    fvco = frequency(params, band, params["vpre"])
    first_ref = ref_edge_after(release)
    delay = params["divider"]["delay"]
    edge = divide + 2  # ring edge that clocks the first fb edge, counted from the ring's start
    ring_on = first_ref + start_error - delay - (0.25 + edge) / fvco
    div_release = ring_on + (0.25 + edge - divide + 0.5) / fvco
    if ring_on < 30e-9:
        raise ModelError("the release is too early for the ring to settle to its start phase")
    return {"n": n, "band": band, "pump": code, "release": release, "div_release": div_release, "ring_on": ring_on}


# CONTROLLER'S VIEW OF THE RING

def table_count_errors(params, measured):
    """Each band's count at vpre from the model's table against its count from the ring's own frequency at vpre
    (measured, Hz, band 0 first): [(band, model count, ring count)] and the largest difference. Every band is
    compared, also those that the sweep leaves out, since the table holds them all."""
    table = params["oscillator"]["table"]
    if len(measured) != len(table):
        raise ModelError(f"{len(measured)} bands counted on the ring against {len(table)} in the table")
    rows = [(band, calibration.count_of(frequency(params, band, params["vpre"])), calibration.count_of(value))
            for band, value in enumerate(measured)]
    return rows, max(abs(model - ring) for _, model, ring in rows)


def sweep_counts(params):
    """Band counts as the sweep takes them at vpre."""
    return calibration.band_counts([frequency(params, band, params["vpre"]) for band in range(8)])


def serving_bands(params, table):
    """{N: [bands]} by the controller's reach rule on the model's counts, in the speed class they give."""
    counts = sweep_counts(params)
    speed = speed_class(params, table)
    return {divide: [band for band in range(8) if calibration.band_serves(counts[band], divide, table, speed, band)]
            for divide in range(8, 17)}


def speed_class(params, table):
    return calibration.speed_of_count(sweep_counts(params)[table["speed_band"]], table)


# OPEN LOOP

def filter_response(params, band):
    """Transimpedance of lf into the ring's vtune load. Older parameter files hold one response for each band."""
    response = params["filter"]
    real, imaginary = response["re"], response["im"]
    if isinstance(real, dict):
        real, imaginary = real[str(band)], imaginary[str(band)]
    return np.asarray(response["frequency"]), np.asarray(real) + 1j * np.asarray(imaginary)


def open_loop(params, band, divide, code):
    """Unity-gain frequency and phase margin at the lock voltage, or None where the band can't reach N x 50 MHz:
    Icp(vcp) Z_lf(s) Kvco / (s N) exp(-s Tref / 2)."""
    vlock = lock_voltage(params, band, divide * FREF)
    if vlock is None:
        return None
    icp = 0.5 * (pump_current(params, code, vlock, "up") + pump_current(params, code, vlock, "down"))
    kvco = gain(params, band, vlock)
    frequency_hz, transimpedance = filter_response(params, band)
    s = 2j * math.pi * frequency_hz
    loop_gain = icp * transimpedance * kvco / (s * divide) * np.exp(-s * PERIOD / 2)
    magnitude = np.abs(loop_gain)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] + 1 >= magnitude.size:
        raise ModelError("the open loop never crosses unity gain inside the filter sweep")
    k = above[-1]
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    fc = math.exp(math.log(frequency_hz[k]) + weight * math.log(frequency_hz[k + 1] / frequency_hz[k]))
    phase = np.unwrap(np.angle(loop_gain))
    margin = 180 + math.degrees(phase[k] + weight * (phase[k + 1] - phase[k]))
    return {"fc": fc, "margin": margin, "vlock": vlock, "kvco": kvco, "icp": icp}


# RELOCK SEQUENCE

def step_circuit(start=8):
    """Every ordered pair (a, b) of n = 0 to 8 with a != b exactly once, as one closed walk from start."""
    unused = {a: [b for b in range(9) if b != a] for a in range(9)}
    stack, walk = [start], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def cold_start_stimulus(n, ratio=0x00):
    """Reset released mid-cycle, then CTRL_CLK and CTRL_N written in the first ref cycles."""
    release = REF_PHASE + 2 * PERIOD - SETUP / 2
    stimulus = [(0.0, "rst_b", 0), (release, "rst_b", 1)]
    stimulus += write_register(release + PERIOD, 0x01, ratio)
    stimulus += write_register(release + 2 * PERIOD, 0x00, 0x80 | n)
    return stimulus, release


@dataclass
class Step:
    before: int
    after: int
    write: float      # ref edge that samples the CTRL_N write
    end: float
    settle: float = None
    lock: float = None
    band: int = None
    start_error: float = None
    peak_vcp: float = None


# RELOCK AND COLD START TIMES

SETTLE_BOUND = 1e-9
SETTLED_EDGES = 5     # paired edges inside the window from the settle time on
WINDOW_EDGES = 20     # paired edges a window needs before it is judged


def settle_after(paired, errors, release, end):
    """The paired edge after release from which every error up to end stays within 1 ns, or None if the window
    holds fewer than 20 paired edges or the error is still outside within its last five."""
    paired, errors = np.asarray(paired, dtype=float), np.asarray(errors, dtype=float)
    if paired.shape != errors.shape or not np.all(np.isfinite(errors)) or np.any(np.diff(paired) <= 0):
        raise ModelError("paired edges and errors must be rising times with one finite error each")
    inside = (paired > release) & (paired < end)
    if np.count_nonzero(inside) < WINDOW_EDGES:
        return None
    settle = measure.settle_time(paired[inside], errors[inside], SETTLE_BOUND)
    if settle is not None and settle > paired[inside][-SETTLED_EDGES]:
        return None
    return settle


def first_change(changes, value, after, before=math.inf):
    """Time of the first change of an output to value between after and before, None if there is none."""
    times = [when for when, level in changes if level == value and after < when < before]
    return times[0] if times else None


def cold_start_time(locked, release):
    """Time from the release of reset to the first declared lock."""
    lock = first_change(locked, 1, release)
    if lock is None:
        raise ModelError("the cold start never declared lock")
    return lock - release


def step_run(params, folder, name, walk, first_step, spacing, fscale=None, max_step=RELOCK_STEP):
    """One cold start at walk[0], then an N step to each later entry of walk, spacing apart."""
    stimulus, release = cold_start_stimulus(walk[0])
    steps = []
    for index, (before, after) in enumerate(zip(walk[:-1], walk[1:])):
        when = first_step + index * spacing
        stimulus += write_register(when, 0x00, 0x80 | after)
        edge = ref_edge_after(when + SETUP)
        steps.append(Step(before, after, edge, edge + spacing))
    duration = (steps[-1].end if steps else first_step) + PERIOD
    measures = [f"meas tran peak{index} max v(vcp) from={step.write:.6e} to={step.end:.6e}"
                for index, step in enumerate(steps)]
    trace = run(params, stimulus, duration, folder, fscale=fscale, name=name, measures=measures, max_step=max_step)
    peaks = dict(re.findall(r"^peak(\d+)\s*=\s*(\S+)", trace.extras["log"], re.M))
    try:
        cold = judge_steps(params, trace, steps, release, peaks)
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None
    if steps and release + cold > steps[0].write:
        print(f"# {name}: lock came only after the first N step was written")
    return trace, steps, cold


def judge_steps(params, trace, steps, release, peaks=None):
    """Settle and lock times, band and start error of every step from the trace, and the cold start's time from
    the release of reset to its first declared lock."""
    paired, errors = trace.errors()
    for index, step in enumerate(steps):
        hold_release = first_change(trace.outputs["hold"], 0, step.write, step.end)
        if hold_release is None:
            continue
        step.settle = settle_after(paired, errors, hold_release, step.end)
        step.lock = first_change(trace.outputs["locked"], 1, step.write, step.end)
        step.band = trace.value("band", step.end - PERIOD)
        if step.band is not None:
            step.start_error = frequency(params, step.band, params["vpre"]) / ((8 + step.after) * FREF) - 1
        if peaks and str(index) in peaks:
            step.peak_vcp = float(peaks[str(index)])
    return cold_start_time(trace.outputs["locked"], release)


# BENCH MODEL

FIRST_STEP = 18e-6
# A step that never settles counts its whole spacing, which stays past the 2 us that relock allows, and a step
# that settles at 2 us still has ten reference cycles left for the five that the settle test needs. The slowest
# declared lock on record came 1.46 us after its step, so every step still starts from lock.
SPACING = 2.2e-6
# Every run begins with a cold start of 18 us, so the 72 steps go in one run.
RUNS = 1


def print_steps(steps):
    print("# step n a -> b, band, start frequency error, time to 1 ns, time to lock, peak vcp")
    for step in steps:
        settle = f"{(step.settle - step.write) * 1e6:.3f} us" if step.settle is not None else "never"
        lock = f"{(step.lock - step.write) * 1e6:.3f} us" if step.lock is not None else "no lock"
        error = f"{step.start_error * 100:+.1f}%" if step.start_error is not None else "-"
        peak = f"{step.peak_vcp:.3f} V" if step.peak_vcp is not None else "-"
        print(f"# {step.before} -> {step.after}: band {step.band}, {error}, {settle}, {lock}, {peak}")


def relock_times(steps):
    """Time from each step's write to its settle time, or to the end of its window where it never settled."""
    if not steps:
        raise ModelError("there is no N step to judge")
    times = []
    for step in steps:
        if not step.write < step.end:
            raise ModelError(f"step {step.before} -> {step.after} ends before it starts")
        if step.settle is not None and not step.write < step.settle <= step.end:
            raise ModelError(f"step {step.before} -> {step.after} settles outside its window")
        times.append((step.settle if step.settle is not None else step.end) - step.write)
    return times


def relock_figures(runs):
    """Cold start of each run and relock time of every step; a step that never settles counts its whole window."""
    steps = [step for _, run_steps, _ in runs for step in run_steps]
    times = relock_times(steps)
    for _, _, cold in runs:
        if not cold > 0:
            raise ModelError(f"a cold start of {cold:g} s is not a time after the release")
        spice.figure("coldstart_us", cold * 1e6)
    print_steps(steps)
    worst = int(np.argmax(times))
    print(f"# worst relock: n {steps[worst].before} -> {steps[worst].after}")
    spice.figure("relock_us", times[worst] * 1e6)
    locks = [(step.lock if step.lock is not None else step.end) - step.write for step in steps]
    print(f"# longest time to declared lock: {max(locks) * 1e6:.3f} us")
    print(f"# steps: {len(steps)}, settled: {sum(step.settle is not None for step in steps)}, "
          f"locked: {sum(step.lock is not None for step in steps)}")


def table_check(params):
    rows, worst = table_count_errors(params, params["ring_at_vpre"])
    print(f"# counts at vpre {params['vpre']:.3f} V, band: from the table, from the ring")
    print("# " + ", ".join(f"{band}: {model}, {ring}" for band, model, ring in rows))
    spice.figure("table_count_error", worst)


def margin_figures(params, table, pairs=None):
    """Open loop of every N and band that serves it by the model's counts at vpre, or of the given (N, band)
    pairs; returns the pairs printed."""
    print("# N, band, code, fc (MHz), margin (deg), lock voltage (V), Kvco (MHz/V)")
    stored = pairs is not None
    if not stored:
        serving = serving_bands(params, table)
        pairs = [(divide, band) for divide in range(8, 17) for band in serving[divide]]
        for divide in range(8, 17):
            if not serving[divide]:
                print(f"# no band serves N = {divide} by the model's count at vpre")
    printed = []
    for divide, band in pairs:
        code = pump_table.pump_code(table, params, divide, band)
        result = open_loop(params, band, divide, code)
        if result is None:
            print(f"# {divide}, {band}, {code}: serves by count but can't reach {divide * 50} MHz")
            continue
        print(f"# {divide}, {band}, {code}, {result['fc'] / 1e6:.2f}, {result['margin']:.1f}, "
              f"{result['vlock']:.3f}, {result['kvco'] / 1e6:.0f}")
        spice.figure("phase_margin_deg", result["margin"])
        spice.figure("bandwidth_mhz", result["fc"] / 1e6)
        printed.append((divide, band))
    if not printed and not stored:
        raise ModelError("no band serves any N at this corner")
    return printed


def bench_model():
    where = spice.corner()
    started = time.time()
    params = blocks.measure_blocks(where)
    write_params(params, where.folder / "model_params.json")
    print(f"# parameters from {params['run']}, written to model_params.json")
    print_blocks(params)
    print(f"# block benches took {(time.time() - started) / 60:.1f} min")
    table_check(params)
    # The case files need the parameters alone, and a relock run on a table made from other parameters would
    # judge nothing.
    if float(os.environ.get("SIGNOFF_PARAMS_ONLY", "0")):
        return

    table = calibration.read_table()
    print(f"# sweep counts at vpre: {sweep_counts(params)}, speed class {speed_class(params, table)}")
    judged = margin_figures(params, table)

    walk = step_circuit(0 if where.name.startswith("ff") else 8)
    size = math.ceil((len(walk) - 1) / RUNS)
    parts = [walk[index * size:(index + 1) * size + 1] for index in range(RUNS)]
    started = time.time()
    with ThreadPoolExecutor(spice.workers(RUNS)) as pool:
        futures = [pool.submit(step_run, params, where.folder, f"steps{index}", part, FIRST_STEP, SPACING)
                   for index, part in enumerate(parts)]
        runs = [future.result() for future in futures]
    print(f"# relock runs took {(time.time() - started) / 60:.1f} min, cold starts at n = "
          + ", ".join(str(part[0]) for part in parts))
    relock_figures(runs)

    # The controller counts whole fb edges in its gate, so a band whose count at vpre lies within a fraction of a
    # count of the acceptance limit can serve in the relock runs where the model's truncated count does not. Such
    # pairs are judged too.
    stored = sorted({(8 + step.after, step.band) for _, steps, _ in runs for step in steps if step.band is not None})
    more = [pair for pair in stored if pair not in judged]
    if more:
        print("# pairs that the controller stored in the relock runs beside those above")
        margin_figures(params, table, more)


def print_blocks(params):
    pfd, divider = params["pfd"], params["divider"]
    print(f"# vpre {params['vpre']:.3f} V, PFD edge {pfd['edge_delay'] * 1e12:.0f} ps, minimum pulse "
          f"{pfd['min_pulse'] * 1e12:.0f} ps, late threshold {pfd['late_lag'] * 1e12:.0f} / "
          f"{pfd['late_lead'] * 1e12:.0f} ps (lag / lead), late {pfd['late_delay'] * 1e12:.0f} ps after ref falls, "
          f"divider {divider['delay'] * 1e12:.0f} ps")
    for band, row in enumerate(params["oscillator"]["table"]):
        print(f"# band {band}: " + ", ".join(f"{f / 1e6:.0f}" for f in row) + " MHz at "
              + ", ".join(f"{v:g}" for v in params["oscillator"]["volts"]) + " V")


# BENCH LOOP

def comparison_params(where, settled, pfd, pump_one):
    """Model parameters for the fixed-code comparison from the loop bench's own decks: the oscillator table's rows
    of the bands it ran, the pump at the code in use and the PFD's edge delay and minimum pulse. Bands and codes
    that were not measured run at zero, so a run on the wrong row or code can't lock."""
    code = settled["code"]
    volts = [float(level) for level in settled["volts"]]
    rows = {int(band): [float(value) for value in row] for band, row in settled["rows"].items()}
    if settled["band"] not in rows:
        raise ModelError(f"no table row was measured for band {settled['band']}")
    for band, row in rows.items():
        if len(row) != len(volts) or not 0 <= band < 8:
            raise ModelError(f"table row of band {band} has {len(row)} points against {len(volts)} voltages")
    table = [rows.get(band, [0.0] * len(volts)) for band in range(8)]
    if code not in pump_one["up"] or code not in pump_one["down"]:
        raise ModelError(f"the pump was not measured at code {code}")
    idle = [0.0] * len(pump_one["volts"])
    pump = {"volts": pump_one["volts"],
            "up": {other: pump_one["up"][code] if other == code else idle for other in range(8)},
            "down": {other: pump_one["down"][code] if other == code else idle for other in range(8)}}
    # Nothing reads late without the controller, so its threshold lies past half a period.
    pfd = {"edge_delay": pfd["edge_delay"], "min_pulse": pfd["min_pulse"], "late_lag": PERIOD / 2,
           "late_lead": PERIOD / 2, "late_delay": 1e-12}
    # The divider's lag shifts every fb edge alike, and the comparison's start correction takes it out, so the
    # model gets none beyond the digital side's own output delay.
    divider = {"delay": COSIM_DELAY + 1e-12}
    return {"run": blocks.run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
            "models": blocks.models_lines(where), "vpre": settled["vpre"], "pump": pump, "pfd": pfd,
            "divider": divider, "oscillator": {"volts": volts, "table": table}}


def settling_comparison(params, settled, folder):
    """The model on the settling run's starting step: same band, code, start error and release, with its own
    oscillator table. Returns the model's errors beside the settling run's, cycle by cycle."""
    band, code = settled["band"], settled["code"]
    paired, errors = np.asarray(settled["paired"]), np.asarray(settled["errors"])
    shift = ref_edge_after(settled["release"]) - paired[0]
    release = settled["release"] + shift
    duration = paired[-1] + shift + PERIOD
    start = errors[0]
    # The first run only places the ring's start. Its first paired edge gives one correction for the trap
    # method's small frequency error, so it stops a few cycles after the release.
    for stop in (release + 4 * PERIOD, duration):
        fixed = fixed_step(params, band, code, 8, start, release)
        trace = run(params, [], stop, folder, name="compare", fixed=fixed)
        model_paired, model_errors = trace.errors()
        model_errors = model_errors[model_paired > release]
        model_paired = model_paired[model_paired > release]
        if model_paired.size == 0:
            raise ModelError("the model gave no paired edge after the release")
        start -= model_errors[0] - errors[0]
    model_errors, errors, paired = matched_errors(model_errors, errors, paired)
    model_vtune = (trace.vtune[0] - shift, trace.vtune[1])
    return model_vtune, model_errors, errors, paired


def matched_errors(model_errors, errors, paired):
    """The two error sequences cut to a common length, which must hold nine tenths of the settling run's."""
    count = min(len(model_errors), len(errors))
    if count < 0.9 * len(errors) or count < 2:
        raise ModelError(f"the model paired {len(model_errors)} edges against the settling run's {len(errors)}")
    return np.asarray(model_errors)[:count], np.asarray(errors)[:count], np.asarray(paired)[:count]


def model_error(model_errors, errors):
    """Largest difference between the model's and the settling run's phase errors, in percent of the starting
    error, and the cycle where it lies."""
    model_errors = np.asarray(model_errors, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if model_errors.shape != errors.shape or errors.size < 2:
        raise ModelError("the model's and the settling run's errors must be two sequences of one length")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(errors)):
        raise ModelError("a phase error that is not a number")
    step = abs(errors[0])
    if step == 0:
        raise ModelError("the settling run started with no phase error")
    difference = np.abs(model_errors - errors)
    worst = int(np.argmax(difference))
    return 100 * difference[worst] / step, worst


def pfd_lock(where):
    spice.run(blocks.pfd_lock_deck(where), where.folder / "pfd_lock.sp")
    return blocks.read_pfd_lock(where)


def bench_loop():
    where = spice.corner()

    def beside(band, code, pool):
        return {"pfd": pool.submit(pfd_lock, where), "pump": pool.submit(blocks.pump_at, where, code)}

    settled = loop.settling_bench(where, blocks.table_rows, form="split", beside=beside)
    params = comparison_params(where, settled, settled["beside"]["pfd"], settled["beside"]["pump"])
    write_params(params, where.folder / "comparison_params.json")
    pfd = params["pfd"]
    print(f"# comparison from {params['run']}: PFD edge {pfd['edge_delay'] * 1e12:.0f} ps, minimum pulse "
          f"{pfd['min_pulse'] * 1e12:.0f} ps, band {settled['band']} row "
          + ", ".join(f"{f / 1e6:.0f}" for f in params["oscillator"]["table"][settled["band"]]) + " MHz at "
          + ", ".join(f"{v:g}" for v in params["oscillator"]["volts"]) + " V")
    model_vtune, model_errors, errors, paired = settling_comparison(params, settled, where.folder)
    np.savetxt(where.folder / "model_errors.txt", np.c_[paired, errors, model_errors],
               header="ref edge (s), settling run error (s), model error (s)")
    np.savetxt(where.folder / "model_vtune.txt", np.c_[model_vtune[0], model_vtune[1]], header="time (s), model vtune (V)")
    percent, worst = model_error(model_errors, errors)
    print(f"# model on band {settled['band']}, code {settled['code']}, start {errors[0] * 1e9:.3f} ns "
          f"(model {model_errors[0] * 1e9:.3f} ns), {errors.size} cycles compared")
    print(f"# largest difference {abs(model_errors[worst] - errors[worst]) * 1e12:.0f} ps at cycle {worst}")
    spice.figure("model_error_pct", percent)


# CASE FILES

CASES = spice.ROOT / "tests" / "cases"
CASE_CORNERS = ("tt", "ss_hot", "ff_cold")
# Drift ends on each process: -40 C at 1.89 V (cold) and 105 C at 1.71 V (hot). ss hot and ff cold are the
# corners ss_hot and ff_cold themselves, so their files serve both.
DRIFT_ENDS = {"tt_cold": "tt", "tt_hot": "tt", "ss_cold": "ss_hot", "ff_hot": "ff_cold"}


def write_cases(folder):
    """Copy the model bench's parameters from folder (model_CORNER.json) into tests/cases, and write each drift end
    (table_END.json, an oscillator table alone, and preset_END.json, its preset level) as its corner's parameters
    with that table and vpre. Whatever is missing is listed, and the call fails after writing the rest."""
    folder = Path(folder)
    missing = [f"model_{corner}.json" for corner in CASE_CORNERS if not (folder / f"model_{corner}.json").exists()]
    if missing:
        raise ModelError(f"{folder} lacks " + ", ".join(missing))
    for corner in CASE_CORNERS:
        write_params(read_params(folder / f"model_{corner}.json"), CASES / f"model_{corner}.json")
    written = len(CASE_CORNERS)
    for end, corner in DRIFT_ENDS.items():
        sources = [folder / f"table_{end}.json", folder / f"preset_{end}.json"]
        if not all(source.exists() for source in sources):
            missing += [source.name for source in sources if not source.exists()]
            continue
        base = read_params(folder / f"model_{corner}.json")
        try:
            table, preset = (json.loads(source.read_text()) for source in sources)
            # Calibration counts at the drift end's own preset level, which lies up to 0.22 V from the corner's.
            drift = dict(base, oscillator=table["oscillator"], vdd=table["vdd"], temp=table["temp"],
                         vpre=preset["vpre"],
                         run=f"{base['run']}; oscillator table from {table['run']}; vpre from {preset['run']}")
        except (OSError, ValueError, KeyError) as error:
            raise ModelError(f"unreadable drift table {end}: {error}") from None
        write_params(drift, CASES / f"model_{end}.json")
        written += 1
    print(f"wrote {written} parameter files into tests/cases")
    if missing:
        raise ModelError(f"{folder} lacks " + ", ".join(missing))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=("model", "loop"))
    parser.add_argument("--write-cases", metavar="FOLDER", help="copy the runs' parameters from FOLDER")
    args = parser.parse_args()
    if args.write_cases:
        write_cases(args.write_cases)
    elif args.bench == "loop":
        bench_loop()
    elif args.bench == "model":
        if float(os.environ.get("SIGNOFF_PRESET_ONLY", "0")):
            where = spice.corner()
            preset = blocks.measure_preset(where)
            write_params(preset, where.folder / "model_preset.json")
            print(f"# vpre {preset['vpre']:.3f} V")
        elif float(os.environ.get("SIGNOFF_TABLE_ONLY", "0")):
            where = spice.corner()
            table = blocks.measure_table(where)
            write_params(table, where.folder / "model_table.json")
            for band, row in enumerate(table["oscillator"]["table"]):
                print(f"# band {band}: " + ", ".join(f"{f / 1e6:.0f}" for f in row) + " MHz")
        else:
            bench_model()
    else:
        parser.error("give --bench model, --bench loop or --write-cases")


if __name__ == "__main__":
    main()
