"""Loop model bench"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "mbarel.osdi")
MODEL_NETLIST = os.path.join(ROOT, "model", "mbarel_model.spice")
FAILURE = re.compile(r"error|aborted|timestep too small|no such vector|not found", re.IGNORECASE)
MEASURE_FAILURE = re.compile(r"^\s*Error: measure\s+\w+\s+when\(WHEN\) : out of interval")

# load program of benches/load_step.sp: the rising and the falling step
STEP_PROGRAM = "0 50u 10u 50u 10.2u 5m 20u 5m 20.2u 50u 30u 50u"
LIGHT, HEAVY = 50e-6, 5e-3
# pass currents of benches/nlc_load.sp, below the sink's clamp, as its figures name them
LOAD_POINTS = (0.2e-3, 0.5e-3, 1e-3, 2e-3)
LOAD_NAMES = {50e-6: "50u", 0.2e-3: "200u", 0.5e-3: "500u", 1e-3: "1m", 2e-3: "2m"}
# rising transfer sweep of benches/nlc_block.sp, VFB from 260 mV below VREF to 260 mV above
SWEEP = (37e-6, 89e-6)
# enable of benches/nlc_block.sp and the servo's step there, as output error and its length
ENABLE = 2e-6
SERVO_STEP = (0.12, 1e-6)


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    setting = {name: os.environ[name] for name in names}
    setting["temp"] = float(setting["SIGNOFF_TEMP"])
    setting["vdd"] = float(setting["SIGNOFF_VDD"])
    return setting


def simulate(folder, name, text, measures_may_fail=False):
    """Run one deck in batch mode and return what it printed"""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1200)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines() if FAILURE.search(line)
           and not (measures_may_fail and MEASURE_FAILURE.search(line))]
    if result.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {first} (see {os.path.join(folder, name + '.log')})")
    return output


def block_deck(bench, setting):
    """A bench deck of the project behind the signoff header and netlist"""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, *body = handle.read().splitlines()
    body = [re.sub(r"^\.include\s+(cells/\S+)", lambda m: ".include " + os.path.join(ROOT, m.group(1)), line)
            for line in body]
    head = [title, f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


def run_block(bench, setting):
    print(f"model: block bench {bench}", flush=True)
    folder = os.path.join(setting["SIGNOFF_DIR"], bench)
    return folder, fit.parse_figures(simulate(folder, bench, block_deck(bench, setting)))


def capacitors(setting):
    """Output and Miller capacitors at the corner, from the units that the cells draw"""
    _, figures = run_block("capacitors", setting)
    cout, cc = fit.require(figures, ["cout_pf", "cc_pf"], "capacitors")
    return cout * 1e-12, cc * 1e-12


def divider(setting):
    """Divider with both input pairs' gate load on VFB"""
    _, figures = run_block("fb_div_block", setting)
    resistance, ratio, real, imaginary = fit.require(
        figures, ["resistance_kohm", "ratio", "response_re", "response_im"], "fb_div_block")
    return fit.fit_divider(1e3 * resistance, ratio, 1e6, complex(real, imaginary)), ratio


def nlc_gain_against_load(setting):
    """Sink and source currents of the correction circuit with VG held at each pass current"""
    _, figures = run_block("nlc_load", setting)
    names = [LOAD_NAMES[current] for current in (LIGHT, *LOAD_POINTS)]
    sink = fit.require(figures, [f"sink_{name}_ua" for name in names], "nlc_load")
    source = fit.require(figures, [f"source_{name}_ua" for name in names], "nlc_load")
    return 1e-6 * np.array(sink), 1e-6 * np.array(source)


def model_deck(title, params, setting, body, save):
    """A deck of the model alone, with its fitted parameters"""
    lines = [title, f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    lines += [f".param {name}={value:.8g}" for name, value in sorted(params.items())]
    lines += [f".include {MODEL_NETLIST}", *body, ".control", f"pre_osdi {OSDI}", *save, ".endc", ".end", ""]
    return "\n".join(lines)


def model_loop_gain(params, setting):
    """Loop gain of the model at both ends of the load, opened at the divider's input

    A closed copy sets the operating point, and the open copy's divider is
    driven at that copy's output voltage. A break of 1 GH and 1 F, as in
    ea_fc_block, gave scattered points on the model at the fast corner."""
    body = ["VIN vin 0 {vdd}", "VREF vref 0 0.6"]
    for k, load in enumerate(("24k", "240")):
        for copy in ("c", "o"):
            node = f"{copy}{k}"
            sense = f"out{node}" if copy == "c" else f"sns{node}"
            body += [f"NEA{node} vin 0 vref fb{node} vg{node} model_ea",
                     f"NPASS{node} vin vg{node} out{node} model_pass",
                     f"NDIV{node} {sense} fb{node} 0 model_div", f"NCC{node} vg{node} out{node} model_cc",
                     f"NCOUT{node} out{node} 0 model_cout", f"R{node} out{node} 0 {load}"]
        body.append(f"VS{k} snso{k} 0 dc 1.2 ac 1")
    save = ["op"]
    for k in range(2):
        save += [f"let level = v(outc{k})", f"alter vs{k} dc = level"]
    save += ["ac dec 40 0.1 100meg", "let g0 = -v(outo0)", "let g1 = -v(outo1)",
             "set wr_singlescale", "set wr_vecnames", "wrdata loop.txt real(g0) imag(g0) real(g1) imag(g1)"]
    folder = os.path.join(setting["SIGNOFF_DIR"], "model_fit")
    simulate(folder, "loop", model_deck("model loop gain", params, setting, body, save))
    table = measure.read_table(os.path.join(folder, "loop.txt"))
    columns = list(table)
    frequency = table["frequency"]
    result = []
    for k in range(2):
        gain = table[columns[1 + 2 * k]] + 1j * table[columns[2 + 2 * k]]
        unity, _ = measure.phase_margin(frequency, gain)
        result.append((abs(gain[0]), unity))
    return result


def fit_amplifier(params, figures, setting):
    gain_light, ugf_light, ugf_heavy = fit.require(figures, ["gain_50u_db", "ugf_50u_mhz", "ugf_5m_mhz"], "ea_fc_block")
    target_gain = 10 ** (gain_light / 20)
    program, edges = step_program()
    measured = [rise_time(figures, load, edges, "ea_fc_block") for load, _, _ in STEP_LOADS]

    # loop gain sets the tail and output resistance, the step the pole at both loads
    def update(values, stepped=True):
        trial = {**params, **values}
        (gain, unity_light), (_, unity_heavy) = model_loop_gain(trial, setting)
        tail_light = values["ea_itail"] + values["ea_adapt"] * LIGHT
        tail_heavy = values["ea_itail"] + values["ea_adapt"] * HEAVY
        new_light = tail_light * ugf_light * 1e6 / unity_light
        new_heavy = tail_heavy * ugf_heavy * 1e6 / unity_heavy
        adapt = max(0.0, (new_heavy - new_light) / (HEAVY - LIGHT))
        following = {"ea_itail": new_light - adapt * LIGHT, "ea_adapt": adapt,
                     "ea_rout": values["ea_rout"] * target_gain / gain * tail_light / new_light}
        error = max(abs(unity_light / (ugf_light * 1e6) - 1), abs(unity_heavy / (ugf_heavy * 1e6) - 1),
                    abs(gain / target_gain - 1))
        poles = [slew_pole(values, current) for _, _, current in STEP_LOADS]
        if stepped:
            model = model_step_currents(trial, setting, program, edges)
            for k, (load, _, _) in enumerate(STEP_LOADS):
                got = rise_time(model, load, edges, "model step")
                poles[k] *= measured[k] / got
                error = max(error, abs(got / measured[k] - 1))
        following.update(slew_law(poles, following))
        return following, error

    # Fit the small signal first with the transistors' poles, because the
    # start's wider tail closes the loop within the step's first 20 ns.
    start = {"ea_itail": 3e-6, "ea_adapt": 0.006, "ea_rout": 1e8}
    start.update(slew_law(measured, start))
    start = fit.converge(lambda values: update(values, stepped=False), start)
    return fit.converge(update, start)


# step copies of ea_fc_block and the delays in ns that it prints; the pole is fitted to the first three
STEP_LOADS = (("50u", "24k", LIGHT), ("5m", "240", HEAVY))
STEP_DELAYS = (5, 10, 20, 50, 100)
STEP_FIT_DELAYS = (5, 10, 20)


def rise_time(figures, load, edges, source):
    records = fit.step_records(figures, load, edges, STEP_FIT_DELAYS, source)
    tau, _ = fit.fit_rise(1e-9 * np.array(STEP_FIT_DELAYS), records)
    return tau


def slew_pole(values, current):
    """Time constant of the amplifier's output pole at a pass current, as in model/mbarel.va"""
    tail = values["ea_itail"] + values["ea_adapt"] * current
    return values["ea_slew_tau"] * (values["ea_itail"] / tail) ** values["ea_slew_power"]


def slew_law(poles, values):
    """Time constant at itail and its power of the tail, through the poles at both loads"""
    tails = [values["ea_itail"] + values["ea_adapt"] * current for _, _, current in STEP_LOADS]
    if min(poles) <= 0 or tails[1] <= tails[0]:
        raise fit.FitError(f"slew poles {poles} at tails {tails} cannot be fitted")
    power = math.log(poles[0] / poles[1]) / math.log(tails[1] / tails[0])
    return {"ea_slew_tau": poles[0] * (tails[0] / values["ea_itail"]) ** power, "ea_slew_power": power}


def step_program():
    """ea_fc_block's PWL at INN, and each edge's name, amplitude and time"""
    with open(os.path.join(ROOT, "benches", "ea_fc_block.sp")) as handle:
        lines = handle.read().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("VSTEP ")]
    if len(starts) != 1:
        raise SimulationError(f"benches/ea_fc_block.sp has {len(starts)} VSTEP sources")
    text = lines[starts[0]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    match = re.search(r"PWL\(([^)]*)\)", text)
    try:
        values = [float(word[:-1]) * 1e-6 if word.endswith("u") else float(word) for word in match.group(1).split()]
    except (AttributeError, ValueError):
        raise SimulationError(f"benches/ea_fc_block.sp: VSTEP is no PWL of numbers: {text}") from None
    points = list(zip(values[::2], values[1::2]))
    edges = [(("fall" if level < 0 else "rise") + f"{1e3 * abs(level):.0f}", level, time)
             for (time, before), (_, level) in zip(points, points[1:]) if before == 0 and level != 0]
    if not edges:
        raise SimulationError("benches/ea_fc_block.sp: VSTEP has no step")
    return match.group(1), edges


def model_step_currents(params, setting, program, edges):
    """ea_fc_block's step at INN on the model, and its output current after each edge"""
    body = ["VIN vin 0 {vdd}", "VREF vref 0 0.6", f"VSTEP step 0 PWL({program})"]
    save = [f"tran 1n {edges[-1][2] + 1e-6:.6g} 0 1n"]
    for load, resistor, _ in STEP_LOADS:
        node = "l" + load
        body += [f"ESTEP{node} inn{node} fb{node} step 0 1", f"NEA{node} vin 0 vref inn{node} vm{node} model_ea",
                 f"VMG{node} vm{node} vg{node} 0", f"NPASS{node} vin vg{node} out{node} model_pass",
                 f"NDIV{node} out{node} fb{node} 0 model_div", f"NCC{node} vg{node} out{node} model_cc",
                 f"NCOUT{node} out{node} 0 model_cout", f"R{node} out{node} 0 {resistor}"]
        save.append(f"let iout = 1e6 * i(vmg{node})")
        save += [f"meas tran step_{load}_{edge}_{delay}ns_ua find iout at={start + 1e-9 * delay:.9g}"
                 for edge, _, start in edges for delay in STEP_DELAYS]
    folder = os.path.join(setting["SIGNOFF_DIR"], "model_fit")
    return fit.parse_figures(simulate(folder, "step", model_deck("model amplifier step", params, setting, body, save)))


def nlc_runs(params, setting, vg_light):
    """Rate that fires each branch at rest, times to 10 and 100 uA on the t-squared law and time to
    10 uA on a 40 mV step of VFB, on the model"""
    start = 1e-6
    ramp = f"5e-3 * (exp(min(max(time - {start}, 0), 500n) / 100n) - 1)"
    law = f"1.25e14 * min(max(time - {start}, 0), 60n) ** 2"
    cases = [("sink", "rate", 1), ("source", "rate", -1), ("sink", "law", 1), ("source", "law", -1),
             ("sink", "step", 1), ("source", "step", -1)]
    body = ["VIN vin 0 {vdd}", "VREF vref 0 0.6", f"VGL vgl 0 {vg_light:.6g}", "VOUT vo 0 1.2"]
    save = ["tran 0.1n 1.6u 0.5u 0.1n"]
    names = []
    for k, (side, kind, sign) in enumerate(cases):
        shape = {"rate": ramp, "law": law, "step": "0"}[kind]
        body += [f"BSNS{k} si{k} 0 V = 1.2 - {sign} * {shape}", f"RSNS{k} si{k} sns{k} 100",
                 f"RG{k} vgl vg{k} 100k", f"NPASS{k} vin vg{k} vo model_pass", f"NCC{k} vg{k} vo model_cc",
                 f"CP{k} vg{k} 0 100f", f"VGS{k} vg{k} vn{k} 0",
                 f"XN{k} vin 0 vref fb{k} sns{k} vn{k} mbarel_model_nlc"]
        if kind == "law":
            body.append(f"NDIV{k} sns{k} fb{k} 0 model_div")
        elif kind == "step":
            body.append(f"VFB{k} fb{k} 0 pwl(0 0.6 {start} 0.6 {start + 2e-9:.6g} {0.6 - sign * 0.04:.6g})")
        else:
            body.append(f"VFB{k} fb{k} 0 0.6")
        cross = "fall" if sign > 0 else "rise"
        save.append(f"let inet{k} = -i(vgs{k})")
        levels = {"rate": [("rate", 1e-6)], "law": [("t10", 10e-6), ("t100", 100e-6)],
                  "step": [("t10_step", 10e-6)]}[kind]
        for label, level in levels:
            names.append(f"{label}_{side}")
            save.append(f"meas tran {label}_{side} when inet{k}={-sign * level:g} {cross}=1 from={start}")
    folder = os.path.join(setting["SIGNOFF_DIR"], "model_fit")
    # a branch of the model that never reaches its level leaves a figure out, which ends the fit
    deck = model_deck("model correction circuit", params, setting, body, save)
    figures = fit.parse_figures(simulate(folder, "nlc", deck, measures_may_fail=True))
    times = dict(zip(names, fit.require(figures, names, "model correction circuit")))
    result = {}
    for side in ("sink", "source"):
        result[f"rate_{side}_vus"] = 0.05 * math.exp((times[f"rate_{side}"] - start) / 100e-9)
        for label in ("t10", "t100", "t10_step"):
            result[f"{label}_{side}_ns"] = 1e9 * (times[f"{label}_{side}"] - start)
    return result


def fit_nlc(params, figures, setting, vg_light):
    """K Cs, sense pole, gate capacitance and level pole of each branch, from its rate at rest, its
    two times on the t-squared law and its time on a step of VFB"""
    blocks = []
    for side in ("sink", "source"):
        blocks.append(([side + "_kcs", side + "_tau", side + "_cz", side + "_level_tau"],
                       [f"rate_{side}_vus", f"t10_{side}_ns", f"t100_{side}_ns", f"t10_step_{side}_ns"]))
    names = [name for _, group in blocks for name in group]
    targets = dict(zip(names, fit.require(figures, names, "nlc_block")))
    start = {}
    for side in ("sink", "source"):
        start[side + "_kcs"] = 2 * params[side + "_threshold"] / (targets[f"rate_{side}_vus"] * 1e6)
        start[side + "_tau"] = 10e-9
        start[side + "_cz"] = 165e-15
        start[side + "_level_tau"] = 30e-9
    # Stop at 3 percent, because the source branch comes to about 2 percent of its figures and no closer.
    values = fit.solve_blocks(lambda trial: nlc_runs({**params, **trial}, setting, vg_light), blocks, start,
                               targets, tolerance=0.03)
    # level_tau before tau, since both names end in _tau
    ranges = [("_level_tau", 0.1e-9, 500e-9), ("_tau", 0.1e-9, 200e-9), ("_cz", 10e-15, 5e-12), ("_kcs", 0, 1e-9)]
    for name, value in values.items():
        low, high = next((low, high) for suffix, low, high in ranges if name.endswith(suffix))
        if not low < value < high:
            raise fit.FitError(f"{name} of {value:.3g} lies outside the range of the circuit")
    return values


def fit_gates(setting, nlc_figures):
    """Output device law, ratio and bleed of each branch, from its forced gate"""
    folder, _ = run_block("nlc_gate", setting)
    table = measure.read_table(os.path.join(folder, "nlc_gate.txt"))
    forced = table["time"] > 8.05e-6
    vt = fit.thermal_voltage(setting["temp"])
    params = {}
    for side, rest in (("sink", "zs_rest_mv"), ("source", "yr_rest_mv")):
        law = fit.fit_gate(table["v(gate)"][forced], table[side + "_force"][forced], table[side + "_out"][forced], vt)
        for name in ("out_is", "out_vth", "out_n", "ratio", "bleed", "bleed_knee"):
            params[f"{side}_{name}"] = law[name]
        params[side + "_rest"] = 1e-3 * fit.require(nlc_figures, [rest], "nlc_block")[0]
    return params


def model_step(params, setting, vg_light):
    body = ["VSUP vsup 0 {vdd}", "RSUP vsup vin 1", "VREFS refs 0 0.6", "RREF refs vref 10k",
            "X1 vin 0 vref vout vout mbarel_model", f"VPROG prog 0 PWL({STEP_PROGRAM})",
            "BLOAD vout 0 I = v(prog)", f".nodeset v(vout)=1.2 v(x1.vg)={vg_light:.6g}"]
    save = ["tran 0.2n 30u 0 1n", "set wr_singlescale", "set wr_vecnames", "wrdata model_step.txt v(vout) v(prog)"]
    folder = os.path.join(setting["SIGNOFF_DIR"], "model_step")
    simulate(folder, "model_step", model_deck("model load step", params, setting, body, save))
    return step_figures(os.path.join(folder, "model_step.txt"))


def step_figures(path, started=False):
    """Figures of the first rise and fall of a load record, the bench's own measure"""
    table = measure.read_table(path)
    t, vout, program = table["time"], table["v(vout)"], table["v(prog)"]
    edges = measure.find_edges(t, program)
    if len(edges) < 2 or not edges[0][1] or edges[1][1]:
        raise measure.MeasureError(f"{path}: load program has no rise followed by a fall")
    (rise, _), (fall, _) = edges[:2]
    if started:
        bias, before = measure.value_at(t, table["ibias"], rise), measure.value_at(t, vout, rise)
        if not measure.started(bias, before):
            raise SimulationError(f"{path}: regulator not started (ibias {bias:.3g} uA, vout {before:.4f} V)")
    stop = edges[2][0] if len(edges) > 2 else float(t[-1])
    return measure.step_figures(t, vout, rise, fall, stop)


def transistor_step(setting):
    folder, _ = run_block("load_step", setting)
    return step_figures(os.path.join(folder, "load_step.txt"), started=True)


def main():
    setting = environment()
    if not os.path.exists(OSDI):
        raise SimulationError(f"{OSDI} is missing: build it with make model")
    vt = fit.thermal_voltage(setting["temp"])
    params = {}

    # pass device law and gate capacitance
    folder, figures = run_block("pass_pmos_block", setting)
    table = measure.read_table(os.path.join(folder, "pass_pmos.txt"))
    params["pass_is"], params["pass_vth"], params["pass_n"] = fit.fit_pass(table["vsg"], table["i(VD2)"], vt)
    cgg, cgd = fit.require(figures, ["cgg_1m_pf", "cgd_1m_pf"], "pass_pmos_block")
    params["pass_cgs"], params["pass_cgd"] = (cgg - cgd) * 1e-12, cgd * 1e-12
    vsg_light = fit.solve_increasing(lambda v: fit.pass_current(v, params["pass_is"], params["pass_vth"],
                                                                params["pass_n"], vt), LIGHT, 0.0, setting["vdd"])
    vg_light = setting["vdd"] - vsg_light

    # divider and capacitors
    (params["div_rtop"], params["div_rbottom"], params["div_cff"], params["div_cfb"]), params["div_beta"] = \
        divider(setting)
    params["cout"], params["ea_cc"] = capacitors(setting)

    # correction circuit: level from the transfer sweep, rate and delay from its timing runs
    folder, nlc_figures = run_block("nlc_block", setting)
    tau_us, window_us, step_mv, range_mv, arm_us = fit.require(
        nlc_figures, ["servo_tau_us", "servo_fast_us", "servo_step_mv", "servo_range_mv", "tarm_us"], "nlc_block")
    params["servo_tau"], params["servo_width"], params["servo_range"] = fit.fit_servo(
        tau_us * 1e-6, step_mv * 1e-3, range_mv * 1e-3, *SERVO_STEP)

    # Take the servo's move out of the sweep, integrated as the model's servo would follow the
    # record, so that the level law is read against the reference the pair saw. The integration
    # starts centred where the fast window ends, since the fast servo has nulled the pair by then.
    table = measure.read_table(os.path.join(folder, "nlc_transfer.txt"))
    settled = ENABLE + (arm_us + window_us) * 1e-6
    raw = table["d"] / params["div_beta"]
    trim = fit.servo_reference(table["time"], raw, params["servo_tau"], params["servo_width"], params["servo_range"],
                               settled)
    sweep = (table["time"] > SWEEP[0]) & (table["time"] < SWEEP[1])
    error, current = (raw - trim)[sweep], table["inet"][sweep]
    for side, sign in (("sink", -1), ("source", 1)):
        level, width, threshold = fit.fit_level(sign * error, sign * current)
        params.update({side + "_level": level, side + "_width": width, side + "_threshold": threshold})

    # correction circuit's gain against pass current, from VG held at each level
    sink, source = nlc_gain_against_load(setting)
    for side, current in (("sink", sink), ("source", source)):
        params[side + "_fall"], params[side + "_knee"] = fit.fit_fall(LOAD_POINTS, current[1:] / current[0], LIGHT)

    # output device law and bleed of each branch
    params.update(fit_gates(setting, nlc_figures))

    # Fit the amplifier from ea_fc_block with the branches' rate paths off,
    # so that its loop gain is its own.
    _, ea_figures = run_block("ea_fc_block", setting)
    params.update({"ea_itail": 3e-6, "ea_adapt": 0.006, "ea_rout": 1e8, "sink_kcs": 0, "sink_tau": 5e-9,
                   "sink_cz": 165e-15, "sink_level_tau": 10e-9, "source_kcs": 0, "source_tau": 5e-9,
                   "source_cz": 165e-15, "source_level_tau": 10e-9})
    print("model: fitting the amplifier", flush=True)
    params.update(fit_amplifier(params, ea_figures, setting))
    print("model: fitting the correction circuit's rate, sense pole and gate", flush=True)
    params.update(fit_nlc(params, nlc_figures, setting, vg_light))

    # keep the parameters for the burst record
    with open(os.path.join(setting["SIGNOFF_DIR"], "params.spice"), "w") as handle:
        handle.write(f"* loop model parameters fitted by benches/model.py at {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        handle.writelines(f".param {name}={value:.8g}\n" for name, value in sorted(params.items()))

    # same step on model and transistors
    print("model: load step on the model", flush=True)
    model = model_step(params, setting, vg_light)
    print("model: load step on the transistors", flush=True)
    transistors = transistor_step(setting)

    for name, value in sorted(params.items()):
        measure.report("fit_" + name, value)
    measure.report("model_undershoot_mv", 1e3 * model["undershoot"])
    measure.report("model_overshoot_mv", 1e3 * model["overshoot"])
    measure.report("model_settle_rise_us", 1e6 * model["settle_rise"])
    measure.report("model_settle_fall_us", 1e6 * model["settle_fall"])
    measure.report("transistor_undershoot_mv", 1e3 * transistors["undershoot"])
    measure.report("undershoot_error_pct", 100 * abs(model["undershoot"] / transistors["undershoot"] - 1))


if __name__ == "__main__":
    # a fit that did not converge prints no figure; a failed simulation exits non-zero
    try:
        main()
    except fit.FitError as problem:
        print(f"model: {problem}", file=sys.stderr)
    except (SimulationError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
