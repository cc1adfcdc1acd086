"""Block benches at one corner, the model's fit, and the model's sweep and code density."""
import os
import pathlib
import re
import subprocess
import sys
import time


from model import fit
from post import linearity
from post.waves import MeasureError, load

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ["cells", "cmp", "wgen"]
JOBS = 3
DENSITY_FRAMES = 4096
DENSITY_SEED = 1
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench from signoff")
    return value


def pdk():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# DECKS

def spiceinit():
    osdi = pdk() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def prepare(folder, title, body, header, netlist, links=()):
    """A run folder holding the deck behind the corner's header, the cells and the kit's standard cells."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    stdcells = pdk() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    deck = [title, f".include {header}", f".include {netlist}", f".include {stdcells}", body]
    (folder / "run.sp").write_text("\n".join(deck))
    for name, target in links:
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    return folder


def block_deck(name, base, header, netlist):
    title, body = (ROOT / "model" / f"{name}.sp").read_text().split("\n", 1)
    return prepare(base / name, title, body, header, netlist)


def start(folder):
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


# A singular matrix that gmin stepping then resolves at the operating point is only a warning
SPICE_FAILURES = re.compile(r"^(error|.*\berror:|.*timestep too small|.*simulation interrupted)",
                            flags=re.IGNORECASE | re.MULTILINE)


def check_log(folder, process):
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited {process.returncode} in {folder}")
    failure = SPICE_FAILURES.search(text)
    if failure:
        raise MeasureError(f"ngspice in {folder}: {failure.group(0).strip()}")
    return text


def run_all(folders, jobs=JOBS):
    """Run every deck, jobs at a time, and return the text of each folder's log."""
    waiting = list(folders)
    running = []
    logs = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            running.append((folder, *start(folder)))
        time.sleep(0.5)
        for entry in list(running):
            folder, process, log = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                logs[folder] = check_log(folder, process)
    return logs


# FIT

def fit_cells(folder, vdd, vddd, cmp_offset):
    """Every cell, slope and step parameter from model/cells.sp."""
    names = ["p", "run", "cmp", "rbus", "vref", "vrst", "vclr", "c0", "c1", "c2", "c3"]
    waves = load(folder / "cells.txt", names)
    t = waves["time"]
    p_rises = fit.edges(t, waves["p"], vddd / 2, "rise", 5)
    p_falls = fit.edges(t, waves["p"], vddd / 2, "fall", 5)
    run_rises = fit.edges(t, waves["run"], vddd / 2, "rise", 5)
    cmp_falls = fit.crossings(t, waves["cmp"], vdd / 2, "fall")
    written = [0, 1, 2, 3, 0]                     # cell of each write and read, in order
    cells = [waves[f"c{k}"] for k in written]

    # ARMED LEVEL AND WRITE SLOPE
    v_rst = fit.mean_level(t, cells[0], p_rises[0] - 4e-9, p_rises[0] - 0.2e-9)
    write = fit.fit_write(t, cells[0], p_rises[0], p_falls[0], v_rst)

    # HOLD AND DROOP
    ended, held, droops = [], [], []
    for n in range(5):
        level, droop = fit.fit_hold(t, cells[n], p_falls[n] + 3e-9, run_rises[n] - 2.5e-9)
        droops.append(droop)
        ended.append(level + droop * 3e-9)
        held.append(level - droop * (run_rises[n] - p_falls[n] - 3e-9))
    widths = p_falls - p_rises

    # WRITE SLOPE FROM THE WRITTEN LEVELS
    # The cell charges for about 0.6 ns after P falls, by an amount that grows with the write,
    # so the levels after cell 0's 5.8 ns and 2.5 ns writes rise 0.9% less steeply than the
    # ramp during P did (tt). The ramp keeps the bend, and sw0 is scaled to the levels.
    sw0 = fit.match_write(v_rst, widths[0], ended[0], widths[4], ended[4], write["sw0"], write["sw1"],
                          write["sw2"])
    steps = [ended[n] - fit.write_ramp(v_rst, widths[n], sw0, write["sw1"], write["sw2"], v_rst)[0]
             for n in range(5)]

    # SHARE OF THE CELL'S SWING ON RBUS
    # A read runs down the cell together with R, which waits on VRD and follows the cell a few
    # mV below it through the read switch, and with RBUS and the comparator's input, which the
    # sense switch leaves up to 16 mV above the cell in mid-swing at ss_cold. The charge of
    # the pair, gain * cell + (1 - gain) * RBUS, follows the sink alone. Its start is
    # gain * held + intercept, and cell 0's two levels give both, a few passes settling the
    # gain. The rundown is fitted in the cell's own terms, shifted so that the trip level stays
    # at v_ref + cmp_offset, and the read step holds only what the line leaves (the charge
    # injection of RSEL and RUN).
    v_ref = fit.mean_level(t, waves["vref"], run_rises[0] + 100e-9, run_rises[0] + 190e-9)
    trip = v_ref + cmp_offset
    gain = 0.9
    for _ in range(6):
        pairs = [gain * cell + (1 - gain) * waves["rbus"] for cell in cells]
        bus_rundown = fit.fit_rundown(t, pairs[0], run_rises[0], v_ref)
        bus_shape = (bus_rundown["sr0"], bus_rundown["sr1"], bus_rundown["sr2"])
        second = fit.fit_start(t, pairs[4], run_rises[4], bus_shape, v_ref)
        gain = (bus_rundown["start"] - second) / (held[0] - held[4])
        if not 0.5 < gain < 1.05:
            raise MeasureError(f"share of the cell's swing on RBUS is {gain:.4f}")
    pairs = [gain * cell + (1 - gain) * waves["rbus"] for cell in cells]
    bus_rundown = fit.fit_rundown(t, pairs[0], run_rises[0], v_ref)
    intercept = bus_rundown["start"] - gain * held[0]

    # RBUS LAG AT THE TRIP
    # RBUS runs down through the sense switch behind the cell, about 0.4 mV above the pair near
    # the trip at tt, and the comparator trips on RBUS. The pair level at which RBUS reaches the trip level
    # is the one that the referred scale puts at the trip level.
    crossing = fit.first_after(fit.crossings(t, waves["rbus"] - trip, 0.0, "fall"), run_rises[0] + 8e-9)
    if crossing is None:
        raise MeasureError("RBUS never reached the trip level in cell 0's rundown")
    lag = fit.mean_level(t, waves["rbus"] - pairs[0], crossing - 20e-9, crossing - 2e-9)
    shift = trip - (trip - lag - intercept) / gain
    referred = [(pair - intercept) / gain + shift for pair in pairs]

    rundown = fit.fit_rundown(t, referred[0], run_rises[0], v_ref)
    shape = (rundown["sr0"], rundown["sr1"], rundown["sr2"])

    # READ STEPS
    read_steps = []
    for n in range(4):
        start_level = rundown["start"] if n == 0 else fit.fit_start(t, referred[n], run_rises[n], shape, v_ref)
        read_steps.append(start_level - held[n])

    cmp_fall = fit.first_after(cmp_falls, run_rises[0] + 8e-9)
    if cmp_fall is None:
        raise MeasureError("the comparator never fell in cell 0's rundown")
    return {
        "v_rst": v_rst,
        "v_clr": fit.mean_level(t, waves["vclr"], p_rises[0] - 4e-9, p_rises[0]),
        "v_ref": v_ref,
        "sw0": sw0, "sw1": write["sw1"], "sw2": write["sw2"],
        "sr0": rundown["sr0"], "sr1": rundown["sr1"], "sr2": rundown["sr2"],
        **{f"wstep{k}": steps[k] for k in range(4)},
        **{f"droop{k}": droops[k] for k in range(4)},
        **{f"rstep{k}": read_steps[k] for k in range(4)},
    }, {"write_rms_v": write["rms_v"], "rundown_rms_v": rundown["rms_v"], "start0": rundown["start"],
        "run0": run_rises[0], "cmp0": cmp_fall, "bus_gain": gain, "rbus_lag_v": lag,
        "ramp_sw0": write["sw0"], "step_spread_v": max(steps) - min(steps)}


def fit_cmp(folder, text, vdd):
    offset = fit.printed(text, ["offset_v"])["offset_v"]
    waves = load(folder / "cmp.txt", ["cmp", "rbus", "vref"])
    slopes, delays = fit.fit_comparator(waves["time"], waves["cmp"], waves["rbus"], waves["vref"], vdd,
                                        [21e-9, 121e-9, 211e-9])
    a, k = fit.delay_line(slopes, delays)
    return {"cmp_offset": offset, "cmp_delay_a": a, "cmp_delay_b": k + offset}, (slopes, delays)


def fit_wgen(text):
    found = fit.printed(text, ["start_s", "stop_s", "d_s", "test_start_s", "test_stop_s"])
    for name, value in found.items():
        if not 0 < abs(value) < 2e-9:
            raise MeasureError(f"width generator {name} = {value:.3g} s is out of range")
    return {"wgen_start": found["start_s"], "wgen_stop": found["stop_s"], "wgen_d": found["d_s"],
            "test_start": found["test_start_s"], "test_stop": found["test_stop_s"]}


def fit_corner(base, header, netlist, vdd, vddd, extra=()):
    """Run the block benches (and any extra folders, same pool) and fit every parameter."""
    folders = [block_deck(name, base, header, netlist) for name in DECKS]
    logs = run_all(list(extra) + folders)
    comparator, ramps = fit_cmp(folders[1], logs[folders[1]], vdd)
    wgen = fit_wgen(logs[folders[2]])
    cells, check = fit_cells(folders[0], vdd, vddd, comparator["cmp_offset"])
    parameters = {**cells, **comparator, **wgen}

    # COMPARATOR IN PLACE
    # Cell 0's own trip against the one the fit predicts, printed only. Taking the difference
    # into cmp_delay_a moved the model's sweep codes 0.38 LSB further from the transistors' at
    # tt, so the long rundown of this bench is not the sweep's case for the comparator.
    trip = parameters["v_ref"] + parameters["cmp_offset"]
    slope = parameters["sr0"] * (1 + parameters["sr1"] * (trip - parameters["v_ref"])
                                 + parameters["sr2"] * (trip - parameters["v_ref"]) ** 2)
    predicted = (check["run0"] + fit.rundown_time(check["start0"], trip, parameters["sr0"], parameters["sr1"],
                                                  parameters["sr2"], parameters["v_ref"])
                 + parameters["cmp_delay_a"] + parameters["cmp_delay_b"] / slope)
    check["cmp_in_place_ns"] = (check["cmp0"] - predicted) * 1e9
    check["ramps"] = ramps
    return parameters, check, logs


# MODEL RUNS

def build_model(folder):
    program = folder / "tb_model_sweep.vvp"
    sources = [ROOT / "model" / "hantic_model_pkg.sv", ROOT / "model" / "hantic_model.sv",
               ROOT / "rtl" / "hantic_ctrl.sv", ROOT / "model" / "tb_model_sweep.sv"]
    for source in sources:
        if not source.exists():
            raise MeasureError(f"{source} is missing")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stderr}")
    return program


def run_model(program, parameters_path, *plusargs):
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameters_path}", *plusargs],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise MeasureError(f"the model bench failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def model_sweep(folder, parameters_path):
    program = build_model(folder)
    text = run_model(program, parameters_path)
    (folder / "model_sweep.log").write_text(text)
    return program, fit.conversions(text, 9)


def print_sweep(rows):
    print(f"{'interval ns':>12} {'unrounded':>10} {'code':>7}")
    for interval, unrounded, code, _, _ in rows:
        print(f"{interval:12.4f} {unrounded:10.3f} {code:7.1f}")


# MAIN

def body():
    base = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    parameters, check, _ = fit_corner(base, header, netlist, vdd, vddd)
    parameters_path = base / "hantic.params"
    fit.write_parameters(parameters_path, parameters,
                         f"fitted at {os.environ.get('SIGNOFF_CORNER', '?')} from model/cells.sp, cmp.sp and wgen.sp")

    # FITTED PARAMETERS
    print(f"sw0_v_per_ns = {parameters['sw0'] * 1e-9:.5f}")
    print(f"sr0_mv_per_ns = {parameters['sr0'] * 1e-6:.5f}")
    print(f"sw1_per_v = {parameters['sw1']:.4f}")
    print(f"sr1_per_v = {parameters['sr1']:.4f}")
    print(f"cmp_offset_mv = {parameters['cmp_offset'] * 1e3:.4f}")
    print(f"cmp_delay_ns = {(parameters['cmp_delay_a'] + parameters['cmp_delay_b'] / 1.04e6) * 1e9:.4f}")
    print(f"wgen_d_ps = {parameters['wgen_d'] * 1e12:.2f}")
    print(f"rstep0_mv = {parameters['rstep0'] * 1e3:.4f}")
    print(f"wstep0_mv = {parameters['wstep0'] * 1e3:.4f}")
    print(f"fit_write_rms_uv = {check['write_rms_v'] * 1e6:.3f}")
    print(f"fit_rundown_rms_uv = {check['rundown_rms_v'] * 1e6:.3f}")
    print(f"cmp_in_place_ns = {check['cmp_in_place_ns']:.4f}")
    print(f"bus_gain = {check['bus_gain']:.5f}")
    print(f"rbus_lag_mv = {check['rbus_lag_v'] * 1e3:.4f}")
    print(f"ramp_sw0_v_per_ns = {check['ramp_sw0'] * 1e-9:.5f}")

    # MODEL SWEEP
    program, rows = model_sweep(base, parameters_path)
    print_sweep(rows)
    intervals = [row[0] for row in rows]
    unrounded = [row[1] for row in rows]
    print(f"inl_lsb = {linearity.inl_lsb(intervals, unrounded):.4f}")
    print(f"lsb_ps = {linearity.lsb_ps(intervals, unrounded):.4f}")

    # CODE DENSITY
    # Nominal fit: the parameters carry no mismatch, as no sampled fit is made at the corner.
    # With 4096 frames each half code of each cell holds about 8, so the figure resolves about
    # 0.05 LSB.
    text = run_model(program, parameters_path, f"+density={DENSITY_FRAMES}", f"+seed={DENSITY_SEED}")
    (base / "model_density.log").write_text(text)
    density = fit.conversions(text, DENSITY_FRAMES)
    print(f"density_conversions = {len(density)}")
    print(f"dnl_lsb = {fit.dnl_lsb([row[2] for row in density], [row[3] for row in density]):.4f}")


def main():
    try:
        body()
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
