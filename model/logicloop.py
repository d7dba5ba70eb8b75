"""Behavioural loop with the control logic through d_cosim"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import fit  # noqa: E402
from spicerun import SimulationError  # noqa: E402
from pllmeasure import MeasurementError, read_table  # noqa: E402

BANK = ROOT / "build/model/oscillator_bank.osdi"
SINGLE = ROOT / "build/model/oscillator.osdi"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
DETECTOR = ROOT / "model/duty_detector.sv"
COSIM = ROOT / "model/logic_detector_cosim.sv"
F_REF = 100e6

# Edges and delays of the deck
DIV_RISE = 100e-12
PUMP_EDGE = 20e-12
LOGIC_DELAY = 1e-12
BRIDGE_EDGE = 20e-12
MAX_STEP = 1e-9

# Pump hold switch and rail compliance, stated rather than measured
HOLD_RESISTANCE = 1e3
RAIL_MARGIN = 0.3
RAIL_SOFTNESS = 0.02
UNITS_MEASURED = 7

# Duty detector's guide: vctrl tap, window edges, and 6 mV at the comparator for 1% of duty
TAP_TAU = 0.8e-6
DUTY_VOLTS = 0.6
LOW_EDGE = 0.38
HIGH_EDGE = 0.62
PHASES = 10

# Registers and fields
CTRL, BAND, STATUS, TRIM0 = 0x0, 0x1, 0x2, 0x6
ENABLE, AUTO_RELOCK, BAND_OVERRIDE = 0x01, 0x08, 0x20
RATIO_CODE = {24: 0b00, 28: 0b01, 32: 0b10}
STATUS_BITS = ("locked", "lost_lock", "band_done", "band_fail", "trim_done", "vctrl_edge")

# Bus schedule in reference cycles: reset, the CTRL write, and two cycles for each read at the end
RESET_CYCLES = 10
WRITE_CYCLE = 20
READ_CYCLES = 2
READS = [BAND] + [TRIM0 + k for k in range(PHASES)] + [STATUS]


def setting_index(key):
    """b3 b2 b1 b0 as an integer from a key such as '0010'."""
    return int(key, 2)


def bank_oscillator(fits, swing):
    """The bank oscillator with every setting's fit; the logic's codes and ratio select among them."""
    missing = [fit.key(r, b) for r in (0, 1) for b in range(8) if fit.key(r, b) not in fits]
    if missing:
        raise SimulationError(f"the bank needs all 16 settings; missing {', '.join(missing)}")
    first = next(iter(fits.values()))
    vref = first["vref"]
    low, high = first["window"]
    lines = ["* Oscillator bank at phase / N, codes and ratio from the logic",
             "nosc vdda vddl 0 vctrl b0a b1a b2a b3a m0a m1a outp outn div cycles oscillator",
             f".model oscillator pll_oscillator_bank vref={vref:.6f} vlow={low:.6f} vhigh={high:.6f}",
             f"+ swing={swing:.4f} rise={DIV_RISE:.3e} start=-0.25"]
    for key in sorted(fits, key=setting_index):
        fitted = fits[key]
        if abs(fitted["vref"] - vref) > 1e-9:
            raise SimulationError(f"setting {key} is fitted about {fitted['vref']} V, the others about {vref} V")
        k = setting_index(key)
        c0, c1, c2 = fitted["coefficients"]
        lines.append(f"+ c0_{k}={c0:.9e} c1_{k}={c1:.9e} c2_{k}={c2:.9e}")
    return {"osdi": BANK, "lines": lines}


def band_oscillator(cold, hot, ratio, swing):
    """The one-band oscillator with its -40 C and 125 C fits, interpolated from the temperature input."""
    low, high = cold["window"]
    c, h = cold["coefficients"], hot["coefficients"]
    if abs(cold["vref"] - hot["vref"]) > 1e-9:
        raise SimulationError("the cold and hot fits have different centres")
    return {"osdi": SINGLE, "lines": [
        f"* Oscillator of setting {fit.key(cold['range'], cold['band'])} at phase / {ratio}, "
        "interpolated between its -40 C and 125 C fits",
        "nosc vdda vddl 0 vctrl temp outp outn div cycles oscillator",
        f".model oscillator pll_oscillator c0={c[0]:.9e} c1={c[1]:.9e} c2={c[2]:.9e}",
        f"+ h0={h[0]:.9e} h1={h[1]:.9e} h2={h[2]:.9e} tcold=-40 thot=125",
        f"+ vref={cold['vref']:.6f} vlow={low:.6f} vhigh={high:.6f} swing={swing:.4f} ratio={ratio} "
        f"rise={DIV_RISE:.3e} start=-0.25"]}


def reference_program(period, first_edge, stop):
    """d_source rows of the reference: rising edges at first_edge + k period, falling half a period later."""
    count = int(np.floor((stop - first_edge) / period)) + 1
    rows = ["* time reference", "0 0s"]
    for k in range(count):
        rows += [f"{first_edge + k * period:.12e} 1s", f"{first_edge + (k + 0.5) * period:.12e} 0s"]
    return "\n".join(rows) + "\n"


def bus_program(period, first_edge, writes, stop):
    """d_source rows (time, reset, write_enable, address[3:0], write_data[7:0]) and the schedule.

    Every change comes at a falling edge of the reference, half a cycle before the rising edge
    that takes it. Reset lasts RESET_CYCLES, the writes (address, data) follow one a cycle from
    WRITE_CYCLE with CTRL last, the address then rests on STATUS, and BAND, TRIM0..9 and STATUS
    are read at the end, READ_CYCLES each. The schedule gives the enable time (the rising edge
    that takes the CTRL write), the last sample with STATUS on the bus before the reads, and each
    read's address with a sample time of the record (a whole number of periods) inside its slot.
    """
    def row(cycle, reset, write, address, data):
        time = first_edge + (cycle - 0.5) * period
        bits = [reset, write] + [(address >> k) & 1 for k in (3, 2, 1, 0)] + [(data >> k) & 1 for k in range(7, -1, -1)]
        return f"{max(time, 0.0):.12e} " + " ".join(f"{b}s" for b in bits)

    if writes[-1][0] != CTRL:
        raise SimulationError("the last write must be CTRL, which starts the sequence")
    last = int(np.floor((stop - first_edge) / period))
    first_read = last - READ_CYCLES * len(READS) - 1
    enable_cycle = WRITE_CYCLE + len(writes) - 1
    if first_read <= enable_cycle + 1:
        raise SimulationError("the run is too short for the bus schedule")
    rows = [row(0, 1, 0, STATUS, 0), row(RESET_CYCLES, 0, 0, STATUS, 0)]
    rows += [row(WRITE_CYCLE + k, 0, 1, address, data) for k, (address, data) in enumerate(writes)]
    rows.append(row(enable_cycle + 1, 0, 0, STATUS, 0))
    slots = []
    for index, address in enumerate(READS):
        cycle = first_read + READ_CYCLES * index
        rows.append(row(cycle, 0, 0, address, 0))
        slots.append((address, (cycle + READ_CYCLES - 1) * period))
    header = "* time reset write_enable address[3:0] write_data[7:0]"
    schedule = {"enabled": first_edge + enable_cycle * period, "reads": (first_read - 1) * period, "slots": slots,
                "period": period}
    return header + "\n" + "\n".join(rows) + "\n", schedule


def control_word(ratio, fields=AUTO_RELOCK):
    """CTRL with enable, the ratio and further fields."""
    return ENABLE | (RATIO_CODE[ratio] << 1) | fields


def detector_lines(vdd, vddl, trips):
    """Duty detector: the vctrl tap and its window comparisons here, the rest in the detector model.

    The window inputs (codes 10 and 11) compare the tap with 0.38 and 0.62 of vdda at the comparator's
    trip point of each swap state, trips (V) in swap states 0 and 1; dec = 1 with swap 0 means the
    tap is above the edge by more than the trip point.
    """
    lines = ["* vctrl tap of the detector, buffered so that it does not load vctrl",
             "btapin tapin 0 v = v(vctrl)",
             f"rtap tapin tap {TAP_TAU / 1e-12:.6g}",
             "ctap tap 0 1p",
             "",
             "* Window comparisons in each swap state"]
    comparisons = []
    for index, share in enumerate((LOW_EDGE, HIGH_EDGE)):
        level = share * vdd
        lines += [f"bwindow{2 * index} window{2 * index} 0 v = {vddl} * (v(tap) - {level:.6f} - ({trips[0]:.6e}) > 0)",
                  f"bwindow{2 * index + 1} window{2 * index + 1} 0 v = {vddl} * "
                  f"(({trips[1]:.6e}) - v(tap) + {level:.6f} > 0)"]
        comparisons += [f"window{2 * index}", f"window{2 * index + 1}"]
    digital = [name + "d" for name in comparisons]
    lines += [f"awindow [{' '.join(comparisons)}] [{' '.join(digital)}] tologic"]
    return lines


def pump_lines(vdd, vddl, pump):
    """Pump: the measured UP and DN currents over the window, scaled by the unit enables, off during hold."""
    half = vddl / 2
    controls = pump["vctrl"]
    low, high = controls[0], controls[-1]
    x = f"min(max(v(vctrl), {low:.4f}), {high:.4f})"
    up = ", ".join(f"{v:.4f}, {i:.6e}" for v, i in zip(controls, pump["up"]))
    dn = ", ".join(f"{v:.4f}, {i:.6e}" for v, i in zip(controls, pump["dn"]))
    units = f"(1 + (v(u0a) > {half:.4f}) + 2 * (v(u1a) > {half:.4f}) + 4 * (v(u2a) > {half:.4f})) / {UNITS_MEASURED}"
    room_up = f"0.5 * (1 + tanh(({vdd - RAIL_MARGIN:.4f} - v(vctrl)) / {RAIL_SOFTNESS}))"
    room_dn = f"0.5 * (1 + tanh((v(vctrl) - {RAIL_MARGIN:.4f}) / {RAIL_SOFTNESS}))"
    return ["* Pump: measured UP and DN currents at 7 units over the window, scaled by the units, off during hold",
            "apulses [up dn] [upa dna] pulses",
            f".model pulses dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={PUMP_EDGE:.3e} "
            f"t_fall={PUMP_EDGE:.3e}",
            f"bpump 0 vctrl i = (1 - (v(holda) > {half:.4f})) * {units} * "
            f"(pwl({x}, {up}) * {room_up} * v(upa) - pwl({x}, {dn}) * {room_dn} * v(dna))",
            "",
            "* Hold switch to vcm",
            f"vcm vcm 0 {vdd / 2:.4f}",
            f"bhold vctrl vcm i = (v(holda) > {half:.4f}) * (v(vctrl) - v(vcm)) / {HOLD_RESISTANCE:g}"]


def phase_detector_lines(vddl, chain, overlap, skew):
    """XSPICE tri-state detector with the divider chain's delay on fb and the pump's offset as a skew."""
    and_delay = overlap - 2 * LOGIC_DELAY
    if and_delay <= 0:
        raise SimulationError(f"reset overlap {overlap:g} s is shorter than the flip-flops' own delays")
    return ["* Divided clock into the digital domain; fb carries the divider chain's delay",
            "abridge [div] [fbd] tologic",
            f".model tologic adc_bridge in_low={vddl / 2:.4f} in_high={vddl / 2:.4f} rise_delay={LOGIC_DELAY:.3e} "
            f"fall_delay={LOGIC_DELAY:.3e}",
            "achain fbd fb chain",
            f".model chain d_buffer rise_delay={chain:.6e} fall_delay={chain:.6e}",
            "",
            "* Detector inputs with the pump's offset as a skew",
            "arefskew refd refs refskew",
            "afbskew fb fbs fbskew",
            f".model refskew d_buffer rise_delay={LOGIC_DELAY + max(skew, 0):.6e} "
            f"fall_delay={LOGIC_DELAY + max(skew, 0):.6e}",
            f".model fbskew d_buffer rise_delay={LOGIC_DELAY + max(-skew, 0):.6e} "
            f"fall_delay={LOGIC_DELAY + max(-skew, 0):.6e}",
            "",
            "* Tri-state detector, reset through an AND that sets the overlap",
            "ahigh high tiehigh",
            ".model tiehigh d_pullup",
            "alow low tielow",
            ".model tielow d_pulldown",
            "aup high refs low clear up upb flop",
            "adn high fbs low clear dn dnb flop",
            f".model flop d_dff clk_delay={LOGIC_DELAY:.3e} set_delay={LOGIC_DELAY:.3e} "
            f"reset_delay={LOGIC_DELAY:.3e} rise_delay={LOGIC_DELAY:.3e} fall_delay={LOGIC_DELAY:.3e} ic=0",
            "aboth [up dn] clear both",
            f".model both d_and rise_delay={and_delay:.6e} fall_delay={LOGIC_DELAY:.3e}"]


def logic_lines():
    """The logic and the detector model through d_cosim, and bridges of its outputs to the analog side."""
    data = " ".join(f"d{k}" for k in range(7, -1, -1))
    address = " ".join(f"a{k}" for k in range(3, -1, -1))
    read = " ".join(f"r{k}" for k in range(7, -1, -1))
    outputs = [f"b{k}" for k in range(4)] + ["m0", "m1", "u0", "u1", "u2", "hold"] + [f"r{k}" for k in range(8)]
    return ["* Bus master and reset",
            f"abus [reset write {address} {data}] bus",
            '.model bus d_source(input_file="bus.txt")',
            "",
            "* Control logic with the detector model's filters, mux, swap and comparator, which drive its dec;",
            "* d_cosim lists each port's bits from the most significant",
            f"alogic [{data} {address} write reset low fb refd window3d window2d window1d window0d] "
            f"[{read} clk swap s3 s2 s1 s0 hold u2 u1 u0 m1 m0 b3 b2 b1 b0] logic_core",
            '.model logic_core d_cosim simulation="ivlng" sim_args=["logic_detector_cosim.vvp"]',
            "",
            "* Logic outputs to the analog side at vddl",
            f"aout [{' '.join(outputs)}] [{' '.join(name + 'a' for name in outputs)}] toanalog",
            "",
            "* Loads of the bridged outputs",
            *[f"rload{name} {name}a 0 1meg" for name in outputs]]


def compile_models(folder, detector):
    """Compile the logic with the detector model for d_cosim with Icarus; return the CPU seconds."""
    values = {"GAIN": detector["gain"], "TRIP0": detector["trips"][0], "TRIP1": detector["trips"][1]}
    values.update({f"ERROR{k}": error for k, error in enumerate(detector["errors"])})
    command = ["iverilog", "-g2012", "-o", "logic_detector_cosim.vvp", "-s", "logic_detector_cosim",
               *[f"-Plogic_detector_cosim.{name}={value:.9e}" for name, value in values.items()],
               *map(str, RTL), str(DETECTOR), str(COSIM)]
    start = os.times()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    end = os.times()
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return (end.children_user - start.children_user) + (end.children_system - start.children_system)


def deck(params, oscillator, writes, stop, detector, temp, f_ref=F_REF, table="logicloop.txt"):
    """The behavioural loop with the control logic, and the bus schedule.

    params holds vdd, vddl, pump (currents and charge), filter and divider from the model's fit;
    oscillator comes from bank_oscillator() or band_oscillator(); writes are the bus writes
    (address, data), CTRL last; detector holds the duty errors, trim step, gain a code and trip points;
    temp is a value in volts (1 V for 100 C) or a PWL source value. Returns the deck text, the
    bus and reference files by name, and the bus schedule.
    """
    vdd, vddl = params["vdd"], params["vddl"]
    period = 1 / f_ref
    first_edge = period / 4
    bus, schedule = bus_program(period, first_edge, writes, stop)
    files = {"bus.txt": bus, "reference.txt": reference_program(period, first_edge, stop)}
    charge = params["pump"]["charge"]
    up, dn = fit.current_at(params["pump"], charge["vctrl"])
    skew = charge["offset"] - charge["overlap"] * (dn / up - 1)
    filt = params["filter"]
    temperature = f"{temp:.4f}" if isinstance(temp, (int, float)) else temp
    lines = [
        "* Behavioural PLL loop with the control logic",
        ".control",
        f"pre_osdi {oscillator['osdi']}",
        ".endc",
        "",
        "* Supplies and the temperature input, 1 V for 100 C",
        f"vdda vdda 0 {vdd}",
        f"vddl vddl 0 {vddl}",
        f"vtemp temp 0 {temperature}",
        "",
        f"* Reference, {f_ref / 1e6:.4f} MHz, as digital edges at exact times",
        "aref [refd] reference",
        '.model reference d_source(input_file="reference.txt")',
        "",
        *oscillator["lines"],
        "cdiv div 0 1p",
        "",
        *phase_detector_lines(vddl, params["divider"]["delay"], charge["overlap"], skew),
        "",
        *logic_lines(),
        f".model toanalog dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise={BRIDGE_EDGE:.3e} "
        f"t_fall={BRIDGE_EDGE:.3e}",
        "",
        *pump_lines(vdd, vddl, params["pump"]),
        "",
        "* Filter at the corner's values, discharged at power-up",
        f"r1 vctrl zero {filt['r1']:.6e}",
        f"c1 zero 0 {filt['c1']:.6e}",
        f"c2 vctrl 0 {filt['c2']:.6e}",
        ".ic v(vctrl)=0 v(zero)=0",
        "",
        *detector_lines(vdd, vddl, detector["trips"]),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {period:.6e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "rusage tranpoints",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {table} v(vctrl) v(cycles) v(temp) v(holda) v(m0a) v(m1a) "
        + " ".join(f"v(b{k}a)" for k in range(4)) + " " + " ".join(f"v(r{k}a)" for k in range(8)),
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n", files, schedule


def run(ctx, name, params, oscillator, writes, stop, detector, temp, f_ref=F_REF):
    """Compile the logic, write the deck, the bus and reference files, run, and return the record and schedule."""
    if not oscillator["osdi"].is_file():
        raise SimulationError(f"{oscillator['osdi']} is missing; run make model")
    cpu = compile_models(ctx.folder, detector)
    ctx.cpu_seconds += cpu
    print(f"{name} iverilog: {cpu:.1f} s CPU", file=sys.stderr, flush=True)
    table = f"{name}.txt"
    text, files, schedule = deck(params, oscillator, writes, stop, detector, temp, f_ref, table)
    for file_name, content in files.items():
        (ctx.folder / file_name).write_text(content)
    ctx.run(name, text, minutes=120)
    return read_table(ctx.folder / table), schedule


# Reading the record

def bits(data, prefix, count, level):
    """Integer value of bridged bits prefix0..prefix{count-1} at every sample."""
    value = np.zeros(data["time"].size, dtype=int)
    for k in range(count):
        value |= (data[f"v({prefix}{k}a)"] > level).astype(int) << k
    return value


def sample_at(data, time):
    index = int(np.argmin(np.abs(data["time"] - time)))
    if abs(data["time"][index] - time) > 1e-12 + 0.01 * (data["time"][1] - data["time"][0]):
        raise MeasurementError(f"no sample at {time:g} s")
    return index


def summary(data, schedule, vddl):
    """Status over time, first times of each status bit after enable, and the reads at the end.

    The address rests on STATUS from the CTRL write until the first read slot, so read_data
    there is STATUS.
    """
    time = data["time"]
    level = vddl / 2
    enabled, slots = schedule["enabled"], schedule["slots"]
    read = bits(data, "r", 8, level)
    resting = (time > enabled) & (time <= schedule["reads"])
    if np.count_nonzero(resting) < 10:
        raise MeasurementError("too few samples with STATUS on the bus")
    status = read[resting]
    when = time[resting]
    first = {}
    for bit, name in enumerate(STATUS_BITS):
        seen = np.nonzero(status & (1 << bit))[0]
        first[name] = float(when[seen[0]] - enabled) if seen.size else None
    ever = {name: bool(np.any(status & (1 << bit))) for bit, name in enumerate(STATUS_BITS)}
    reads = {address: int(read[sample_at(data, moment)]) for address, moment in slots}
    final = reads[STATUS]
    result = {"first": first, "ever": ever, "final": {name: bool(final & (1 << bit))
                                                      for bit, name in enumerate(STATUS_BITS)},
              "band_read": reads[BAND] >> 4, "trims_read": [reads[TRIM0 + k] & 0x1f for k in range(PHASES)],
              "status_time": when, "status": status}
    end = sample_at(data, schedule["reads"])
    result["band_out"] = int(bits(data, "b", 4, level)[end])
    m = int(data["v(m0a)"][end] > level) | int(data["v(m1a)"][end] > level) << 1
    result["ratio_out"] = {0b00: 24, 0b01: 28}.get(m, 32)
    return result


def trim_value(code):
    """Signed trim of a code t4..t0: magnitude t3..t0, t4 = 1 raises the duty."""
    magnitude = code & 0xf
    return magnitude if code & 0x10 else -magnitude


def window_mean(data, name, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"too few samples of {name} between {start:g} and {stop:g} s")
    return float(np.mean(data[name][inside]))


def ring_frequency(data, start, stop):
    """Oscillator frequency from its cycle count over a stretch of the record."""
    first, last = sample_at(data, start), sample_at(data, stop)
    return float((data["v(cycles)"][last] - data["v(cycles)"][first]) / (data["time"][last] - data["time"][first]))
