"""Input offset of the quantizer at a corner, through its ports."""

from pathlib import Path

import numpy as np

from model import decks

STROBES = 48
PERIOD = 100e-9

DECK = """comparator offset, ramped input
.include {header}
.include {netlist}
.option num_threads=1
* the ramp steps are far below the default reltol at a 0.9 V common mode
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

vdvdd dvdd 0 {{dvdd}}
vinp inps 0 pwl(0 {vp0} {tend} {vp1})
vinn inns 0 pwl(0 {vn0} {tend} {vn1})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 1p
cinn inn 0 1p
vpc pcs 0 pulse(0 {{dvdd}} {delay} 0.3n 0.3n {width} {period})
rpc pcs pc 50
vrstn rstn 0 pwl(0 0 {release} 0 {release_end} {{dvdd}})

* y follows the latched decision about 10 ns after each strobe
xq inp inn pc rstn y yb bs dvdd 0 quant
cy y 0 10f
cyb yb 0 10f
{parents}
.tran 0.1n {tend} 0 0.1n
.control
run
wrdata decisions.txt v(y) v(inp)-v(inn)
.endc
.end
"""


def _ramp(header, netlist, workdir, start, stop, name, dvdd):
    """Decisions (0/1) and the differential input at each strobe of a linear ramp."""
    tend = STROBES * PERIOD
    delay = PERIOD / 2
    folder = Path(workdir) / name
    deck = DECK.format(header=header, netlist=netlist, tend=tend,
                       parents=decks.parent_cells("quant", netlist=netlist),
                       release=delay / 2, release_end=delay / 2 + 1e-9,
                       vp0=0.9 + start / 2, vp1=0.9 + stop / 2,
                       vn0=0.9 - start / 2, vn1=0.9 - stop / 2,
                       delay=delay, width=PERIOD / 2 - 0.3e-9, period=PERIOD)
    decks.run(folder, "offset", deck, timeout=600)
    record = folder / "decisions.txt"
    if not record.exists():
        raise RuntimeError(f"comparator ramp {name} wrote no record")
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 4:
        raise RuntimeError(f"comparator ramp {name}: unexpected record")
    t, q, vd = data[:, 0], data[:, 1], data[:, 3]

    # read each decision just before the next strobe
    strobes = delay + PERIOD * np.arange(STROBES - 1)
    reads = strobes + PERIOD * 0.95
    decided = np.interp(reads, t, q) > dvdd / 2
    inputs = np.interp(strobes - 1e-9, t, vd)
    return decided.astype(int), inputs


def switching_point(decided, inputs):
    """Input at the first change of decision along a monotonic ramp."""
    decided = np.asarray(decided)
    inputs = np.asarray(inputs, dtype=float)
    if decided.size != inputs.size or decided.size < 2:
        raise ValueError("decisions and inputs differ in count")
    changes = np.flatnonzero(np.diff(decided) != 0)
    if changes.size != 1:
        raise ValueError(f"expected one change of decision along the ramp, found {changes.size}")
    k = changes[0]
    return 0.5 * (inputs[k] + inputs[k + 1])


def offset(header, netlist, workdir, dvdd, span=3e-3):
    """Input-referred offset (V, added to OUT2) and hysteresis (V).

    A coarse rising ramp finds the switching point, then a fine rising and a fine falling
    ramp about it give the offset as their mean and the hysteresis as their difference.
    """
    decided, inputs = _ramp(header, netlist, workdir, -span, span, "coarse", dvdd)
    centre = switching_point(decided, inputs)
    fine = 8 * span / STROBES
    up = switching_point(*_ramp(header, netlist, workdir, centre - fine, centre + fine, "rising", dvdd))
    down = switching_point(*_ramp(header, netlist, workdir, centre + fine, centre - fine, "falling", dvdd))
    return -(up + down) / 2, up - down
