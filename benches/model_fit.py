"""Parameters of the macro model, measured on the waveforms of its block decks, and the model's own
waveforms, read from the edges that model/search_tb.sv logs."""
import math
from dataclasses import dataclass
from pathlib import Path

from measure import NS, Unusable, case_rows

VREF = 0.2              # V, the sense reference of the decks and of the model's testbench
DV_LATCH = 0.1          # V, the latch input at which the model states its latch delays
EDGE_WITHIN_NS = 0.5    # a source's mid-swing lies this close to its nominal edge
LINE_WITHIN_NS = 3.0    # a search line settles this soon after its key edge
SETTLED_NS = 0.5        # a missing row's level and current are averaged over this, up to the replica's trip
RESET_WITHIN_NS = 5.0   # a matched row is discharged this soon after the rising edge
FORCED_WITHIN_NS = 3.0  # a forced sense fires this soon after the rising edge
RAMP = (0.25, 0.75)     # share of the final level between which a ramp's slope is taken


@dataclass
class RaceCycle:
    number: int
    fall: float
    rise: float
    key: int
    kind: str
    misses: tuple


def race_cycles(path):
    """Searches of the race deck: cycle, fall and rise in ns, key, kind, and the missing bits of rows 0 and 1."""
    cycles = []
    for row in case_rows(Path(path)):
        try:
            if len(row) != 7 or row[4] not in ("warm", "timed", "forced"):
                raise ValueError
            cycle = RaceCycle(int(row[0]), float(row[1]) * NS, float(row[2]) * NS, int(row[3], 16), row[4],
                              (int(row[5]), int(row[6])))
            if not cycle.fall < cycle.rise or not all(0 <= m <= 16 for m in cycle.misses):
                raise ValueError
        except ValueError:
            raise Unusable(f"{path}: unreadable case {' '.join(row)}") from None
        cycles.append(cycle)
    return cycles


def first(times, what):
    if not times:
        raise Unusable(what)
    return times[0]


def source_edge(waves, name, nominal, vdd):
    """The one crossing of a source node through mid-swing near its nominal edge time."""
    edges = waves.crossings(name, vdd / 2, nominal - EDGE_WITHIN_NS * NS, nominal + EDGE_WITHIN_NS * NS)
    if len(edges) != 1:
        raise Unusable(f"{name} crosses mid-swing {len(edges)} times near {nominal / NS:.3f} ns, not once")
    return edges[0]


def ramp(waves, name, level, start, stop):
    """Slope of a rising node between RAMP shares of level, and the time it reaches level."""
    low, high, full = (first(waves.rising(name, share * level, start, stop),
                             f"{name} does not reach {share * level:.3f} V between {start / NS:.3f} and {stop / NS:.3f} ns")
                       for share in (*RAMP, 1.0))
    if not low < high:
        raise Unusable(f"{name} does not rise between {RAMP[0] * level:.3f} and {RAMP[1] * level:.3f} V")
    return (RAMP[1] - RAMP[0]) * level / (high - low), full


def mean(values, what):
    if not values:
        raise Unusable(f"no search of the race deck gives {what}")
    return sum(values) / len(values)


def latch_law(points):
    """Rising and falling delays at DV_LATCH and the regeneration constant of delay = d + tau ln(DV_LATCH / |x|),
    fitted by least squares with one tau for both edges. points: (input x in V, delay in s, rising)."""
    groups = {True: [], False: []}
    for x, delay, rising in points:
        if x == 0 or (x > 0) != rising:
            raise Unusable(f"a {'rising' if rising else 'falling'} flag after an input of {x * 1e3:.1f} mV")
        groups[rising].append((math.log(DV_LATCH / abs(x)), delay))
    if not groups[True] or not groups[False]:
        raise Unusable("the race deck needs both a rising and a falling flag for the latch delays")
    centres = {rising: (mean([u for u, _ in group], "a flag"), mean([d for _, d in group], "a flag"))
               for rising, group in groups.items()}
    spread = sum((u - centres[rising][0]) ** 2 for rising, group in groups.items() for u, _ in group)
    if spread < 1e-6:
        raise Unusable("the latch inputs of each edge are all alike, so no regeneration constant follows")
    tau = sum((u - centres[rising][0]) * (d - centres[rising][1]) for rising, group in groups.items() for u, d in group) / spread
    if tau <= 0:
        raise Unusable(f"the latch decides faster on smaller inputs (tau {tau / NS:.4f} ns)")
    return centres[True][1] - tau * centres[True][0], centres[False][1] - tau * centres[False][0], tau


def search_line_delays(waves, vdd):
    """Rising and falling KEY edge to the last of its SL and SLB edges, the slowest edge of each kind."""
    delays = {True: [], False: []}
    end = waves.time[-1]
    for edge in waves.crossings("key_src", vdd / 2, waves.time[0], end):
        rising = waves.at("key_src", min(edge + EDGE_WITHIN_NS * NS, end)) > vdd / 2
        stop = min(edge + LINE_WITHIN_NS * NS, end)
        lines = [waves.crossings(name, vdd / 2, edge, stop) for name in ("sl", "slb")]
        if any(len(found) != 1 for found in lines):
            raise Unusable(f"SL and SLB do not each switch once within {LINE_WITHIN_NS} ns of the key edge at {edge / NS:.3f} ns")
        delays[rising].append(max(found[0] for found in lines) - edge)
    if not delays[True] or not delays[False]:
        raise Unusable("the column deck needs a rising and a falling key edge")
    return max(delays[True]), max(delays[False])


def race_fit(waves, cycles, vdd):
    """Per-search measurements of the race deck, gathered into lists by name."""
    found = {name: [] for name in ("replica_rate", "row_rate", "d_start", "d_det", "i_row", "r_stack", "latch",
                                   "d_status", "d_clear", "d_reset", "d_forced")}
    for cycle in cycles:
        if cycle.kind == "warm":
            continue
        fall = source_edge(waves, "clk_src", cycle.fall, vdd)
        rise = source_edge(waves, "clk_src", cycle.rise, vdd)
        if cycle.kind == "forced":
            sense = first(waves.rising("sae", vdd / 2, rise, rise + FORCED_WITHIN_NS * NS),
                          f"cycle {cycle.number}: no forced sense within {FORCED_WITHIN_NS} ns of the rising edge")
            found["d_forced"].append(sense - rise)
            continue

        # replica race: the line through the VREF crossing with the slope of its middle half
        rate, trip = ramp(waves, "rml", VREF, fall, rise)
        found["replica_rate"].append(rate)
        found["d_start"].append(trip - VREF / rate - fall)
        sense = first(waves.rising("sae", vdd / 2, trip, rise), f"cycle {cycle.number}: no sense after the replica's trip")
        found["d_det"].append(sense - trip)
        found["d_clear"].append(first([t for t in waves.crossings("done", vdd / 2, fall, trip)],
                                      f"cycle {cycle.number}: the status does not clear before the trip") - fall)

        edges = []
        for row, misses in enumerate(cycle.misses):
            if misses == 0:
                # a matched row charges to twice VREF by the trip
                found["row_rate"].append(ramp(waves, f"ml{row}", 2 * VREF, fall, rise)[0])
                level = waves.at(f"ml{row}", rise)
                discharged = first(waves.crossings(f"ml{row}", level / 2, rise, rise + RESET_WITHIN_NS * NS),
                                   f"cycle {cycle.number}: row {row} is not discharged after the rising edge")
                found["d_reset"].append(discharged - rise)
            elif misses == 1:
                window = [trip - k * SETTLED_NS * NS / 10 for k in range(11)]
                volts = sum(waves.at(f"ml{row}", t) for t in window) / len(window)
                amps = sum(waves.at(f"i_ml{row}", t) for t in window) / len(window)
                if amps <= 0:
                    raise Unusable(f"cycle {cycle.number}: row {row} draws {amps * 1e6:.2f} uA from its source")
                found["i_row"].append(amps)
                found["r_stack"].append(volts / amps)
            flag = waves.crossings(f"match{row}", vdd / 2, sense, rise)
            if flag:
                rising = waves.at(f"match{row}", rise) > vdd / 2
                found["latch"].append((waves.at(f"ml{row}", sense) - waves.at(f"ref{row}", sense), flag[-1] - sense, rising))
                edges.append(flag[-1])
        if edges:
            done = first(waves.rising("done", vdd / 2, sense, rise), f"cycle {cycle.number}: the status does not rise")
            found["d_status"].append(done - max(edges))
    return found


def parameters(race, cycles, column, vdd):
    """The model's plusargs from the race and column decks: SI units, delays in ns."""
    return combined(race_fit(race, cycles, vdd), search_line_delays(column, vdd))


def combined(found, line_delays):
    """The plusargs from the race deck's measurements and the column deck's rising and falling delays."""
    row_rate = mean(found["row_rate"], "a matched row's slope")
    i_row = mean(found["i_row"], "a single-miss row's current")
    d_latch, d_latch_fall, tau = latch_law(found["latch"])
    d_sl, d_sl_fall = line_delays
    if not found["d_status"]:
        raise Unusable("no search of the race deck gives a flag edge before the status")
    return {
        "i_row": i_row,
        "c_ml": i_row / row_rate,
        "r_stack": mean(found["r_stack"], "a single-miss row's level"),
        "replica_ratio": mean(found["replica_rate"], "the replica's slope") / row_rate,
        "d_start": mean(found["d_start"], "the replica's start") / NS,
        "d_sl": d_sl / NS,
        "d_sl_fall": d_sl_fall / NS,
        "d_det": mean(found["d_det"], "a sense after the trip") / NS,
        "d_forced": mean(found["d_forced"], "a forced sense") / NS,
        "d_latch": d_latch / NS,
        "d_latch_fall": d_latch_fall / NS,
        "dv_latch": DV_LATCH,
        "tau_latch": tau / NS,
        # the thinnest lead of the status over the flags
        "d_status": min(found["d_status"]) / NS,
        "d_clear": mean(found["d_clear"], "a cleared status") / NS,
        "d_reset": mean(found["d_reset"], "a discharged row") / NS,
    }


# printed names and their scale from the plusarg's unit
PRINTED = {"i_row": ("i_row_ua", 1e6), "c_ml": ("c_ml_ff", 1e15), "r_stack": ("r_stack_kohm", 1e-3),
           "replica_ratio": ("replica_ratio", 1), "dv_latch": ("dv_latch_mv", 1e3)}


def printed(parameters):
    lines = []
    for name, value in parameters.items():
        label, scale = PRINTED.get(name, (f"{name}_ns", 1))
        lines.append(f"{label} = {value * scale:.4f}")
    return lines


def write_parameters(parameters, path):
    lines = ["# model parameters fitted at this corner, passed to the model as +NAME=VALUE; SI units, delays in ns"]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_event_waves(events, path, vdd):
    """A waveform file, as wrdata writes it, from the model's logged edges: each edge is two rows at its
    time, so crossings fall exactly on it. The file starts at the first logged state with every bit known."""
    events = Path(events)
    if not events.is_file():
        raise Unusable(f"no event file {events}")
    states, end = [], None
    for line in events.read_text().splitlines():
        words = line.split()
        try:
            if end is not None:
                raise ValueError
            if words and words[0] == "end" and len(words) == 2:
                end = float(words[1]) * NS
                continue
            time = float(words[0]) * NS
            lines, flags, done = words[1], words[2], words[3]
            if len(words) != 4 or len(lines) != 16 or len(flags) != 16 or len(done) != 1:
                raise ValueError
        except (ValueError, IndexError):
            raise Unusable(f"{events}: unreadable line {line!r}") from None
        known = set(lines + flags + done) <= {"0", "1"}
        if not known:
            if states:
                raise Unusable(f"{events}: unknown bits at {time / NS:.3f} ns: {line}")
            continue
        # %b prints the highest bit first
        states.append((time, [int(c) for c in reversed(lines)], [int(c) for c in reversed(flags)], int(done)))
    if not states or end is None:
        raise Unusable(f"{events}: " + ("no end line" if states else "no state with every bit known"))
    if end < states[-1][0]:
        raise Unusable(f"{events}: the end comes before the last edge")

    names = ["time", *(f"sl{i}" for i in range(16)), *(f"slb{i}" for i in range(16)), *(f"match{j}" for j in range(16)), "done"]

    def row(time, state):
        _, lines, flags, done = state
        levels = [*lines, *(1 - bit for bit in lines), *flags, done]
        return " ".join([f"{time:.6e}", *(f"{level * vdd:g}" for level in levels)])

    rows = [row(states[0][0], states[0])]
    for before, after in zip(states, states[1:]):
        rows += [row(after[0], before), row(after[0], after)]
    rows.append(row(end, states[-1]))
    Path(path).write_text("\n".join([" ".join(names), *rows]) + "\n")
