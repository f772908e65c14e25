# ==============================================================================
# stimulus.py        Clocked PWL stimulus for the macro benches
# ==============================================================================
"""Clocked input waveforms written as PWL sources behind a source resistance."""
from pathlib import Path


PERIOD = 10e-9
FIRST_EDGE = 2e-9
LAUNCH = 1e-9
EDGE = 50e-12
SOURCE_OHMS = 500
CLOCK_OHMS = 100


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def clock_edges(periods):
    """Rising CLK edges for a list of cycle lengths, the first at FIRST_EDGE."""
    edges = [FIRST_EDGE]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


class Stimulus:
    """Input levels per pin, each change launched LAUNCH after a rising CLK edge."""

    def __init__(self, pins, edges, high=()):
        self.pins = list(pins)
        self.edges = list(edges)
        unknown = set(high) - set(self.pins)
        if unknown:
            raise KeyError(f"unknown pins {sorted(unknown)}")
        self.events = {pin: [(0.0, 1 if pin in high else 0)] for pin in self.pins}

    def edge(self, cycle):
        return self.edges[cycle]

    def set(self, cycle, pin, level, at=None):
        time = self.edges[cycle] + LAUNCH if at is None else at
        if pin not in self.events:
            raise KeyError(f"unknown pin {pin}")
        last_time, last_level = self.events[pin][-1]
        if time < last_time:
            raise ValueError(f"{pin}: change at {time:.3e} s comes before {last_time:.3e} s")
        if level != last_level:
            self.events[pin].append((time, level))

    def set_bus(self, cycle, name, width, value, at=None):
        for bit in range(width):
            self.set(cycle, f"{name}{bit}", (value >> bit) & 1, at)

    def pwl(self, pin):
        points = [f"0 {{{self.events[pin][0][1]}*vdd}}"]
        for time, level in self.events[pin][1:]:
            before = 0 if level else 1
            points.append(f"{time * 1e9:.4f}n {{{before}*vdd}}")
            points.append(f"{(time + EDGE) * 1e9:.4f}n {{{level}*vdd}}")
        return " ".join(points)

    def clock_pwl(self):
        points = ["0 0"]
        for rise, next_rise in zip(self.edges, self.edges[1:]):
            fall = rise + (next_rise - rise) / 2
            for time, before, after in ((rise, 0, 1), (fall, 1, 0)):
                points.append(f"{time * 1e9:.4f}n {{{before}*vdd}}")
                points.append(f"{(time + EDGE) * 1e9:.4f}n {{{after}*vdd}}")
        return " ".join(points)

    def lines(self):
        out = [f"vclk clk_src 0 pwl({self.clock_pwl()})", f"rclk clk_src CLK {CLOCK_OHMS}"]
        for pin in self.pins:
            name = pin.lower()
            out.append(f"v{name} {name}_src 0 pwl({self.pwl(pin)})")
            out.append(f"r{name} {name}_src {pin} {SOURCE_OHMS}")
        return out


def match_vector(words, key):
    """MATCH[15:0] of a key against (din, care) pairs, word 0 first."""
    vector = 0
    for word, (din, care) in enumerate(words):
        if (key ^ din) & care == 0:
            vector |= 1 << word
    return vector


IC_HIGH = "{vdd}"


def drawn(row, instance):
    """Prefix of the nets of one instance inside a drawn row (word or replica).

    The rows are simulated from their extracted netlists, which are flat, so a
    net n of instance x inside row r is r.x_n rather than r.x.n.
    """
    return f"{row}.{instance}_"


def word_ic(word, din, care):
    """.ic lines that preload one drawn word (its path) with din and care.

    A high node starts at the corner's supply (IC_HIGH), so the latches hold
    their state without drawing current through the initial condition.
    """
    high = lambda bit: f"{IC_HIGH if bit else 0}"
    lines = []
    for bit in range(16):
        x = (din >> bit) & (care >> bit) & 1
        y = (~din >> bit) & (care >> bit) & 1
        cell = drawn(word, f"xbit{bit}")
        lines.append(f".ic v({cell}x)={high(x)} v({cell}xb)={high(1 - x)} "
                     f"v({cell}y)={high(y)} v({cell}yb)={high(1 - y)}")
    return lines


def flop_low(flop):
    """.ic line for a tcam_dff (its path) at rest with Q low and D low."""
    return f".ic v({flop}.m1)=0 v({flop}.m2)={IC_HIGH} v({flop}.s1)={IC_HIGH} v({flop}.s2)=0"


def ready_ic(timing):
    """.ic lines that start the timing instance (its path) with READY set.

    The bias then starts settled from the operating point, and the benches
    that do not test wake-up skip the 16-cycle ready count.
    """
    flop = f"{timing}.xcr"
    return [f".ic v({flop}.m1)={IC_HIGH} v({flop}.m2)=0 v({flop}.s1)=0 v({flop}.s2)={IC_HIGH} "
            f"v({timing}.readyi)={IC_HIGH} v({timing}.readyn)=0"]


def latch_cleared(prefix):
    """.ic line for the output latch of an ml_sense with MATCH low, given the
    prefix of its nets: "x." for an instance of the schematic, drawn(row,
    "xsense") inside a drawn row."""
    return f".ic v({prefix}dl)={IC_HIGH} v({prefix}nq)=0 v({prefix}qb)={IC_HIGH}"


def idle_timing(timing):
    """.ic lines for the timing latches and flops that ready_ic leaves free.

    Left free, the operating point finds some of them metastable (the miss
    latch and the ripple counter did), and Newton iterations do not converge,
    so the solver falls back to stepping, which takes most of the run and
    fails outright for some mismatch samples.
    """
    lines = [f".ic v({timing}.miss)=0 v({timing}.missn)={IC_HIGH}"]
    lines += [flop_low(f"{timing}.{flop}") for flop in ("xfs", "xfb", "xfw", "xc0", "xc1", "xc2", "xc3")]
    return lines


def write_clock_gate(timing, ready):
    """.ic line for the write clock gate (timing instance path) with no write
    request and CLK low, its levels taken from the gate equations. With
    READY set the latch holds WEL low, with READY low it passes WEL high,
    and WCLK is low in both.

    Left free, these nodes stopped the transient operating point of the
    search bench at sf, and held the leakage bench in gmin stepping for
    12 minutes and more at fast. The mode, margin and trim benches leave
    them free.
    """
    nand = lambda *inputs: int(not all(inputs))
    clk, wreqn = 0, 1
    weq = nand(wreqn, int(ready))
    weqn = 1 - weq
    wes = nand(weq, 1 - clk)
    wer = nand(weqn, 1 - clk)
    wel = 1 - wes
    welb = nand(wer, wel)
    wclkn = nand(clk, wel)
    wclk = 1 - wclkn
    nodes = dict(weq=weq, weqn=weqn, wes=wes, wer=wer, wel=wel, welb=welb, wclkn=wclkn)
    macro = f"{timing.rsplit('.', 1)[0]}." if "." in timing else ""
    levels = [f"v({timing}.{node})={IC_HIGH if level else 0}" for node, level in nodes.items()]
    return ".ic " + " ".join(levels + [f"v({macro}wclk)={IC_HIGH if wclk else 0}"])


def free_flops(macro="xdut"):
    """Flops of the macro outside the timing block, none of which has a reset."""
    flops = [f"{macro}.xsl{bit}.xkey" for bit in range(16)]
    flops += [f"{macro}.xwr{bit}.{flop}" for bit in range(16) for flop in ("xdin", "xcare")]
    flops += [f"{macro}.xdecoder.xa{bit}" for bit in range(4)]
    flops.append(f"{macro}.xtiming.xfw")
    return flops


def macro_pins():
    pins = ["SE", "WE", "TRIM", "BIAS_EN"]
    pins += [f"ADDR{i}" for i in range(4)]
    pins += [f"DIN{i}" for i in range(16)]
    pins += [f"DCARE{i}" for i in range(16)]
    pins += [f"KEY{i}" for i in range(16)]
    return pins


def write_include(out_dir, name, lines):
    """Writes OUT_DIR/NAME.inc under the header that names its generator."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    head = f"* {name}.inc, generated by scripts/{name}.py; do not edit"
    (out / f"{name}.inc").write_text("\n".join([head] + lines) + "\n")


def write_timed(path, name, searches):
    """Writes the searches whose search time is held, as (CLK edge, next
    edge, expected MATCH[15:0]), under a header that names the generator."""
    rows = [f"# generated by scripts/{name}.py: CLK edge (s), next edge (s), expected MATCH[15:0]"]
    rows += [f"{edge:.4e} {end:.4e} {vector:04x}" for edge, end, vector in searches]
    Path(path).write_text("\n".join(rows) + "\n")
