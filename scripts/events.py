#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# events.py  Switch-event figures from whole-circuit runs
# ------------------------------------------------------------------------------
"""Reads the raw file a whole-circuit bench wrote and prints its event figures.

Usage: events.py harvest|calibrate|ripple|startup [RUN_FOLDER]
"""
import math
import os
import sys

import numpy as np

# Threshold criterion of the power switches, 100 nA x W/L at |v_DS| = 0.1 V.
# The fixture holds one replica of each switch cell with its gate ramped
# while the run powers up, so every run finds the thresholds of its own
# corner.
SWITCH_N_W_OVER_L = 6000 / 0.45
SWITCH_P_W_OVER_L = 10000 / 0.4
THRESHOLD_CURRENT = 100e-9

# Events closer than this belong to one clock edge.
PAIR_WINDOW = 20e-9

CLOCK = 62.5e-9

# A battery-switch gate charges within tens of nanoseconds of its command.
RELEASE_CUT = 1e-6

# The drain-back leaves the transducer empty at READY, and the pre-charge
# takes about four half cycles to build up to its working level.
BUILD_UP_FLIPS = 4


# ==============================================================================
# Raw files
# ==============================================================================

def read_raw(path):
    """Return {vector name: array} for a real ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = variables = None
    offset = 0
    binary = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise ValueError(f"{path}: header ends before the data")
        line = data[offset:end].decode("ascii", "replace").rstrip("\r")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise ValueError(f"{path}: complex data is not a transient")
        elif key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variables is None:
                raise ValueError(f"{path}: no variable count")
            for _ in range(variables):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or points is None or points < 2:
        raise ValueError(f"{path}: no data")
    if binary:
        count = points * len(names)
        values = np.frombuffer(data, dtype="<f8", count=count, offset=offset)
        if values.size != count:
            raise ValueError(f"{path}: data cut short")
        table = values.reshape(points, len(names))
    else:
        tokens = data[offset:].split()
        table = np.empty((points, len(names)))
        position = 0
        try:
            for row in range(points):
                position += 1
                for column in range(len(names)):
                    table[row, column] = float(tokens[position].split(b",")[0])
                    position += 1
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}: data cut short or garbled") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(raw, name):
    key = name.lower()
    if key not in raw:
        raise KeyError(f"vector {name} is missing from the raw file")
    return raw[key]


# ==============================================================================
# Waveform helpers
# ==============================================================================

def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1)."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0 = signal[index]
    y1 = signal[index + 1]
    fraction = (level - y0) / (y1 - y0)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def pair_events(off_times, on_times):
    """Split off-events into those paired with an on-event on the same clock
    edge and those alone. Returns (signed dead times, paired off, lone off)."""
    dead = []
    paired = []
    lone = []
    on_times = np.asarray(on_times)
    for t_off in off_times:
        if on_times.size:
            nearest = on_times[np.argmin(np.abs(on_times - t_off))]
            if abs(nearest - t_off) <= PAIR_WINDOW:
                dead.append(nearest - t_off)
                paired.append(t_off)
                continue
        lone.append(t_off)
    return np.array(dead), np.array(paired), np.array(lone)


def te_seconds(code):
    return (43 + code / 3.0) * CLOCK


# ==============================================================================
# Switch events
# ==============================================================================

def replica_threshold(gate_drive, current, w_over_l, resolution=0.05):
    """Gate drive at which a replica's |current| first reaches the criterion.
    The current is close to exponential there, so the two samples around the
    crossing are joined in log(current). The gates swing about 2 V/ns, so
    samples 50 mV apart still place a crossing within 25 ps."""
    level = THRESHOLD_CURRENT * w_over_l
    magnitude = np.abs(current)
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[0] == 0 or magnitude[above[0] - 1] <= 0:
        raise ValueError("a switch replica never crossed its threshold current")
    i = above[0]
    low, high = gate_drive[i - 1], gate_drive[i]
    if abs(high - low) > resolution:
        raise ValueError(f"replica sampled {abs(high - low) * 1e3:.0f} mV apart at its threshold")
    fraction = (math.log(level) - math.log(magnitude[i - 1])) / (
        math.log(magnitude[i]) - math.log(magnitude[i - 1]))
    return float(low + fraction * (high - low))


def thresholds(raw):
    """(VTN, VTP) of the power switches, from the replicas of this run."""
    vtn = replica_threshold(vector(raw, "v(rpng)"), vector(raw, "i(vrpn)"), SWITCH_N_W_OVER_L)
    vtp = replica_threshold(vector(raw, "v(rpps)") - vector(raw, "v(rppg)"),
                            vector(raw, "i(vrpp)"), SWITCH_P_W_OVER_L)
    if not (0.1 < vtn < 1.5 and 0.1 < vtp < 1.5):
        raise ValueError(f"switch thresholds {vtn:.3f} and {vtp:.3f} V are out of range")
    return vtn, vtp


class Switching:
    """Gate events of the four power switches in one run."""

    def __init__(self, raw, levels=None):
        vtn, vtp = thresholds(raw) if levels is None else levels
        self.time = vector(raw, "time")
        vmax = vector(raw, "v(xdut.vmax)")
        gt = vector(raw, "v(xdut.g_gt)")
        gb = vector(raw, "v(xdut.g_gb)")
        bt = vmax - vector(raw, "v(xdut.g_bt)")
        bb = vmax - vector(raw, "v(xdut.g_bb)")
        t = self.time
        self.gt_on = crossings(t, gt, vtn, +1)
        self.gt_off = crossings(t, gt, vtn, -1)
        self.gb_on = crossings(t, gb, vtn, +1)
        self.gb_off = crossings(t, gb, vtn, -1)
        self.bt_on = crossings(t, bt, vtp, +1)
        self.bt_off = crossings(t, bt, vtp, -1)
        self.bb_on = crossings(t, bb, vtp, +1)
        self.bb_off = crossings(t, bb, vtp, -1)
        self.gt_start_on = bool(gt[0] > vtn)
        self.gb_start_on = bool(gb[0] > vtn)
        dead_top, _, flip_end_negative = pair_events(self.gt_off, self.bt_on)
        dead_bottom, _, flip_end_positive = pair_events(self.gb_off, self.bb_on)
        self.dead = np.concatenate([dead_top, dead_bottom])
        self.flip_end_positive = flip_end_positive
        self.flip_end_negative = flip_end_negative

    def flip_starts(self):
        """(start, side) of every flip: the ground switch that closes last
        before a lone ground-switch release."""
        flips = []
        for end in self.flip_end_positive:
            earlier = self.gt_on[self.gt_on < end]
            if earlier.size:
                flips.append((earlier[-1], +1))
        for end in self.flip_end_negative:
            earlier = self.gb_on[self.gb_on < end]
            if earlier.size:
                flips.append((earlier[-1], -1))
        return sorted(flips)

    def shorts(self):
        """(start, kind) of every short: a ground switch closing while the
        other is on. The switch that opens first names it. The closing one
        opening first is an extract, the other one opening toward its battery
        switch is a drain-back, and the other one opening alone is a flip."""
        flip_times = {start for start, _ in self.flip_starts()}
        found = []
        sides = ((self.gt_on, self.gt_off, self.gb_on, self.gb_off, self.bb_on,
                  self.gb_start_on),
                 (self.gb_on, self.gb_off, self.gt_on, self.gt_off, self.bt_on,
                  self.gt_start_on))
        for closing_on, closing_off, other_on, other_off, other_battery, other_start in sides:
            for start in closing_on:
                last_on = other_on[other_on < start]
                last_off = other_off[other_off < start]
                if last_on.size:
                    other_is_on = not last_off.size or last_off[-1] < last_on[-1]
                else:
                    other_is_on = other_start and not last_off.size
                if not other_is_on:
                    continue
                own_end = closing_off[closing_off > start]
                other_end = other_off[other_off > start]
                if start in flip_times:
                    kind = "flip"
                elif other_end.size and (not own_end.size or other_end[0] < own_end[0]):
                    paired = other_battery.size and np.min(
                        np.abs(other_battery - other_end[0])) <= PAIR_WINDOW
                    kind = "drain" if paired else "flip"
                else:
                    kind = "extract"
                found.append((start, kind))
        return sorted(found)

    def transition_starts(self):
        """Start of every extract short, the start of a transition."""
        return np.array([start for start, kind in self.shorts() if kind == "extract"])


def inductor_currents(time, current, switching):
    """Reversed current at each battery end and forward current at each flip
    end, in mA. Positive transitions drive current from PZ to SWT."""
    reversed_top = -value_at(time, current, switching.bt_off)
    reversed_bottom = value_at(time, current, switching.bb_off)
    forward_positive = value_at(time, current, switching.flip_end_positive)
    forward_negative = -value_at(time, current, switching.flip_end_negative)
    battery = np.concatenate([reversed_top, reversed_bottom]) * 1e3
    flip = np.concatenate([forward_positive, forward_negative]) * 1e3
    return battery, flip


def end_current_figures(raw, switching):
    """The extremes of inductor_currents as bench figures, in mA."""
    battery, flip = inductor_currents(vector(raw, "time"), vector(raw, "i(vil)"), switching)
    figures = {}
    if battery.size:
        figures["ibat_end_min_ma"] = float(battery.min())
        figures["ibat_end_max_ma"] = float(battery.max())
    if flip.size:
        figures["iflip_end_min_ma"] = float(flip.min())
    return figures


def logic_level(raw):
    """Half of the logic rail, from the supply source of the run."""
    vdd = float(vector(raw, "v(vddsrc)")[0])
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"logic rail {vdd} V is out of range")
    return vdd / 2


def ready_time(raw):
    """First rise of READY through half of VDD, or None."""
    time = vector(raw, "time")
    rises = crossings(time, vector(raw, "v(ready)"), logic_level(raw), +1)
    return rises[0] if rises.size else None


def te_code(raw, at=None):
    """TE_CODE read from the pins at time at (default: the end of the run)."""
    time = vector(raw, "time")
    half = logic_level(raw)
    instant = time[-1] if at is None else at
    code = 0
    for bit in range(5, -1, -1):
        level = value_at(time, vector(raw, f"v(te{bit})"), instant)
        code = 2 * code + (1 if level > half else 0)
    return code


def ideal_code(inductance, capacitance=14.5e-9):
    """Code of t_E = (pi/2) sqrt(L_X C), as a real number."""
    return 3 * (0.5 * math.pi * math.sqrt(inductance * capacitance) / CLOCK - 43)


def code_figures(raw, t_ready):
    """The held code beside the code that L_X and 14.5 nF give."""
    if t_ready is None:
        raise ValueError("ready never rose")
    code = te_code(raw)
    ideal = ideal_code(float(vector(raw, "v(lxval)")[0]))
    return {
        "ready_ms": t_ready * 1e3,
        "te_code": code,
        "te_ideal_code": round(ideal, 2),
        "code_error_lsb": round(code - ideal, 2),
    }


def release_droop(raw):
    """v_MAX below the highest of SWT, SWB and v_B, in mV, from each battery
    switch's turn-off command until its gate is within 0.1 V of v_MAX. A
    startup run stops at READY, which can fall inside the last release; a
    release that the end of the run cuts is counted apart."""
    time = vector(raw, "time")
    vmax = vector(raw, "v(xdut.vmax)")
    top = np.maximum(np.maximum(vector(raw, "v(swt)"), vector(raw, "v(swb)")),
                     vector(raw, "v(vb)"))
    half = logic_level(raw)
    droop = []
    cut = 0
    for command, gate in (("v(xdut.bt_on)", "v(xdut.g_bt)"), ("v(xdut.bb_on)", "v(xdut.g_bb)")):
        gap = vmax - vector(raw, gate)
        for start in crossings(time, vector(raw, command), half, -1):
            first = int(np.searchsorted(time, start))
            closed = np.nonzero(gap[first:] < 0.1)[0]
            if not closed.size and time[-1] - start < RELEASE_CUT:
                cut += 1
                continue
            if not closed.size:
                raise ValueError(f"{gate} never reached v_MAX after {start * 1e3:.4f} ms")
            last = first + int(closed[0])
            droop.append(float((top - vmax)[max(first - 1, 0):last + 1].max()))
    if not droop:
        raise ValueError("no battery switch turned off")
    return {"vmax_droop_mv": max(droop) * 1e3, "releases": len(droop), "releases_cut": cut}


# ==============================================================================
# Bench figures
# ==============================================================================

def harvest_figures(raw, levels=None):
    time = vector(raw, "time")
    start = vector(raw, "v(win0)")[0]
    stop = vector(raw, "v(win1)")[0]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("the measurement window holds no data")
    vpz = vector(raw, "v(pz)") - vector(raw, "v(swb)")
    swt = vector(raw, "v(swt)")
    swb = vector(raw, "v(swb)")
    switching = Switching(raw, levels)
    figures = code_figures(raw, ready_time(raw))
    figures.update({
        "vpz_peak_v": float(np.abs(vpz[window]).max()),
        "swnode_peak_v": float(max(swt[window].max(), swb[window].max())),
    })
    if switching.dead.size:
        figures["dead_time_ns"] = float(switching.dead.min() * 1e9)
        figures["dead_time_max_ns"] = float(switching.dead.max() * 1e9)
    figures.update(end_current_figures(raw, switching))
    return figures


def residuals(raw, switching, t_ready):
    """v_PZ at the start of each flip after the pre-charge has built up, and
    |v_PZ| at t_E(code) into it."""
    time = vector(raw, "time")
    vpz = vector(raw, "v(pz)") - vector(raw, "v(swb)")
    starts = np.array([start for start, _ in switching.flip_starts() if start > t_ready])
    starts = starts[BUILD_UP_FLIPS:]
    if not starts.size:
        raise ValueError(f"no flip after the first {BUILD_UP_FLIPS} after ready")
    ends = starts + te_seconds(te_code(raw))
    return np.abs(value_at(time, vpz, starts)), np.abs(value_at(time, vpz, ends))


def calibrate_figures(raw, levels=None):
    time = vector(raw, "time")
    swt = vector(raw, "v(swt)")
    swb = vector(raw, "v(swb)")
    vpz = vector(raw, "v(pz)") - swb
    t_ready = ready_time(raw)
    figures = code_figures(raw, t_ready)
    switching = Switching(raw, levels)
    start_values, values = residuals(raw, switching, t_ready)
    figures.update({
        "residual_v": float(values.max()),
        "flip_start_v": float(start_values.min()),
        "flips_after_ready": len(values),
        "swnode_peak_v": float(max(swt.max(), swb.max())),
        "vpz_cal_peak_v": float(np.abs(vpz[time < t_ready]).max()),
        "vpz_peak_v": float(np.abs(vpz).max()),
    })
    figures.update(release_droop(raw))
    figures.update(end_current_figures(raw, switching))
    return figures


def startup_figures(raw, levels=None):
    figures = code_figures(raw, ready_time(raw))
    figures.update(release_droop(raw))
    figures.update(end_current_figures(raw, Switching(raw, levels)))
    return figures


def false_triggers(raw, frequency, after=0.0, tolerance=0.1, levels=None):
    """Transitions after a time that start farther than tolerance x half period
    from any peak of the open-circuit voltage (t = n / (2 f))."""
    switching = Switching(raw, levels)
    starts = switching.transition_starts()
    starts = starts[starts > after]
    half = 0.5 / frequency
    nearest = np.round(starts / half) * half
    return int(np.sum(np.abs(starts - nearest) > tolerance * half)), len(starts)


def ripple_figures(raw, frequency, levels=None):
    """The run holds a quiet calibration, a reset at v(trip), and a calibration
    under ripple."""
    time = vector(raw, "time")
    trip = vector(raw, "v(trip)")[0]
    rises = crossings(time, vector(raw, "v(ready)"), logic_level(raw), +1)
    if rises.size < 2 or rises[0] >= trip or rises[-1] <= trip:
        raise ValueError("ready did not rise in both calibrations")
    code_quiet = te_code(raw, at=trip - 1e-6)
    code_rippled = te_code(raw)
    false_count, starts = false_triggers(raw, frequency, after=trip, levels=levels)
    return {
        "code_shift_lsb": abs(code_rippled - code_quiet),
        "false_triggers": false_count,
        "te_code_quiet": code_quiet,
        "te_code_rippled": code_rippled,
        "transitions": starts,
    }


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


BENCHES = {
    "harvest": lambda raw, levels: harvest_figures(raw, levels),
    "calibrate": lambda raw, levels: calibrate_figures(raw, levels),
    "ripple": lambda raw, levels: ripple_figures(raw, 1000.0, levels),
    "startup": lambda raw, levels: startup_figures(raw, levels),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        raw = read_raw(os.path.join(folder, f"{bench}.raw"))
        levels = thresholds(raw)
        figures = BENCHES[bench](raw, levels)
        figures["vtn_v"], figures["vtp_v"] = levels
        print_figures(figures)
    except (OSError, ValueError, KeyError) as error:
        print(f"events.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
