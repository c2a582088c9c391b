# ----------------------------------------------------------------------------
# loop_measure.py  figures of the closed-loop lock run
# ----------------------------------------------------------------------------

import re

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("%s: time and value must be equal 1-D arrays" % name)
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("%s: not a number in the waveform" % name)
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % name)
    return time, value


def crossings(time, value, threshold, rising=True, name="signal"):
    """Interpolated times where value crosses threshold in one direction."""
    time, value = _checked(time, value, name)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def low_pulses(time, value, threshold, name="signal"):
    """(start, end) of every complete low pulse."""
    falls = crossings(time, value, threshold, rising=False, name=name)
    rises = crossings(time, value, threshold, rising=True, name=name)
    pulses = []
    for start in falls:
        later = rises[rises > start]
        if later.size:
            pulses.append((start, later[0]))
    return np.array(pulses).reshape(-1, 2)


def sample(time, value, at):
    """Linear interpolation of a waveform at the given times."""
    time, value = _checked(time, value, "sample")
    return np.interp(at, time, value)


def ref_fired(reset_starts, ref_edges, window, lead=0.0):
    """Mask of resets that start from lead before a REF rising edge to window after it.

    The edges are REF's crossings of half its swing, and a reset can start
    while REF is still on its way there, so lead must be at least the time
    that REF takes from the start of its edge to half swing.
    """
    if lead < 0 or window < 0:
        raise MeasureError("negative window (%g) or lead (%g) of a REF edge" % (window, lead))
    reset_starts = np.asarray(reset_starts, dtype=float)
    mask = np.zeros(reset_starts.shape, dtype=bool)
    for edge in ref_edges:
        mask |= (reset_starts >= edge - lead) & (reset_starts <= edge + window)
    return mask


def injection_step_pct(reset_ends, injected, start, stop):
    """Largest deviation of an injection cycle from the mean period, in %.

    reset_ends are the trailing edges of every reset, injected marks those
    fired by REF. A period runs between consecutive trailing edges, and the
    injection cycle is the period that ends on a REF-fired reset. Only
    periods wholly inside [start, stop] count.
    """
    reset_ends = np.asarray(reset_ends, dtype=float)
    injected = np.asarray(injected, dtype=bool)
    if reset_ends.shape != injected.shape:
        raise MeasureError("reset_ends and injected differ in length")
    periods = np.diff(reset_ends)
    ends = reset_ends[1:]
    inside = (reset_ends[:-1] >= start) & (ends <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two periods in the window")
    mean = periods[inside].mean()
    chosen = inside & injected[1:]
    if not np.any(chosen):
        raise MeasureError("no injection cycle in the window")
    return float(np.max(np.abs(periods[chosen] - mean)) / mean * 100.0), float(mean)


def resets_per_ref(reset_ends, ref_edges):
    """Number of reset trailing edges between consecutive REF edges."""
    reset_ends = np.asarray(reset_ends, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    counts = []
    for first, second in zip(ref_edges[:-1], ref_edges[1:]):
        counts.append(int(np.count_nonzero((reset_ends > first) & (reset_ends <= second))))
    return np.array(counts, dtype=int)


def group_periods(reset_ends, ref_edges):
    """Mean free-running period of each REF cycle, from the reset ends inside it.

    The first end after a REF edge closes the injected reset, so the spacings
    of the ends that follow it within the cycle are whole free-running
    periods. A cycle with fewer than two ends fails.
    """
    reset_ends = np.asarray(reset_ends, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if reset_ends.ndim != 1 or ref_edges.ndim != 1 or ref_edges.size < 2:
        raise MeasureError("group periods need reset ends and two REF edges or more")
    if not (np.all(np.isfinite(reset_ends)) and np.all(np.isfinite(ref_edges))):
        raise MeasureError("a reset end or REF edge is not a number")
    means = []
    for first, second in zip(ref_edges[:-1], ref_edges[1:]):
        inside = reset_ends[(reset_ends > first) & (reset_ends <= second)]
        if inside.size < 2:
            raise MeasureError("fewer than two resets between REF edges at %.4g s" % first)
        means.append(float(np.mean(np.diff(inside))))
    return np.array(means)


def lock_state(time, lock, threshold, stop):
    """Time of the last rising edge of lock and whether it then held to stop.

    Returns (lock_time, held). lock_time is None when lock never rose.
    """
    time, lock = _checked(time, lock, "lock")
    rises = crossings(time, lock, threshold, rising=True, name="lock")
    falls = crossings(time, lock, threshold, rising=False, name="lock")
    if lock[0] > threshold:
        raise MeasureError("lock is already high at the start")
    if rises.size == 0:
        return None, False
    last = rises[-1]
    held = not np.any(falls > last) and sample(time, lock, stop) > threshold
    return float(last), bool(held)


def mean_value(time, value, start, stop, name="waveform"):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time, value = _checked(time, value, name)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("%s: averaging window outside the run" % name)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def mean_power(time, current, supply, start, stop):
    """Average power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply source, which is
    negative when the source delivers power.
    """
    return -mean_value(time, current, start, stop, "supply current") * supply


# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

def read_named_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must hold the time column and then exactly the given vector
    names in that order.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError("%s: %s" % (path, error)) from None
    if header[1:] != list(names):
        raise MeasureError("%s: columns %s, expected %s" % (path, header[1:], list(names)))
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError("%s: %d rows of %d columns" % (path, data.shape[0], data.shape[1]))
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    _checked(table["time"], table[names[0]], str(path))
    return table


# ----------------------------------------------------------------------------
# Tracker
# ----------------------------------------------------------------------------

def toggles(time, value, threshold, name="signal"):
    """Number of rising and falling crossings of a logic waveform."""
    rises = crossings(time, value, threshold, rising=True, name=name)
    falls = crossings(time, value, threshold, rising=False, name=name)
    return int(rises.size + falls.size)


def code_steps(time, count):
    """(time, new code) of every change of a thermometer count.

    count is the decoded code as a float. A value more than 0.1 from an
    integer is taken as a bus in transition and skipped.
    """
    time, count = _checked(time, count, "code")
    whole = np.rint(count)
    settled = np.abs(count - whole) < 0.1
    time, whole = time[settled], whole[settled]
    if time.size < 2:
        raise MeasureError("code never settles")
    index = np.nonzero(np.diff(whole) != 0)[0] + 1
    return [(float(time[i]), int(whole[i])) for i in index]


def step_spacing(step_times, ref_edges):
    """Spacing of code steps in REF periods, each step taken at the REF edge before it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two REF edges")
    index = [int(np.searchsorted(ref_edges, time, side="right")) - 1 for time in step_times]
    if any(i < 0 for i in index):
        raise MeasureError("a code step before the first REF edge")
    return [b - a for a, b in zip(index[:-1], index[1:])]


def decisions(time, decision, decision_early, ref_edges, threshold, lead=5e-9):
    """(REF edge, early) of every decision of the tracker.

    decision is high in the REF cycle whose closing edge takes the step, so
    both signals are read lead before each REF rising edge.
    """
    time, decision = _checked(time, decision, "decision")
    _, decision_early = _checked(time, decision_early, "decision_early")
    taken = []
    for edge in np.asarray(ref_edges, dtype=float):
        at = edge - lead
        if at <= time[0] or at >= time[-1]:
            continue
        if np.interp(at, time, decision) > threshold:
            taken.append((float(edge), bool(np.interp(at, time, decision_early) > threshold)))
    return taken


def sign_changes(signs):
    signs = list(signs)
    return int(sum(1 for a, b in zip(signs[:-1], signs[1:]) if a != b))


def code_spread(codes):
    """Largest distance of a code from the median of the codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise MeasureError("no codes to judge")
    return float(np.max(np.abs(codes - np.median(codes))))


# ----------------------------------------------------------------------------
# Nth trip against the REF edge
# ----------------------------------------------------------------------------

def trip_level(time, x, cmp, threshold, after):
    """Median of X where CMP rises, over the trips after a given time."""
    time, x = _checked(time, x, "x")
    trips = crossings(time, cmp, threshold, rising=True, name="cmp")
    trips = trips[trips > after]
    if trips.size < 2:
        raise MeasureError("fewer than two comparator trips after %.4g s" % after)
    return float(np.median(np.interp(trips, time, x)))


def nth_trip_margin(time, x, cmp, sel, threshold, level, edge, ramp=30e-9):
    """REF edge minus the time of the Nth trip of the group that it closes.

    The Nth cycle runs with SEL high, when a trip sets CMP without resetting
    X. A positive margin means the trip came first (oscillator fast). When
    REF comes first, X's ramp over the ramp window before the edge is
    extrapolated to the trip level.
    """
    time, x = _checked(time, x, "x")
    sel_rises = crossings(time, sel, threshold, rising=True, name="sel")
    sel_rises = sel_rises[sel_rises < edge]
    if sel_rises.size == 0:
        raise MeasureError("no SEL before the REF edge at %.4g s" % edge)
    start = sel_rises[-1]
    trips = crossings(time, cmp, threshold, rising=True, name="cmp")
    trips = trips[(trips > start) & (trips < edge)]
    if trips.size:
        return float(edge - trips[0])
    before, at = np.interp([edge - ramp, edge], time, x)
    slope = (at - before) / ramp
    if not slope > 0 or at >= level:
        raise MeasureError("X does not ramp toward the trip level before %.4g s" % edge)
    return float(-(level - at) / slope)


def flip_code(codes, margins):
    """Code where the margin crosses zero, by a straight-line fit.

    Returns (crossing, margin change per code).
    """
    codes = np.asarray(codes, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if codes.size < 2 or codes.shape != margins.shape or np.unique(codes).size < 2:
        raise MeasureError("a flip needs margins at two codes or more")
    if not np.all(np.isfinite(margins)):
        raise MeasureError("a margin is not a number")
    slope, offset = np.polyfit(codes, margins, 1)
    if not slope > 0:
        raise MeasureError("the margin does not grow with the code")
    return float(-offset / slope), float(slope)


# ----------------------------------------------------------------------------
# Flip estimate across code space
# ----------------------------------------------------------------------------

def _ratios(ratios):
    values = []
    for name in ("r", "q"):
        value = ratios.get(name) if isinstance(ratios, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not np.isfinite(value) or value <= 0:
            raise MeasureError("code ratio %s must be a positive number: %r" % (name, value))
        values.append(float(value))
    return values


def code_units(codes, ratios):
    """A code in finer units: CT, R units a fine LSB and R Q a coarse LSB."""
    r, q = _ratios(ratios)
    for name in ("cc", "cf", "ct"):
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasureError("code %s must be a whole number: %r" % (name, value))
    return float(codes["ct"] + r * (codes["cf"] + q * codes["cc"]))


def codes_at(units, codes, ratios, centre=16, fine_top=63, coarse_top=8191):
    """CC and CF that place a code in finer units nearest CT = centre.

    The band and, where CF can reach it, CC are kept. Otherwise CC moves so
    that CF lands mid-range. Returns the codes and the CT of `units` there,
    which is not rounded.
    """
    r, q = _ratios(ratios)
    if not np.isfinite(units):
        raise MeasureError("code estimate is not a number")
    cc = codes["cc"]
    fine = (units - centre) / r - q * cc
    if not 0 <= round(fine) <= fine_top:
        cc = cc + int(round((fine - (fine_top + 1) / 2.0) / q))
        if not 0 <= cc <= coarse_top:
            raise MeasureError("code estimate %.1f finer units lies outside the coarse range"
                               % units)
        fine = (units - centre) / r - q * cc
    cf = int(min(max(round(fine), 0), fine_top))
    placed = dict(codes, cc=int(cc), cf=cf)
    return placed, float(units - r * (cf + q * cc))


def decision_margin(margins, early, slope):
    """Margin at which the phase detector's answer is taken to change.

    The flop needs the trip some time ahead of REFL, so the flip is not at
    zero margin. It is taken one finer unit's margin past the answers on
    the side of zero, or at zero where zero lies past them. With answers on
    both sides it stays between the largest margin judged late and the
    smallest judged early, at their midpoint where that rule would leave it.
    """
    margins = np.asarray(margins, dtype=float)
    early = np.asarray(early)
    if margins.ndim != 1 or margins.size < 1 or margins.shape != early.shape:
        raise MeasureError("a decision margin needs one answer at each margin")
    if not np.all(np.isfinite(margins)) or not (np.isfinite(slope) and slope > 0):
        raise MeasureError("a margin or the slope is not a usable number")
    early = early.astype(bool)
    late, fast = margins[~early], margins[early]
    if late.size and late.max() >= 0:
        guess = late.max() + slope
    elif fast.size and fast.min() <= 0:
        guess = fast.min() - slope
    else:
        guess = 0.0
    if late.size and fast.size:
        if late.max() >= fast.min():
            raise MeasureError("the phase detector's answers are not monotonic in margin")
        if not late.max() < guess < fast.min():
            guess = 0.5 * (late.max() + fast.min())
    return float(guess)


def flip_estimate(units, margins, expected_slope, min_span, target=0.0):
    """Code in finer units where the margin reaches target, and its slope.

    A line through the probe whose margin is nearest the target and the
    next nearest at least min_span units from it gives both. Where no probe
    lies that far, the nearest margin is moved at the expected slope.
    Returns (estimate, slope, measured).
    """
    units = np.asarray(units, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if units.ndim != 1 or units.size < 1 or units.shape != margins.shape:
        raise MeasureError("a flip estimate needs one margin at each code")
    if not (np.all(np.isfinite(units)) and np.all(np.isfinite(margins)) and np.isfinite(target)):
        raise MeasureError("a code or margin is not a number")
    if not (np.isfinite(expected_slope) and expected_slope > 0 and min_span > 0):
        raise MeasureError("expected slope and span must be positive")
    order = np.argsort(np.abs(margins - target), kind="stable")
    nearest = order[0]
    for other in order[1:]:
        if abs(units[other] - units[nearest]) >= min_span:
            slope = (margins[other] - margins[nearest]) / (units[other] - units[nearest])
            if not slope > 0:
                raise MeasureError("the margin does not grow with the code")
            return (float(units[nearest] + (target - margins[nearest]) / slope), float(slope),
                    True)
    return (float(units[nearest] + (target - margins[nearest]) / expected_slope),
            float(expected_slope), False)


# ----------------------------------------------------------------------------
# Settling run on the model
# ----------------------------------------------------------------------------

MODEL_CYCLE = re.compile(r"^cycle (\d+) resets (\d+) ct (\d+) cf (\d+) cc (\d+) decision ([01])"
                         r" early ([01]) lock ([01]) stuck ([01])$")
MODEL_COUNT = re.compile(r"^cycles = (\d+)$")
MODEL_FIELDS = ("cycle", "resets", "ct", "cf", "cc", "decision", "early", "lock", "stuck")


def model_cycles(text):
    """One record a REF cycle from the printout of the model's settling run.

    A line that starts like a record but does not parse, cycles out of
    order, or a closing count that differs from the records fails.
    """
    records, count = [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cycle "):
            match = MODEL_CYCLE.match(line)
            if not match:
                raise MeasureError("garbled cycle line: %r" % line)
            records.append(dict(zip(MODEL_FIELDS, (int(value) for value in match.groups()))))
        elif line.startswith("cycles ="):
            match = MODEL_COUNT.match(line)
            if not match:
                raise MeasureError("garbled count line: %r" % line)
            count = int(match.group(1))
    if count is None:
        raise MeasureError("the settling run printed no cycle count")
    if [record["cycle"] for record in records] != list(range(1, len(records) + 1)):
        raise MeasureError("cycle records are missing or out of order")
    if count != len(records):
        raise MeasureError("%d cycle records against a count of %d" % (len(records), count))
    return records


def settled_lock(records, window, n_divide, skip=1):
    """Lock judged over the last `window` REF cycles of a run.

    Lock must be declared before the window starts and held to the end,
    every REF cycle from cycle skip + 1 on must hold n_divide resets, CT
    must stay within one code of its median over the window, the decisions
    in the window must change sign at least twice, and the fine step must
    never have been stuck.
    """
    if window < 2:
        raise MeasureError("a judged window needs two REF cycles or more")
    if len(records) < window + skip + 1:
        raise MeasureError("%d REF cycles are too few for a window of %d" % (len(records), window))
    judged = records[-window:]
    lock = [record["lock"] for record in records]
    declared = None
    for index in range(len(lock)):
        if all(lock[index:]):
            declared = index
            break
    resets = [record["resets"] for record in records[skip:]]
    codes = [record["ct"] for record in judged]
    signs = [record["early"] for record in judged if record["decision"]]
    result = {
        "cycles": len(records),
        "lock_cycle": records[declared]["cycle"] if declared is not None else -1,
        "resets_per_ref_min": min(resets),
        "resets_per_ref_max": max(resets),
        "window_ct_spread": code_spread(codes),
        "window_sign_changes": sign_changes(signs),
        "ct_final_low": min(codes),
        "ct_final_high": max(codes),
        "cf_steps": sum(1 for a, b in zip(records[:-1], records[1:]) if a["cf"] != b["cf"]),
        "stuck": int(any(record["stuck"] for record in records)),
    }
    result["locked"] = int(declared is not None and declared < len(records) - window
                           and min(resets) == max(resets) == n_divide
                           and result["window_ct_spread"] <= 1
                           and result["window_sign_changes"] >= 2 and not result["stuck"])
    return result


def right_corrections(early, finer, fine, fine_start, ratio, flip):
    """Count of decisions and whether every one has the sign the flip asks for.

    Each decision is taken at the finer code `finer` and fine code `fine`
    then in force. A fine step moves the flip by `ratio` finer units, so the
    code is counted as finer + ratio (fine - fine_start). Above the flip the
    oscillator is fast and the decision must read early, at or below it late.
    """
    if not (len(early) == len(finer) == len(fine)):
        raise MeasureError("decisions and codes differ in number")
    if not ratio > 0:
        raise MeasureError("the fine-to-finer ratio must be positive: %r" % ratio)
    codes = np.asarray(finer, dtype=float) + ratio * (np.asarray(fine, dtype=float) - fine_start)
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not a number")
    right = [bool(sign) == (code > flip + 0.5) for sign, code in zip(early, np.rint(codes))]
    return len(right), bool(right) and all(right)


# ----------------------------------------------------------------------------
# Power by parts
# ----------------------------------------------------------------------------

# Part of the analog power that each leaf cell's draw belongs to
PART_OF_CELL = {
    "ldo":        "regulator",
    "leak_array": "charging",
    "band_cap":   "charging",
    "comparator": "comparator",
    "ref_in":     "digital",
    "inject_mux": "digital",
    "pulse_gen":  "digital",
    "divider":    "digital",
    "bbpd":       "digital",
    "level_up":   "digital",
    "out_buffer": "digital",
}
POWER_PARTS = ("regulator", "charging", "comparator", "digital")
# The parts leave out the displacement currents of the rail terminals, which
# cancel over whole REF cycles but not exactly, and the shunt of rshunt.
PARTS_TOLERANCE_PCT = 2.0


def netlist_cards(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s\$|^\$", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError("netlist starts with a continuation line")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subcircuits(text):
    """Ports, OSDI devices and instances of every .subckt in a netlist."""
    cells, current = {}, None
    for card in netlist_cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line has no name")
            current = {"ports": [word for word in words[2:] if "=" not in word],
                       "devices": [], "instances": []}
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is None:
            continue
        elif words[0].startswith("n"):
            if len(words) < 6:
                raise MeasureError("device %s has fewer than four nodes and a model" % words[0])
            current["devices"].append((words[0], words[1:5]))
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise MeasureError("instance %s names no subcircuit" % words[0])
            current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def device_terms(vector, on_rail):
    """Signed current vectors that sum to the current a device draws from the rails.

    vector is the device's vector name with %s for the quantity, and on_rail
    tells for drain, gate, source and bulk whether the terminal is on a
    rail. ideff and iseff are the DC currents into drain and source. The
    gate carries no DC current (igcmod = igbmod = 0 in the transient cards),
    so the bulk takes minus the sum of drain and source.
    """
    drain, _, source, bulk = on_rail
    if bulk:
        return [(-1, vector % name) for name, on in (("ideff", drain), ("iseff", source))
                if not on]
    return [(1, vector % name) for name, on in (("ideff", drain), ("iseff", source)) if on]


def rail_blocks(text, top="daplo_analog", instance="xdut", rails=("vdd", "vreg")):
    """Leaf blocks of the top cell with their cell, device count and rail terms.

    Returns {block path: {"cell", "devices", "terms"}}, where the path
    starts below the top instance (xosc.xarray) and terms are the signed
    device current vectors whose sum is the block's draw from the rails,
    named as ngspice names them inside instance.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise MeasureError("no subcircuit %s in the netlist" % top)
    blocks = {}

    def walk(cell, path, nets, depth):
        if depth > 8:
            raise MeasureError("subcircuits nest deeper than 8 levels at %s" % path)
        body = cells[cell]
        if body["devices"]:
            if body["instances"]:
                raise MeasureError("%s holds devices and instances, so no block" % cell)
            terms = []
            for name, nodes in body["devices"]:
                vector = "@n.%s.%s.%s[%%s]" % (instance, path, name)
                terms += device_terms(vector, [node in nets for node in nodes])
            blocks[path] = {"cell": cell, "devices": len(body["devices"]), "terms": terms}
        for name, nodes, child in body["instances"]:
            if child not in cells:
                raise MeasureError("%s instantiates unknown subcircuit %s" % (cell, child))
            ports = cells[child]["ports"]
            if len(ports) != len(nodes):
                raise MeasureError("%s.%s has %d nodes for %d ports of %s"
                                   % (path, name, len(nodes), len(ports), child))
            inner = {port for port, node in zip(ports, nodes) if node in nets}
            walk(child, "%s.%s" % (path, name) if path else name, inner, depth + 1)

    walk(top, "", set(rails), 0)
    if not blocks:
        raise MeasureError("no device below %s" % top)
    return blocks


def block_column(block):
    """Name of a block's rail current vector in the deck and its result file."""
    return "i_" + block.replace(".", "_")


def power_parts(time, currents, blocks, supply, start, stop):
    """Mean power of each part over [start, stop], in W.

    currents holds each block's draw from the rails (positive when drawn),
    keyed by block path. Every block's current is counted at the chip's
    supply, because the regulator passes the VREG loads' current from VDD.
    """
    if set(currents) != set(blocks):
        raise MeasureError("currents of blocks %s, expected %s"
                           % (sorted(currents), sorted(blocks)))
    parts = dict.fromkeys(POWER_PARTS, 0.0)
    for block, current in currents.items():
        part = PART_OF_CELL.get(blocks[block]["cell"])
        if part is None:
            raise MeasureError("cell %s of block %s belongs to no power part"
                               % (blocks[block]["cell"], block))
        parts[part] += mean_value(time, current, start, stop, block) * supply
    return parts


def parts_error_pct(parts, total):
    """Sum of the parts less the total, in % of the total."""
    if not (np.isfinite(total) and total > 0):
        raise MeasureError("total power must be positive: %r" % (total,))
    values = [parts[name] for name in POWER_PARTS]
    if not all(np.isfinite(values)):
        raise MeasureError("a power part is not a number: %r" % (parts,))
    return float((sum(values) - total) / total * 100.0)


def power_probe_lines(blocks, result_file):
    """Control lines that save the rail terms and write each block's sum.

    Returns (saves, sums). The saves go before the transient, the sums
    after it. The sums are built one term a line, so no line grows with
    the size of a block.
    """
    if not blocks:
        raise MeasureError("no block to probe")
    saves, sums, columns = [], [], []
    for block, body in blocks.items():
        column = block_column(block)
        saves += ["save %s" % vector for _, vector in body["terms"]]
        sums.append("let %s = 0" % column)
        sums += ["let %s = %s %s %s" % (column, column, "+" if sign > 0 else "-", vector)
                 for sign, vector in body["terms"]]
        columns.append(column)
    sums.append("wrdata %s %s" % (result_file, " ".join(columns)))
    return saves, sums


def with_power_probes(deck, saves, sums, saves_before, sums_before):
    """Deck text with the power probe lines put in before two anchor lines.

    saves_before and sums_before are whole lines of the deck's control
    block, each of which must occur exactly once.
    """
    lines = deck.splitlines()
    for anchor in (saves_before, sums_before):
        if lines.count(anchor) != 1:
            raise MeasureError("anchor line %r occurs %d times in the deck"
                               % (anchor, lines.count(anchor)))
    at = lines.index(saves_before)
    lines[at:at] = saves
    at = lines.index(sums_before)
    lines[at:at] = sums
    return "\n".join(lines) + "\n"
