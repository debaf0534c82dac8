#!/usr/bin/env python3
"""Crusa real-number model against the transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tempco

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "crusa_model.vvp"
STEP_DECK = ROOT / "benches" / "step.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 2.15
SLOT = 15.625e-6
TRANSFER_LEVEL = 0.05
X_SHIFT = 0.03
RSHUNT = 1e15
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")

# Test mode, the step 0.11 ms after ready as in the transistor step bench
# The model releases its reset at 40 us and the transistor decks at 300 us, so the same step
# comes at 5.2 ms on the model and at 5.45 ms on the transistors.
TEST_RUN = {"test": 1, "step_s": 5.2e-3, "step_v": 0.02, "stop_s": 17.3e-3,
            "steps_per_slot": 8, "record_every": 1, "record_from_s": 0.0}
TEST_FIT = ["--step", "5.2e-3", "--length", "12e-3"]
TRANSISTOR_FIT = ["--step", "5.45e-3", "--length", "12e-3"]

# Production captures in test mode, steps at these times after reset, and the long record
CAPTURE_STEPS_S = (5.2e-3, 6e-3, 7e-3, 8e-3, 10e-3, 15e-3, 20e-3, 30e-3)
CAPTURE_LENGTH_S = 12e-3
RECORD_LENGTH_S = 60e-3

# Normal mode, a step well after ready and a record of seven time constants
NORMAL_RUN = {"test": 0, "step_s": 0.08, "step_v": 0.02, "stop_s": 1.28,
              "steps_per_slot": 4, "record_every": 8, "record_from_s": 0.075}
NORMAL_FIT = ["--step", "0.08", "--length", "1.2", "--guess-fhp", "1", "--guess-fp", "150"]

# The other corner settings: code, nominal corner, step time, record length, steps per slot and
# record spacing. Each step comes well after that setting's ready (33 ms, 17 ms and 257 ms after
# the model's reset). One step a slot moved no fit by over 0.02 % against four, but a record
# coarser than 31 us at the faster settings misled the fit's test for the second pole near
# 200 Hz and moved their corners by up to 8 %.
SETTINGS = {
    "500hz": (1, 1.98, 0.05, 0.6, 1, 2),
    "1khz": (2, 3.96, 0.03, 0.3, 1, 2),
    "62hz": (3, 0.2475, 0.32, 3.2, 1, 8),
}


def fail(message):
    print(f"model_bench: {message}", file=sys.stderr)
    sys.exit(1)


def agreement(model, transistor):
    """Percent by which the model's corner misses the transistors'."""
    if not transistor > 0 or not model > 0:
        raise ValueError(f"a corner is not positive: model {model}, transistor {transistor}")
    return 100 * abs(model - transistor) / transistor


def capture_spread(readings):
    """Highest capture reading over lowest, less one, in percent."""
    if len(readings) < 2:
        raise ValueError("needs at least two capture readings")
    if not min(readings) > 0:
        raise ValueError(f"a capture reading is not positive: {readings}")
    return 100 * (max(readings) / min(readings) - 1)


def capture_error(readings, reference):
    """Largest error of a capture reading against the long record's corner, in percent."""
    if not readings:
        raise ValueError("no capture readings")
    if not reference > 0 or not min(readings) > 0:
        raise ValueError(f"a corner is not positive: {readings} against {reference}")
    return max(100 * abs(reading - reference) / reference for reading in readings)


def capture_run(step_s, length_s):
    """A test-mode run and its fit for a step at step_s, recorded for length_s."""
    run = {"test": 1, "step_s": step_s, "step_v": 0.02, "stop_s": step_s + length_s + 1e-4,
           "steps_per_slot": 8, "record_every": 1, "record_from_s": step_s - 1e-4}
    return run, ["--step", f"{step_s:.6g}", "--length", f"{length_s:.6g}"]


def setting_run(code, nominal_hz, step_s, length_s, steps_per_slot, record_every):
    """A normal-mode run and its fit at one corner setting."""
    if code not in (0, 1, 2, 3):
        raise ValueError(f"corner setting {code} is not 0 to 3")
    if not 0 < step_s < length_s or not nominal_hz > 0:
        raise ValueError(f"a step at {step_s} s with a {length_s} s record and a corner of "
                         f"{nominal_hz} Hz")
    run = {"test": 0, "corner": code, "step_s": step_s, "step_v": 0.02,
           "stop_s": step_s + length_s + 1e-3, "steps_per_slot": steps_per_slot,
           "record_every": record_every, "record_from_s": step_s - 5e-3}
    fit_args = ["--step", f"{step_s:.6g}", "--length", f"{length_s:.6g}",
                "--guess-fhp", f"{nominal_hz:.6g}", "--guess-fp", "150"]
    return run, fit_args


def side_nets(side):
    return {"x": f"x{side}", "in": f"in{side}", "fb": f"fb{side}",
            "sa": f"xsafr{side}_sa", "sb": f"xsafr{side}_sb",
            "cc": f"xsafr{side}_cc", "cl": f"xsafr{side}_cl"}


def read_core(text):
    """MIM units between each pair of nets and wiring capacitance of crusa_core."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(r"^\.subckt\s+crusa_core\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"expected one crusa_core subcircuit, found {len(starts)}")
    units = Counter()
    wires = defaultdict(float)
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        fields = line.split()
        where = f"line {number + 1}"
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0][0] in "Xx":
            if MIM not in fields:
                continue
            if fields.index(MIM) != 3:
                raise ValueError(f"{where}: a MIM capacitor needs two nets: {line}")
            size = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            try:
                width, length = float(size["w"]), float(size["l"])
            except (KeyError, ValueError):
                raise ValueError(f"{where}: a MIM capacitor without its size: {line}") from None
            if abs(width - UNIT_SIDE) > 1e-6 or abs(length - UNIT_SIDE) > 1e-6:
                raise ValueError(f"{where}: a MIM capacitor that is not one unit: {line}")
            units[frozenset(fields[1:3])] += 1
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"{where}: a capacitor needs two nets and a value: {line}")
            try:
                value = float(fields[3])
            except ValueError:
                raise ValueError(f"{where}: not a capacitance: {line}") from None
            if not value >= 0:
                raise ValueError(f"{where}: not a capacitance: {line}")
            wires[frozenset(fields[1:3])] += value
        else:
            raise ValueError(f"{where}: not a device of a C-only extraction: {line}")
    else:
        raise ValueError("crusa_core has no .ends")
    return units, wires


def side_capacitances(units, wires, side, unit):
    """A side's capacitances for the differential half-circuit, in F."""
    own = side_nets(side)
    other = side_nets("n" if side == "p" else "p")

    def wire(a, b):
        return wires.get(frozenset((a, b)), 0.0)

    def total(net):
        return sum(value for pair, value in wires.items() if net in pair and len(pair) == 2)

    def count(a, b):
        found = units.get(frozenset((a, b)), 0)
        if found == 0:
            raise ValueError(f"no MIM unit between {a} and {b}")
        return found

    for net in own.values():
        if total(net) == 0:
            raise ValueError(f"net {net} has no wiring capacitance")

    # Count a coupling to the other side's copy of a net twice, and one to the other
    # side's far plate as negative, because the two sides move in opposite senses
    return {
        "c_in": count(own["x"], own["in"]) * unit
                + wire(own["x"], own["in"]) - wire(own["x"], other["in"]),
        "c_f": count(own["x"], own["fb"]) * unit
               + wire(own["x"], own["fb"]) - wire(own["x"], other["fb"]),
        "c_xb": wire(own["x"], own["sb"]) - wire(own["x"], other["sb"]),
        "c_a": count(own["sa"], "vssa") * unit + total(own["sa"]) + wire(own["sa"], other["sa"]),
        "c_b": count(own["sb"], "vssa") * unit + total(own["sb"]) + wire(own["sb"], other["sb"]),
        "c_ccl": count(own["cc"], own["cl"]) * unit + wire(own["cc"], own["cl"]),
    }


def core_capacitances(units, wires, unit):
    """Both sides' capacitances, averaged."""
    sides = [side_capacitances(units, wires, side, unit) for side in "pn"]
    return {name: (sides[0][name] + sides[1][name]) / 2 for name in sides[0]}


def tail_devices(text):
    """Names of the PMOS tail units of the OTA, as ngspice knows them in xcore."""
    names = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].startswith("sky130_fd_pr__pfet"):
            continue
        if fields[2] == "vbp" and {fields[1], fields[3]} == {"vdda", "xota_tailp"}:
            names.append(f"@m.xcore.{fields[0].lower()}.m{fields[5]}[id]")
    if not names:
        raise ValueError("no PMOS tail unit on xota_tailp")
    return names


def read_figures(text, names):
    """Each name printed once as 'name = number' by ngspice or the model."""
    found = defaultdict(list)
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)].append(float(match.group(2)))
    values = {}
    for name in names:
        if len(found[name]) != 1:
            raise ValueError(f"expected one '{name} = ...' line, found {len(found[name])}")
        values[name] = found[name][0]
    return values


def deck_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
        "set norefvalue\n")


def run_spice(folder, text, names):
    """Simulate a deck in its folder and read its figures."""
    deck_folder(folder)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    try:
        return read_figures(output, names)
    except ValueError as error:
        raise RuntimeError(f"{folder}/run.log: {error}") from None


STATIC_PHASES = """\
* Static phases through kit buffers, s1 and chg closed, test buffer on
xbs1   vddd 0 0 vddd vddd s1    sky130_fd_sc_hd__buf_2
xbs1b  0    0 0 vddd vddd s1b   sky130_fd_sc_hd__buf_2
xbchg  vddd 0 0 vddd vddd chg   sky130_fd_sc_hd__buf_2
xbxfer 0    0 0 vddd vddd xfer  sky130_fd_sc_hd__buf_2
xbhold 0    0 0 vddd vddd hold  sky130_fd_sc_hd__buf_2
xbben  vddd 0 0 vddd vddd bufen sky130_fd_sc_hd__buf_2
"""


def ota_deck(header, netlist, tails):
    """Operating point, transconductance, loads and CM loop of the amplifier."""
    saves = " ".join(tails)
    tail_sum = " + ".join(f"abs({name})" for name in tails)
    return f"""Crusa OTA and loads for the model
.include {header}
.include {netlist}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
{STATIC_PHASES}
* Quiet input through 1 kOhm
vcmin cm 0 {{vdd/2}}
vinp inp0 cm dc 0 ac 0
vinn inn0 cm dc 0 ac 0
rinp inp0 inp 1k
rinn inn0 inn 1k

* Amplifier with the OTA's output current sensed and the loops broken at fb
xcore inp inn otap otan fbp fbn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda 0 vddd 0 crusa_core
xbias bufen vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias
xbuf outp outn tpp tpn bufen vbufp vbufn vdda 0 crusa_testbuf
vsp otap outp 0
vsn otan outn 0
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0
cop outp 0 1p
con outn 0 1p
ctpp tpp 0 50p
rtpp tpp 0 1meg
ctpn tpn 0 50p
rtpn tpn 0 1meg

* Short the outputs differentially for the transconductance, or drive them through it
cbig outp cbn 1
vt cbn outn dc 0 ac 0

* Tie each x to vx through 1 TH, as the static benches do
lxp xcore.xp xtiep 1T
lxn xcore.xn xtien 1T
rxp xtiep vx 1k
rxn xtien vx 1k
.nodeset v(outp)=0.76 v(outn)=0.76 v(fbp)=0.76 v(fbn)=0.76 v(xcore.xota_cmfb)={{vdd-0.82}}
+ v(vx)=0.56 v(vcm)=0.80 v(xcore.xp)=0.56 v(xcore.xn)=0.56
.options rshunt={RSHUNT:g}

* One unit capacitor on its own
vunit unit 0 dc 0 ac 1
xunit unit 0 {MIM} w={UNIT_SIDE} l={UNIT_SIDE}

.control
save all lxp#branch lxn#branch {saves}
op
let vx_v = v(vx)
let vcm_v = v(vcm)
let x_off_mv = 1000*(v(xcore.xp) - v(vx))
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let i_sat = {tail_sum}
print vx_v vcm_v x_off_mv out_cm_mv i_sat

* Leakage out of each x, less the shunt's own current
let i_leak_p = -lxp#branch - v(xcore.xp)/{RSHUNT:g}
let i_leak_n = -lxn#branch - v(xcore.xn)/{RSHUNT:g}
print i_leak_p i_leak_n

* Drive the inputs with the outputs shorted
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 100 100
let i_d = vsp#branch - vsn#branch
let x_d = v(xcore.xp) - v(xcore.xn)
let in_d = v(inp) - v(inn)
let gm_s = -real(i_d/x_d)
let in_over_x = real(in_d/x_d)
let c_unit = abs(imag(vunit#branch))/(2*pi*100)
print gm_s in_over_x c_unit

* Drive the outputs through the short
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vt[acmag] = 1
ac lin 1 100 100
let i_re = real(vsp#branch - vsn#branch)
let i_im = imag(vsp#branch - vsn#branch)
let x_re = real(v(xcore.xp) - v(xcore.xn))
let x_im = imag(v(xcore.xp) - v(xcore.xn))
let o_re = real(v(outp) - v(outn))
let o_im = imag(v(outp) - v(outn))
print i_re i_im x_re x_im o_re o_im

* Inject current into the outputs without the short
alter @vt[acmag] = 0
alter cbig = 1e-18
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac lin 1 1e3 1e3
let c_out = imag(1/v(outp))/(2*pi*1e3)
print c_out

* Common-mode loop gain by Tian's method
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 20 10 10meg
let tv_cm = -(v(outp) + v(outn))/(v(fbp) + v(fbn))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 0
ac dec 20 10 10meg
let ib = -(vtp#branch + vtn#branch)
let ti_cm = (2 - ib)/ib
let t_cm = (ac4.tv_cm*ti_cm - 1)/(ac4.tv_cm + ti_cm + 2)
let mag_cm = mag(t_cm)
meas ac f_cm when mag_cm=1 fall=last
.endc
.end
"""


def pwl(levels, start_high):
    """A PWL source from edges (time, level) on the logic supply."""
    points = [f"0 {{vddd}}" if start_high else "0 0"]
    level = start_high
    for time, high in levels:
        if high == level:
            continue
        before = "{vddd}" if level else "0"
        after = "{vddd}" if high else "0"
        points += [f"{time:.6g} {before}", f"{time + 1e-9:.6g} {after}"]
        level = high
    return "pwl(" + " ".join(points) + ")"


def transfer_deck(header, netlist, vcm, vx, level, shift=0.0):
    """One transfer with x held at vx plus shift and each output at vcm plus or minus level."""
    start = 40e-6
    phases = {
        "s1": (True, [(5e-6, False), (start, True), (start + SLOT, False)]),
        "s1b": (True, [(start - SLOT, False), (start + 2 * SLOT, True), (start + 3 * SLOT, False)]),
        "chg": (True, [(start, False), (start + 3 * SLOT, True)]),
        "xfer": (False, [(start + SLOT, True), (start + 2 * SLOT, False)]),
    }
    sources = "\n".join(f"v{name} {name}in 0 {pwl(edges, high)}"
                        for name, (high, edges) in phases.items())
    buffers = "\n".join(f"xb{name} {name}in 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2"
                        for name in phases)
    begin, end = start - 1e-6, start + 4 * SLOT - 1e-6
    return f"""Crusa transfer charge for the model
.include {header}
.include {netlist}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* One sample period with a transfer, after the sequence of the logic
{sources}
{buffers}
xbhold 0 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* Quiet input through 1 kOhm
vcmin cm 0 {{vdd/2}}
rinp cm inp 1k
rinn cm inn 1k

xcore inp inn otap otan fbp fbn s1 s1b chg xfer hold vcm vx vbp vbn vcp vcn vdda 0 vddd 0 crusa_core
xbias 0 vbp vbn vcp vcn vcm vx vbufp vbufn bias_good vdda 0 vddd 0 crusa_bias

* Hold the outputs and x at fixed levels
* Fixed sources, not copies of vcm and vx, because the switch edges kick those
* references by millivolts and the copies would carry the kicks into every capacitor.
* x is held through 1 kOhm, because at ss_cold the bare source's current stopped the time
* step at chg's edge; with 7 pF on x that delays the charge by 7 ns.
vfbp fbp 0 {vcm + level:.6f}
vfbn fbn 0 {vcm - level:.6f}
vop otap 0 {vcm + level:.6f}
von otan 0 {vcm - level:.6f}
vxp xpin 0 {vx + shift:.6f}
vxn xnin 0 {vx + shift:.6f}
rxp xpin xcore.xp 1k
rxn xnin xcore.xn 1k
.nodeset v(xcore.xota_cmfb)={{vdd-0.82}} v(vx)={vx:.4f} v(vcm)={vcm:.4f}

* Gear integration and tight charge tolerances
* Trapezoidal integration rings in the fixed sources' currents, and the default chgtol of
* 10 fC is ten times the charge of a transfer, which read 14.5 fF for C_C at ss_cold
* instead of the 18.5 fF found with these settings.
.options rshunt=1e15 method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18

* Largest time step of 50 ns
* Against 10 ns it moved each side's charge by under 0.05 % and took 40 % less time.
.control
save vxp#branch vxn#branch
tran 10n {start + 4.5 * SLOT:.6g} 0 50n
meas tran q_p integ vxp#branch from={begin:.6g} to={end:.6g}
meas tran q_n integ vxn#branch from={begin:.6g} to={end:.6g}
.endc
.end
"""


def model_parameters(core, ota, plus, minus, shifted, vdd):
    """The model's parameters from the extraction and the block simulations."""
    parameters = {name: core[name] for name in ("c_in", "c_f", "c_xb", "c_a", "c_b", "c_ccl")}

    # Transfer: charge that reaches x with C_C at vcm +/- level, both sides
    slope = ((plus["q_p"] - minus["q_p"]) - (plus["q_n"] - minus["q_n"])) / (4 * TRANSFER_LEVEL)
    parameters["c_p"] = slope - core["c_ccl"]
    returned = 0.0
    for side in "pn":
        common = (plus[f"q_{side}"] + minus[f"q_{side}"]) / 2
        parameters[f"q_inj_{side}"] = common - parameters["c_p"] * (ota["vcm_v"] - ota["vx_v"])
        returned += (common - shifted[f"q_{side}"]) / X_SHIFT / 2

    # Middle node: what a transfer returns from x to vx beyond C_C, from x held off vx
    parameters["c_m"] = returned - slope

    # Amplifier: x's own capacitance, output conductance and load
    parameters["g_m"] = ota["gm_s"]
    parameters["c_x"] = (core["c_in"] * ota["in_over_x"] - core["c_in"] - core["c_f"]
                         - core["c_xb"])
    current = complex(ota["i_re"], ota["i_im"])
    x_level = complex(ota["x_re"], ota["x_im"])
    output = complex(ota["o_re"], ota["o_im"])
    parameters["g_o"] = -((current + ota["gm_s"] * x_level) / output).real
    rest = core["c_in"] + parameters["c_x"] + core["c_xb"]
    series = core["c_f"] * rest / (core["c_f"] + rest)
    parameters["c_l"] = ota["c_out"] - core["c_a"] - series
    parameters["g_cm"] = 2 * math.pi * ota["f_cm"] * ota["c_out"]
    parameters["i_sat"] = ota["i_sat"]
    parameters["i_leak_p"] = ota["i_leak_p"]
    parameters["i_leak_n"] = ota["i_leak_n"]
    parameters["vcm"] = ota["vcm_v"]
    parameters["vx"] = ota["vx_v"]
    parameters["vin"] = vdd / 2

    for name in ("c_in", "c_f", "c_a", "c_b", "c_ccl", "c_p", "c_m", "c_x", "c_l", "g_m", "g_o",
                 "g_cm", "i_sat"):
        if not parameters[name] > 0:
            raise ValueError(f"{name} = {parameters[name]:.4g} is not positive")
    return parameters


def run_model(folder, parameters, run, fit_args):
    """Run the model once and fit its step."""
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in run.items()]
    arguments.append("+record=record.txt")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(MODEL), *arguments], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or "error" in output.lower():
        raise RuntimeError(f"the model failed in {folder}, see run.log")
    try:
        figures = read_figures(output, ["ready_s", "x_at_step_mv"])
    except ValueError as error:
        raise RuntimeError(f"{folder}/run.log: {error}") from None
    if not 0 < figures["ready_s"] < run["step_s"]:
        raise RuntimeError(f"ready is low at the step in {folder}")

    # Keep the fit on one thread, because OpenBLAS otherwise starts one for each core and
    # doubles the fit's CPU time without shortening it.
    fit = subprocess.run([sys.executable, str(ROOT / "tools" / "fit_corner.py"),
                          str(folder / "record.txt"), *fit_args],
                         capture_output=True, text=True,
                         env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})
    (folder / "fit.log").write_text(fit.stdout + fit.stderr)
    if fit.returncode != 0:
        raise RuntimeError(f"the fit failed in {folder}: {fit.stderr.strip()}")
    return tempco.read_figure(fit.stdout, "fhp_hz"), figures


def write_parameters(path, parameters, corner):
    lines = [f"# Crusa model parameters at {corner}, written by tools/model_bench.py; do not edit"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters written by write_parameters."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a parameter: {line}")
        parameters[match.group(1)] = float(match.group(2))
    if not parameters:
        raise ValueError(f"{path} holds no parameters")
    return parameters


def simulate_blocks(pool, work, header, netlist, tails, units, wires, vdd, corner):
    """The model's parameters from the OTA deck and the three transfer decks."""
    print("model_bench: simulating the OTA and its loads", file=sys.stderr)
    ota = pool.submit(run_spice, work / "ota", ota_deck(header, netlist, tails),
                      ["vx_v", "vcm_v", "x_off_mv", "out_cm_mv", "i_sat", "gm_s",
                       "in_over_x", "c_unit", "i_re", "i_im", "x_re", "x_im",
                       "o_re", "o_im", "c_out", "f_cm", "i_leak_p", "i_leak_n"]).result()
    if abs(ota["x_off_mv"]) > 20:
        raise RuntimeError(f"x is {ota['x_off_mv']:.1f} mV off vx at the operating point")

    print("model_bench: simulating the transfer charge", file=sys.stderr)
    runs = (("plus", TRANSFER_LEVEL, 0.0), ("minus", -TRANSFER_LEVEL, 0.0),
            ("x_shifted", 0.0, X_SHIFT))
    transfers = [pool.submit(run_spice, work / f"transfer_{name}",
                             transfer_deck(header, netlist, ota["vcm_v"], ota["vx_v"], level,
                                           shift), ["q_p", "q_n"])
                 for name, level, shift in runs]
    plus, minus, shifted = (job.result() for job in transfers)

    core = core_capacitances(units, wires, ota["c_unit"])
    parameters = model_parameters(core, ota, plus, minus, shifted, vdd)
    write_parameters(work / "model_params.txt", parameters, corner)
    return ota, parameters


def run_captures(pool, work, parameters):
    """The production capture at every step time and the long record, on the model."""
    print(f"model_bench: fitting {len(CAPTURE_STEPS_S)} captures and a "
          f"{RECORD_LENGTH_S * 1e3:g} ms record", file=sys.stderr)
    jobs = []
    for step_s in CAPTURE_STEPS_S:
        run, fit_args = capture_run(step_s, CAPTURE_LENGTH_S)
        jobs.append(pool.submit(run_model, work / f"capture_{step_s * 1e6:.0f}us",
                                parameters, run, fit_args))
    run, fit_args = capture_run(CAPTURE_STEPS_S[0], RECORD_LENGTH_S)
    record = pool.submit(run_model, work / "record", parameters, run, fit_args)
    readings = [job.result()[0] for job in jobs]
    return readings, record.result()[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="run no transistor step, and fit the production capture "
                             "at several step times on the model")
    args = parser.parse_args(argv)

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        fail(f"{error.args[0]} is not set")
    except ValueError as error:
        fail(str(error))

    # Read the extraction
    print(f"model_bench: reading {netlist}", file=sys.stderr)
    try:
        text = netlist.read_text()
        units, wires = read_core(text)
        for side in "pn":
            side_capacitances(units, wires, side, 1.0)
        tails = tail_devices(text)
    except (OSError, ValueError) as error:
        fail(str(error))
    if not MODEL.exists():
        fail(f"{MODEL} is not built; run make all")

    # Two runs at a time, the transistor step beside the rest
    with ThreadPoolExecutor(2) as pool:
        transistor = None
        if not args.model_only:
            print("model_bench: simulating the transistor step", file=sys.stderr)
            try:
                tempco.write_deck(work / "transistor", header, netlist, STEP_DECK, temperature)
            except (OSError, ValueError) as error:
                fail(str(error))
            transistor = pool.submit(tempco.run_one, work / "transistor", TRANSISTOR_FIT)

        try:
            ota, parameters = simulate_blocks(pool, work, header, netlist, tails, units,
                                              wires, vdd, corner)

            # Run the model
            print("model_bench: running the model", file=sys.stderr)
            # Start the longest record first, so the two workers end together
            setting_jobs = {}
            if args.model_only:
                for name, setting in sorted(SETTINGS.items(), key=lambda item: -item[1][3]):
                    run, fit_args = setting_run(*setting)
                    setting_jobs[name] = pool.submit(run_model, work / f"model_normal_{name}",
                                                     parameters, run, fit_args)
            normal_job = pool.submit(run_model, work / "model_normal", parameters, NORMAL_RUN,
                                     NORMAL_FIT)
            if args.model_only:
                readings, fhp_record = run_captures(pool, work, parameters)
                spread_pct = capture_spread(readings)
                error_pct = capture_error(readings, fhp_record)
            else:
                fhp_test, test_figures = pool.submit(run_model, work / "model_test", parameters,
                                                     TEST_RUN, TEST_FIT).result()
            fhp_normal, normal_figures = normal_job.result()
            fhp_settings = {name: job.result()[0] for name, job in setting_jobs.items()}

            if transistor is not None:
                print("model_bench: waiting for the transistor step", file=sys.stderr)
                fhp_transistor = transistor.result()
                agreement_pct = agreement(fhp_test, fhp_transistor)
        except (RuntimeError, ValueError, OSError) as error:
            if transistor is not None:
                transistor.cancel()
            fail(str(error))

    # Parameters in readable units
    scale = {"c_": (1e15, "ff"), "g_": (1e9, "ns"), "i_leak": (1e15, "fa"), "i_": (1e9, "na"),
             "q_": (1e15, "fc"), "v": (1e3, "mv")}
    for name, value in parameters.items():
        factor, unit = next(item for prefix, item in scale.items() if name.startswith(prefix))
        print(f"{name}_{unit} = {value * factor:.5g}")
    print(f"c_c_units = {(parameters['c_ccl'] + parameters['c_p']) / ota['c_unit']:.4g}")
    print(f"c_unit_ff = {ota['c_unit'] * 1e15:.5g}")
    print(f"f_cm_hz = {ota['f_cm']:.5g}")
    print(f"x_normal_mv = {normal_figures['x_at_step_mv']:.4g}")
    print(f"fhp_normal_hz = {fhp_normal:.5g}")

    if args.model_only:
        for name in SETTINGS:
            print(f"fhp_normal_{name}_hz = {fhp_settings[name]:.5g}")
        for step_s, reading in zip(CAPTURE_STEPS_S, readings):
            print(f"fhp_at_{step_s * 1e6:.0f}us_hz = {reading:.5g}")
        print(f"fhp_record_hz = {fhp_record:.5g}")
        print(f"capture_spread_pct = {spread_pct:.4g}")
        print(f"capture_error_pct = {error_pct:.4g}")
    else:
        print(f"x_test_mv = {test_figures['x_at_step_mv']:.4g}")
        print(f"fhp_test_model_hz = {fhp_test:.5g}")
        print(f"fhp_test_transistor_hz = {fhp_transistor:.5g}")
        print(f"agreement_pct = {agreement_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
