# =============================================================================
# dot_bench.py  schedules and decks of the dot-product benches
# =============================================================================
"""Writes benches/column/dot.sp, the short CI form of the dot-product bench,
and benches/column/dotmc.sp, its all-ones ramp for the mismatch samples, from
the timing below (architecture Section 6.3) and the weight patterns of
betony.column.patterns.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from betony.column.patterns import (BITLINE_FF, PATTERNS, ROWS, SLOT, TOLERANCES, WRITE_WORD, Wave, bits,
                                    write_decks)

# ---- timing, ns --------------------------------------------------------------------

START = 20.0         # the word lines fall and the inputs clear after the operating point
RESET = 500.0        # rst high, inputs switched at its start
INTEGRATE = 1000.0   # rst low, the column current integrated on cint
HOLD = 4000.0        # the closing hold in the operating point's state (finding C2)
EDGE = 1.0           # input bits, rst, word lines and bitlines
WRITE_STEPS = 2      # a pattern is written by clearing every row, then setting its ones
MAX_STEP = 50.0

# solver options: the tolerances of rw.sp for dot.sp, and for dotmc.sp the
# set "reltol4kit" of betony.column.tolerance_study. KLU solves the read-out's
# matrix about a quarter faster than the default sparse solver, with the
# figures within 1e-4 LSB (CI budget, Section 1.3).
OPTIONS    = f"{TOLERANCES} method=gear klu"
MC_OPTIONS = "reltol=1e-4 method=gear klu"

# ---- scale -------------------------------------------------------------------------

IU = 100e-9          # unit current, A, the parameter iu; the replica takes 16 of them
VRST = 0.4
VREF = 0.6
IBIAS = 1e-6         # the DDCC's bias, the parameter ibias

# all-ones pattern: sixteen lines rise together in the second integration
RAMP_PATTERN = "ones"
RAMP = [0, ROWS] + list(range(1, ROWS))

# ---- charge check --------------------------------------------------------------------

# operating points of the full-scale read with vrst moved over z's range; the
# capacitance at z moves by 0.02 % over it, so one ac analysis at the middle serves
CHARGE_POINTS = ("start", "middle", "end")
CHARGE_HZ = 1e3      # well below the DDCC's poles, where imag(1 / v(z)) / 2 pi f is flat


@dataclass(frozen=True)
class Integration:
    start: float         # inputs switch and rst rises, ns
    pattern: str
    inputs: tuple        # one bit per row
    product: int

    @property
    def fall(self):
        """rst falls, the start of integration."""
        return self.start + RESET

    @property
    def sample(self):
        """z is sampled as rst rises again."""
        return self.start + RESET + INTEGRATE


def ramp_inputs(count):
    return tuple(1 if row < count else 0 for row in range(ROWS))


def product(pattern, inputs):
    return sum(weight * bit for weight, bit in zip(bits(pattern), inputs))


@dataclass(frozen=True)
class Schedule:
    writes: list         # (start, pattern) of every pattern write, row by row
    integrations: list
    hold: float          # start of the closing hold, or None
    stop: float

    def rising(self):
        """The integration whose start raises all sixteen lines together."""
        for before, after in zip(self.integrations, self.integrations[1:]):
            if not any(before.inputs) and all(after.inputs):
                return after
        raise ValueError("no integration raises all sixteen lines together")

    def full_scale(self):
        """The first integration of the ones pattern with every input on, the operating point's state."""
        for integration in self.integrations:
            if integration.pattern == RAMP_PATTERN and all(integration.inputs):
                return integration
        raise ValueError("no integration of the ones pattern with every input on")


def schedule(short=True):
    """The dot bench: every pattern written, the ramp on the ones pattern and
    the all-one vector on each other; without short, the ramp alone on the ones
    set up by the operating point, as the mismatch bench runs it."""
    writes, integrations = [], []
    time = START
    order = [RAMP_PATTERN] + [name for name in PATTERNS if name != RAMP_PATTERN] if short else [RAMP_PATTERN]
    for pattern in order:
        if short:
            # one slot after rst rises, so that the reset and the write do not start together
            time += SLOT
            writes.append((time, pattern))
            time += WRITE_STEPS * SLOT
        vectors = [ramp_inputs(count) for count in RAMP] if pattern == RAMP_PATTERN else [ramp_inputs(ROWS)]
        for inputs in vectors:
            integrations.append(Integration(time, pattern, inputs, product(pattern, inputs)))
            time += RESET + INTEGRATE
    hold = time if short else None
    stop = time + HOLD if short else time
    return Schedule(writes, integrations, hold, stop)


def waves(plan):
    """Word lines, bitlines, rst and the input bits of a schedule."""
    held = plan.hold is not None
    word = [Wave(1, EDGE) for _ in range(ROWS)]
    bitline, complement = Wave(1, EDGE), Wave(0, EDGE)
    rst = Wave(1, EDGE)
    inputs = [Wave(1, EDGE) for _ in range(ROWS)]
    for line in word:
        line.set(START / 2, 0)
    for wave in inputs:
        wave.set(START / 2, 0)
    for start, pattern in plan.writes:
        for step, bit in enumerate((0, 1)):
            slot = start + step * SLOT
            bitline.set(slot, bit)
            complement.set(slot, 1 - bit)
            for row, weight in enumerate(bits(pattern)):
                if bit == 0 or weight == 1:
                    word[row].set(slot + WRITE_WORD[0], 1)
                    word[row].set(slot + WRITE_WORD[1], 0)
        bitline.set(start + WRITE_STEPS * SLOT - 1, 1)
        complement.set(start + WRITE_STEPS * SLOT - 1, 1)
    for integration in plan.integrations:
        rst.set(integration.start, 1)
        for wave, bit in zip(inputs, integration.inputs):
            wave.set(integration.start, bit)
        rst.set(integration.fall, 0)
    if held:
        rst.set(plan.hold, 1)
        for wave in inputs:
            wave.set(plan.hold, 1)
        for line in word:
            line.set(plan.hold, 1)
        complement.set(plan.hold, 0)
    return word, bitline, complement, rst, inputs


def pwl(name, plus, wave):
    return f"{name} {plus} 0 pwl({wave.text()})"


# ---- decks -----------------------------------------------------------------------------

HEAD = """\
* {name}.sp  {title}, generated by betony.column.dot_bench
* =============================================================================
* Do not edit: make rw-deck writes this deck again from the generator.
{about}
{solver}
* Gear integration as in rw.sp. The rshunt of rw.sp is left out: with it,
* ngspice held its step below 1 ps at ff_cold once the inputs fell, and the
* run did not end within 15 minutes (design review, finding B3).

.option {options}

.param iu = {iu:g}
.param ibias = {ibias:g}

vsup   vdd 0 {{vdd}}
vref   vref 0 {vref}
vrst   vrst 0 {vrst}
* the replica's 16 IU and the DDCC's bias, each through a 0 V source that reads it
iiu    0 iusrc {{{rows} * iu}}
viu    iusrc iu 0
iib    0 ibsrc {{ibias}}
vib    ibsrc ibias 0
"""

CHARGE_SOURCE = """\
* 1 A into z in the ac analyses of the charge check, none otherwise
iz     0 z dc 0 ac 1
"""

DOT_ABOUT = """\
* The operating point holds the ones pattern with every input on and rst
* high. Each pattern is written through the word lines and the bitlines in
* two steps, every row cleared at once and then every row that holds 1 set at
* once (betony.column.patterns writes row by row in rw.sp, whose reads need
* it); the ones pattern then takes 0 to
* 16 inputs, sixteen lines rising together in its second integration, and
* every other pattern the all-one vector. Each integration switches the inputs
* as rst rises, 0.5 us before rst falls, and z is sampled 1 us later as rst
* rises again. The deck closes with 4 us in the operating point's state, and
* the current through vrst then and at the operating point gives the hold
* error. After the transient, operating points of the same state with vrst
* moved over z's range of the full-scale read give the column current and,
* through iz, the capacitance at z for the charge check. betony.column.dot_check
* reads the samples."""

DOT_SOLVER = """\
* The abstol and chgtol of finding C2 stay and reltol is 1e-4. In the
* tolerance study of the column design note, Section 5, error_lsb stayed
* within 0.001 LSB and vin_error within 0.04 mV of the run at reltol 1e-5,
* at half its time. The kit's abstol moved vin_error by 0.08 mV on a partly
* extracted read-out."""

DOTMC_SOLVER = """\
* The reltol of finding C2 stays and abstol and chgtol are the kit's. In the
* tolerance study of the column design note, Section 5, error_lsb stayed
* within 0.001 LSB of the run with the C2 tolerances on the first five
* samples, at a quarter of its time."""

DOTMC_ABOUT = """\
* The operating point holds the ones pattern with every input on and rst
* high; the word lines then fall and the ones pattern takes 0 to 16 inputs,
* with the timing of dot.sp. betony.column.dot_check reads the samples."""

DOT_TAIL = """
.control
tran 1n {stop:g}n 0 {step:g}n
wrdata dot.dat v(z) v(iu) {lines}
* energy of the full-scale read, from vdd, the replica current and the input bits
let p_read = -v(vdd) * i(vsup) + v(iu) * i(viu) - ({bits})
let p_ibias = v(ibias) * i(vib)
meas tran e_read integ p_read from={full_start:g}n to={full_stop:g}n
meas tran e_ibias integ p_ibias from={full_start:g}n to={full_stop:g}n
let energy_pj = 1e12 * e_read
let energy_ibias_pj = 1e12 * e_ibias
* column current through the closed reset switch: operating point and end of the hold
let i_op = i(vrst)[0]
meas tran i_hold find i(vrst) at={stop:g}n
let hold_error_pct = 100 * abs(i_hold - i_op) / abs(i_op)
print energy_pj
print energy_ibias_pj
print hold_error_pct
* charge check: z at the full-scale read's fall of rst and sample, and vrst
* set below z's start, middle and end by the switch's drop at the operating point
meas tran z_start find v(z) at={full_fall:g}n
meas tran z_end find v(z) at={full_sample:g}n
let z_drop = v(z)[0] - v(vrst)[0]
let charge_vrst_start = z_start - z_drop
let charge_vrst_middle = (z_start + z_end) / 2 - z_drop
let charge_vrst_end = z_end - z_drop
{set_points}
{points}alter vrst dc = $vrst_middle
ac lin 1 {hz:g} {hz:g}
let charge_c = imag(1 / v(z)) / (2 * pi * {hz:g})
print charge_c
.endc
.end
"""

CHARGE_POINT = """\
alter vrst dc = $vrst_{point}
op
let charge_z_{point} = v(z)
let charge_i_{point} = i(vrst)
print charge_z_{point}
print charge_i_{point}
"""

DOTMC_TAIL = """
.control
tran 1n {stop:g}n 0 {step:g}n
wrdata dotmc.dat v(z)
.endc
.end
"""


def body(plan):
    word, bitline, complement, rst, inputs = waves(plan)
    lines = ["* ---- bitlines, driven through 200 Ohm as in rw.sp; an ideal source on a",
             "* bitline stopped the solver when a clear flipped eight cells at once",
             pwl("vbl", "bld", bitline), pwl("vblb", "blbd", complement),
             "rbl    bl bld 200", "rblb   blb blbd 200", f"cbl    bl 0 {BITLINE_FF}f", f"cblb   blb 0 {BITLINE_FF}f",
             "", "* ---- reset", pwl("vrs", "rst", rst), "", "* ---- word lines"]
    lines += [pwl(f"vwl{row}", f"wl{row}", wave) for row, wave in enumerate(word)]
    lines += ["", "* ---- input bits"]
    lines += [pwl(f"vbit{row}", f"bit{row}", wave) for row, wave in enumerate(inputs)]
    bit_nodes = " ".join(f"bit{row}" for row in range(ROWS))
    words = " ".join(f"wl{row}" for row in range(ROWS))
    lines += ["", "* ---- read-out", f"xdut vdd 0 vref vrst rst iu ibias {bit_nodes} {words} bl blb z cim_readout"]
    return "\n".join(lines) + "\n"


def head(name, title, about, solver, options):
    return HEAD.format(name=name, title=title, about=about, solver=solver, options=options, vref=VREF, vrst=VRST,
                       iu=IU, rows=ROWS, ibias=IBIAS)


def dot_deck():
    plan = schedule(short=True)
    full = plan.full_scale()
    # the plot changes with each analysis, so the levels of vrst are carried in variables
    set_points = "\n".join(f'set vrst_{point} = "$&charge_vrst_{point}"' for point in CHARGE_POINTS)
    tail = DOT_TAIL.format(
        stop=plan.stop, step=MAX_STEP,
        lines=" ".join(f"v(xdut.line{row})" for row in range(ROWS)),
        bits=" + ".join(f"v(bit{row}) * i(vbit{row})" for row in range(ROWS)),
        full_start=full.start, full_stop=full.sample, full_fall=full.fall, full_sample=full.sample,
        set_points=set_points, points="".join(CHARGE_POINT.format(point=point) for point in CHARGE_POINTS),
        hz=CHARGE_HZ)
    return (head("dot", "short dot-product bench on cim_readout", DOT_ABOUT, DOT_SOLVER, OPTIONS)
            + CHARGE_SOURCE + "\n" + body(plan) + tail)


def dotmc_deck():
    plan = schedule(short=False)
    return (head("dotmc", "all-ones ramp on cim_readout for the mismatch samples", DOTMC_ABOUT, DOTMC_SOLVER,
                 MC_OPTIONS) + "\n"
            + body(plan) + DOTMC_TAIL.format(stop=plan.stop, step=MAX_STEP))


DECKS = {"dot": dot_deck, "dotmc": dotmc_deck}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the dot-product benches")
    parser.add_argument("--dot", required=True)
    parser.add_argument("--dotmc", required=True)
    parser.add_argument("--check", action="store_true", help="fail when a deck differs from the generator's")
    args = parser.parse_args(argv)
    return write_decks({Path(args.dot): dot_deck(), Path(args.dotmc): dotmc_deck()}, args.check,
                       "betony.column.dot_bench")


if __name__ == "__main__":
    sys.exit(main())
