"""Ring frequency and swing at chosen control points"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import ring  # noqa: E402
from pllmeasure import read_raw  # noqa: E402

# Typical band step, for predictions only
BAND_STEP = 1.062

# Settles of the model's ring decks in periods: after the start, and after a control step
# Settle runs at tt, slow and fast read every point of a band within 0.003% of the ring bench's
# settles (six and two periods).
SETTLES = {"start": 3, "control": 1}

# Operating points from a close start
# The kit's VBIC with self-heating found no operating point by plain Newton from its own junction
# guess at 80 C and above, even from the exact solution; started off, it converges from close node
# voltages. Cold, the off start failed where the junction guess converged.
HOT_START = 70.0
COLLECTOR_NODE = "collci"
SOURCES = ("vdda", "vddl", "vss", "vcm", "vctrl", "vbn", "trimin", "code0", "code1", "code2", "code3")


def guess(ctx, range_bit, band):
    """First guess of (lowest, highest) frequency of one setting over the window, for the schedule only."""
    low, high = ctx.vdd / 2 - ring.WINDOW, ctx.vdd / 2 + ring.WINDOW
    return ring.expected(ctx, range_bit, band, low), ring.expected(ctx, range_bit, band, high)


def measure_ring(ctx, requests, temp=None, nodeset=None, starts=()):
    """Frequency and single-ended swing of the ring with its real loads at each requested point.

    requests is a list of (range_bit, band, [vctrl, ...], span); span is not used, because the ring
    bench's own sweep schedules its decks and reschedules a point that runs outside its guess. The
    decks settle for SETTLES, shorter than the ring bench's own.
    temp overrides the corner's temperature. starts holds control lines that each deck runs before
    its transient (see start_point). Returns one dict a request, with range, band and points (vctrl,
    freq in Hz, swing in V), in request order.
    """
    if nodeset is None:
        nodeset = ring.seed(ctx, cold=temp is not None and temp < 0)
    name = "ringpoints" + ("" if temp is None else f"_t{temp:+.0f}".replace("+", "p").replace("-", "m"))
    name += f"_{measure_ring.count}"
    measure_ring.count += 1
    sweep = ring.measure(ctx, [(r, b, controls) for r, b, controls, _ in requests], name=name, nodeset=nodeset,
                         temp=temp, settles=SETTLES, starts=starts)
    return [{"range": s["range"], "band": s["band"],
             "points": [{"vctrl": p["vctrl"], "freq": p["freq"], "swing": p["swing"]} for p in s["points"]]}
            for s in sweep.settings]


measure_ring.count = 0


# Start of the ring decks

def nodeset_line(guess):
    pairs = [f"v({name})={value:.6f}" for name, value in guess.items()]
    return ".nodeset " + "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def bipolar_names(data):
    """Names of the VBIC instances in a saved run or operating point, from their internal collector nodes."""
    return sorted({name[2:].split("#")[0] for name in data if name.endswith(f"#{COLLECTOR_NODE})")})


def start_lines(temp, bipolar):
    """Control lines that start the bipolar devices off when the deck is hot."""
    return [f"alter @{name}[off]=1" for name in bipolar] if temp > HOT_START else []


class Start:
    """Node voltages that the ring decks start from, and the bipolar devices that they start off when hot.

    The first voltages come from one operating point of the ring at the corner (see start_point).
    Each deck that writes its operating point (lines with write set) passes it on to the next
    through update(). leave holds instance prefixes of parts that a deck replaces, such as the
    replica.
    """

    def __init__(self, ctx, raw):
        self.ctx = ctx
        self.raw = raw
        self.guess, self.bipolar = {}, []
        self.update()

    def update(self):
        data = read_raw(self.raw)
        self.guess = {name[2:-1]: float(values[0]) for name, values in data.items()
                      if name.startswith("v(") and "#" not in name and name[2:-1] not in SOURCES}
        self.bipolar = bipolar_names(data)

    def nodeset(self, leave=()):
        return nodeset_line({name: value for name, value in self.guess.items() if not name.startswith(tuple(leave))})

    def lines(self, leave=(), write=True):
        kept = [name for name in self.bipolar if not name.startswith(tuple(f"q.{part}" for part in leave))]
        lines = start_lines(self.ctx.temp, kept)
        if write:
            # Save every node for the operating point alone, then only the sweep deck's vectors again
            lines = ["save all"] + lines + ["op", "set filetype=ascii",
                                            f"write {self.ctx.folder / 'ringpoints_op.raw'} all", "delete all",
                                            f"save {ring.SAVED}"]
        return lines

    def passed(self):
        """Take the operating point that the last deck wrote as the next start."""
        self.raw = self.ctx.folder / "ringpoints_op.raw"
        self.update()


def start_point(ctx, nodeset):
    """The start of the ring decks at the corner, from one operating point of the ring with its loads.

    One deck solves the operating point of the ring with its loads, held in its running start state,
    in band 4 of the fast range at the window's low end, from the replica's nodeset with whatever
    stepping ngspice needs. From node voltages of a neighbouring band, a ring deck reached its own
    operating point by plain Newton in 20 to 45 iterations at tt, slow and fast, against 550 to 950
    through stepping from the replica's nodeset alone, so each survey deck then starts from the one
    before. The first deck runs once a bench run; later calls take the same Start.
    """
    if "ring_start" not in ctx.__dict__:
        raw = ctx.folder / "ringpoints_start.raw"
        segment = {"range": 0, "band": 4, "begin": 0.0}
        body = "\n".join([ring.supplies(f"{ctx.vdd / 2 - ring.WINDOW:.4f}"), ring.loads(), ring.code_steps([segment]),
                          nodeset, "", "* Start from a running state", ring.start_state(False),
                          ".options method=trap", ".control", "set num_threads=1", "op", "set filetype=ascii",
                          f"write {raw} all", ".endc"])
        ctx.run("ringpoints_start", ctx.deck("Ring operating point for the start of the ring decks", body,
                                             includes=ring.includes(ctx)))
        ctx.ring_start = Start(ctx, raw)
    return ctx.ring_start
