"""Behavioural loop in ngspice"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import fit  # noqa: E402
from spicerun import SimulationError  # noqa: E402
from pllmeasure import MeasurementError, phase_errors, read_table  # noqa: E402

OSDI = ROOT / "build/model/oscillator.osdi"
F_REF = 100e6
REF_EDGE = 1e-12
PUMP_EDGE = 20e-12
DIV_RISE = 10e-12
LOGIC_DELAY = 1e-12
MAX_STEP = 10e-12
FIRST_EDGE = 3e-9
SETTLE_CYCLES = 20
SETTLE_SLOPE = 0.1e-12
SETTLE_SPREAD = 2e-12


def setting_key(setting):
    """'b3b2b1b0' from a (range_bit, band) pair or a key string."""
    if isinstance(setting, str):
        return setting
    range_bit, band = setting
    return fit.key(range_bit, band)


def oscillator_card(params, setting, ratio, start, f_at_start=None, vctrl_start=None, detune=0.0, cold=None,
                    hot=None):
    """The .model card of the Verilog-A oscillator for one band; one fit at both temperatures unless given two."""
    fitted = params["bands"][setting_key(setting)]
    vref = fitted["vref"]
    low, high = fitted["window"]
    coefficients = list(fitted["coefficients"])
    if f_at_start is not None:
        coefficients[0] += f_at_start - float(fit.frequency(coefficients, vref, vctrl_start))
    cold = coefficients if cold is None else cold
    hot = coefficients if hot is None else hot
    swing = fit.swing_at(fitted, vctrl_start if vctrl_start is not None else vref)
    return (f".model oscillator pll_oscillator c0={cold[0]:.9e} c1={cold[1]:.9e} c2={cold[2]:.9e}\n"
            f"+ h0={hot[0]:.9e} h1={hot[1]:.9e} h2={hot[2]:.9e} tcold=-40 thot=125\n"
            f"+ vref={vref:.6f} vlow={low:.6f} vhigh={high:.6f} detune={detune:.6e}\n"
            f"+ swing={swing:.4f} ratio={ratio} rise={DIV_RISE:.3e} start={start:.9f}")


def reference(first, stop, step_index, step_s, high):
    """Rising edge times of the reference and its PWL, delayed by step_s from edge step_index on.

    The edges take 1 ps, so the PWL's breakpoints put a time point on each and the detector's input bridge
    sees it there.
    """
    count = int(np.floor((stop - first) * F_REF)) + 1
    edges = first + np.arange(count) / F_REF
    if step_index is not None:
        edges[step_index:] += step_s
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge - REF_EDGE / 2
        points += [(start, 0.0), (start + REF_EDGE, high), (start + 0.5 / F_REF, high),
                   (start + 0.5 / F_REF + REF_EDGE, 0.0)]
    pairs = [f"{t:.12e} {v:g}" for t, v in points]
    rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return edges, "vref ref 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def pump_values(params, vctrl):
    """UP and DN currents at vctrl, and the detector skew that gives the measured zero-charge offset.

    The model's own offset is overlap x (DN / UP - 1); the rest of the measured offset becomes a delay
    on the reference side (positive) or the feedback side (negative) inside the detector.
    """
    up, dn = fit.current_at(params["pump"], vctrl)
    charge = params["pump"]["charge"]
    own = charge["overlap"] * (dn / up - 1)
    return up, dn, charge["offset"] - own


def deck(params, setting, ratio, vctrl_start, first_ref, first_fb, stop, step_index=None, step_s=0.0,
         f_at_start=None, detune=0.0, table="behaviour.txt", temp=None, cold=None, hot=None):
    """The behavioural loop deck and its reference edge times.

    temp is the temperature in C, or a source value in volts (1 V for 100 C) such as a PWL ramp;
    cold and hot are the band's coefficients at -40 C and 125 C for such a ramp.
    """
    vdd, vddl = params["vdd"], params["vddl"]
    fitted = params["bands"][setting_key(setting)]
    f_start = float(fit.frequency(fitted["coefficients"], fitted["vref"], vctrl_start)) \
        if f_at_start is None else f_at_start
    f_start *= 1 + detune
    chain = params["divider"]["delay"]
    start = -(first_fb - chain) * f_start / ratio
    if not -0.5 < start < 0:
        raise SimulationError(f"the first feedback edge at {first_fb:g} s cannot be placed in the first half "
                              f"of a divided cycle")
    up, dn, skew = pump_values(params, vctrl_start)
    overlap = params["pump"]["charge"]["overlap"]
    and_delay = overlap - 2 * LOGIC_DELAY
    if and_delay <= 0:
        raise SimulationError(f"reset overlap {overlap:g} s is shorter than the flip-flops' own delays")
    filt = params["filter"]
    edges, source = reference(first_ref, stop, step_index, step_s, vddl)
    temperature = params["temp"] if temp is None else temp
    temperature = f"{temperature / 100:.4f}" if isinstance(temperature, (int, float)) else temperature
    lines = [
        "* Behavioural PLL loop",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        "",
        "* Supplies and the temperature input, 1 V for 100 C",
        f"vdda vdda 0 {vdd}",
        f"vddl vddl 0 {vddl}",
        f"vtemp temp 0 {temperature}",
        "",
        "* Reference with 1 ps edges",
        source,
        "",
        "* Oscillator at phase / N; the capacitor's truncation error makes the time step follow the divided edge",
        "nosc vdda vddl 0 vctrl temp outp outn div cycles oscillator",
        oscillator_card(params, setting, ratio, start, f_at_start, vctrl_start, detune, cold, hot),
        "cdiv div 0 1p",
        "",
        "* Detector inputs, the divider chain's delay, and the pump's offset as a skew",
        "abridge [ref div] [refd fbd] toggle",
        f".model toggle adc_bridge in_low={vddl / 2:.4f} in_high={vddl / 2:.4f} rise_delay={LOGIC_DELAY:.3e} "
        f"fall_delay={LOGIC_DELAY:.3e}",
        "arefdelay refd refs refdelay",
        "afbdelay fbd fbs fbdelay",
        f".model refdelay d_buffer rise_delay={LOGIC_DELAY + max(skew, 0):.6e} "
        f"fall_delay={LOGIC_DELAY + max(skew, 0):.6e}",
        f".model fbdelay d_buffer rise_delay={LOGIC_DELAY + chain + max(-skew, 0):.6e} "
        f"fall_delay={LOGIC_DELAY + chain + max(-skew, 0):.6e}",
        "",
        "* Tri-state detector, reset through an AND that sets the overlap",
        "ahigh high tiehigh",
        ".model tiehigh d_pullup",
        "alow low tielow",
        ".model tielow d_pulldown",
        "aup high refs low reset up upb flop",
        "adn high fbs low reset dn dnb flop",
        f".model flop d_dff clk_delay={LOGIC_DELAY:.3e} set_delay={LOGIC_DELAY:.3e} reset_delay={LOGIC_DELAY:.3e} "
        f"rise_delay={LOGIC_DELAY:.3e} fall_delay={LOGIC_DELAY:.3e} ic=0",
        "aboth [up dn] reset both",
        f".model both d_and rise_delay={and_delay:.6e} fall_delay={LOGIC_DELAY:.3e}",
        "",
        "* Pump: UP and DN currents at the lock vctrl",
        "apulses [up dn] [upa dna] pulses",
        f".model pulses dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={PUMP_EDGE:.3e} t_fall={PUMP_EDGE:.3e}",
        f"bpump 0 vctrl i = {up:.6e} * v(upa) - {dn:.6e} * v(dna)",
        "",
        "* Filter at the corner's values",
        f"r1 vctrl zero {filt['r1']:.6e}",
        f"c1 zero 0 {filt['c1']:.6e}",
        f"c2 vctrl 0 {filt['c2']:.6e}",
        f".ic v(vctrl)={vctrl_start:.6f} v(zero)={vctrl_start:.6f}",
        "",
        ".options method=trap",
        f".tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=14",
        f"wrdata {table} v(cycles) v(vctrl)",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n", edges, f_start


def feedback_edges(time, cycles, ratio, delay):
    """Times where the oscillator's cycle count passes a whole multiple of the ratio, plus the chain's delay."""
    divided = cycles / ratio
    if np.any(np.diff(divided) < 0):
        raise MeasurementError("the oscillator's phase runs backwards")
    whole = np.arange(np.ceil(divided[0]), np.floor(divided[-1]) + 1)
    return np.interp(whole, divided, time) + delay


def slope_and_spread(errors):
    """Least-squares slope of the errors against cycle number, and their spread."""
    index = np.arange(errors.size)
    return float(np.polyfit(index, errors, 1)[0]), float(np.ptp(errors))


def settled_index(errors, cycles=SETTLE_CYCLES):
    """The first reference edge whose `cycles` errors up to it have a slope under 0.1 ps a cycle and a spread
    under 2 ps, or None."""
    for k in range(cycles - 1, errors.size):
        slope, spread = slope_and_spread(errors[k - cycles + 1:k + 1])
        if abs(slope) < SETTLE_SLOPE and spread < SETTLE_SPREAD:
            return k
    return None


def run(ctx, params, setting, ratio, vctrl_start, first_ref, first_fb, stop, name, **options):
    table = f"{name}.txt"
    text, edges, f_start = deck(params, setting, ratio, vctrl_start, first_ref, first_fb, stop, table=table,
                                **options)
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; run make model")
    ctx.run(name, text)
    data = read_table(ctx.folder / table)
    fb = feedback_edges(data["time"], data["v(cycles)"], ratio, params["divider"]["delay"])
    times, errors = phase_errors(edges, fb, stop=stop - 0.6 / F_REF)
    vctrl = np.interp(times, data["time"], data["v(vctrl)"])
    return times, errors, vctrl, f_start


def simulate(ctx, params, setting, vctrl_start, start_error_s, stop_s, step_s=300e-12, step_at=None,
             f_at_start=None, detune=0.0, ratio=32, after_step_s=None, name="behaviour"):
    """Run the behavioural loop at the corner and return the phase error at each reference edge.

    The loop is the Verilog-A oscillator of one band at phase / N (its CML output is not used),
    the divider chain as its measured delay, an XSPICE detector with the measured reset overlap
    and zero-charge offset, UP and DN currents of the transistor pump at vctrl_start, and R1, C1
    and C2 at the corner's values.

    params       fitted parameters from fit.band_params() or the model bench
    setting      (range_bit, band) or its key 'b3b2b1b0'; the band must be in params
    vctrl_start  vctrl and the C1 node at the start (V)
    start_error_s  t_fb - t_ref of the first edge pair (s), within +-1.5 ns
    stop_s       end of the run (s)
    step_s       reference delay step (s); a later reference edge makes the error more negative
    step_at      None (no step), a time (s) after which every reference edge is delayed, or
                 "settled": the step comes at the first reference edge after the error's slope over
                 the 20 cycles before it is under 0.1 ps a cycle and their spread under 2 ps. A deck
                 cannot decide this at run time, so the loop runs once without the step to find
                 that edge and again with the step placed there; both runs are identical up to it.
    f_at_start   oscillator frequency at vctrl_start (Hz); shifts the fit's constant term so the
                 oscillator runs there, as the transistor deck does
    detune       relative error put on the whole frequency curve, after f_at_start
    ratio        N; the target is N x 100 MHz
    after_step_s with step_at="settled", the run ends this long after the step (default: at stop_s)

    Returns a dict: times (reference edges, s), errors (t_fb - t_ref at the detector, s), vctrl
    (V at each reference edge), step_index and step_time (None without a step), slope_before and
    slope_end (s a cycle over the 20 cycles before the step and at the end), f_start (Hz), and with
    step_at="settled" also unstepped: the errors of the run without the step at the same edge
    numbers, as far as both reach.
    """
    if abs(start_error_s) > 1.5e-9:
        raise SimulationError("the starting error must lie within 1.5 ns")
    first_fb = FIRST_EDGE + max(start_error_s, 0.0)
    first_ref = first_fb - start_error_s
    common = dict(f_at_start=f_at_start, detune=detune)
    key = setting_key(setting)
    result = {"step_index": None, "step_time": None, "slope_before": None}

    # Find the settled edge without the step
    step_index, unstepped = None, None
    if step_at == "settled":
        times, errors, _, _ = run(ctx, params, key, ratio, vctrl_start, first_ref, first_fb, stop_s,
                                  f"{name}_find", **common)
        found = settled_index(errors)
        if found is None or found + 1 >= errors.size:
            slope, _ = slope_and_spread(errors[-SETTLE_CYCLES:])
            raise SimulationError(f"the behavioural loop has not settled by {stop_s:g} s "
                                  f"(last slope {slope * 1e12:.3f} ps a cycle)")
        step_index = found + 1
        unstepped = errors
        if after_step_s is not None:
            stop_s = times[step_index] + after_step_s
    elif step_at is not None:
        count = int(np.floor((stop_s - first_ref) * F_REF)) + 1
        later = np.nonzero(first_ref + np.arange(count) / F_REF > step_at)[0]
        if later.size == 0:
            raise SimulationError(f"no reference edge after the step time {step_at:g} s")
        step_index = int(later[0])

    # Run with the step in place
    times, errors, vctrl, f_start = run(ctx, params, key, ratio, vctrl_start, first_ref, first_fb, stop_s,
                                        name, step_index=step_index, step_s=step_s if step_index is not None
                                        else 0.0, **common)
    if step_index is not None:
        if step_index < SETTLE_CYCLES or step_index >= errors.size:
            raise SimulationError(f"the step at reference edge {step_index} leaves too few cycles around it")
        result["step_index"] = step_index
        result["step_time"] = float(times[step_index])
        result["slope_before"] = slope_and_spread(errors[step_index - SETTLE_CYCLES:step_index])[0]
    if unstepped is not None:
        common_length = min(unstepped.size, errors.size)
        result["unstepped"] = unstepped[:common_length]
    result.update(times=times, errors=errors, vctrl=vctrl, f_start=f_start,
                  slope_end=slope_and_spread(errors[-SETTLE_CYCLES:])[0] if errors.size >= SETTLE_CYCLES else None)
    return result
