# ----------------------------------------------------------------------------
# chain8_waves.py    written waveforms and schedules for the chain8 counter
# ----------------------------------------------------------------------------

import tomllib

BITS  = 8
RAMP  = 0.2
LATCH = 0.3
GATE  = 0.3

# default crossings in ns: inputs after the operand start and after ACK,
# carries after the last input edge
RISE       = 1.0
FALL       = 2.0
CARRY      = 1.0
CARRY_STEP = 0.5


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def carries(a, b, ci):
    return [((a % (2 << bit)) + (b % (2 << bit)) + ci) >> (bit + 1) for bit in range(BITS)]


def bit_of(word, bit):
    return (word >> bit) & 1


def high_rails(operand):
    """The rail of each input pair that goes high."""
    a, b, ci = operand["a"], operand["b"], operand["ci"]
    rails = [f"a_{'t' if bit_of(a, bit) else 'f'}_{bit}" for bit in range(BITS)]
    rails += [f"b_{'t' if bit_of(b, bit) else 'f'}_{bit}" for bit in range(BITS)]
    return rails + [f"ci_{'t' if ci else 'f'}"]


def columns():
    """Column names as the deck's wrdata line writes them."""
    nodes = ["vpwr", "ack", "reset_b"]
    for word in ("a", "b"):
        nodes += [f"{word}_{sense}_{bit}" for sense in ("f", "t") for bit in range(BITS)]
    nodes += ["ci_f", "ci_t"]
    inner = []
    for word in ("la", "lb"):
        inner += [f"{word}_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]
    inner += ["lci_t", "lci_f"] + [f"p_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]
    outputs = [f"co_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]
    return ([f"v({node})" for node in nodes] + inner + [f"v({node})" for node in outputs])


def render(case):
    """Data and log text of a case: operands, edge offsets, carry times and pulses."""
    vdd, deadline = case.get("vdd", 1.8), case.get("deadline", 20.0)
    highs = {}
    lines = []

    def pulse(rail, up, down):
        highs.setdefault(rail, []).append((up, down))

    ack = []
    for number, operand in enumerate(case["operand"], 1):
        start, ack_up, release = operand["start"], operand["ack"], operand["release"]
        ack.append((ack_up + RAMP / 2, release + RAMP / 2))
        rises = {rail: start + RISE for rail in high_rails(operand)}
        falls = {rail: ack_up + FALL for rail in high_rails(operand)}
        for rail, offset in operand.get("rise", {}).items():
            rises[rail] = start + offset
        for rail, offset in operand.get("fall", {}).items():
            falls[rail] = ack_up + offset
        for rail in rises:
            pulse(rail, rises[rail], falls[rail])
        valid, spacer = max(rises.values()), max(falls.values())

        # latches and propagate pairs follow the inputs
        for rail in rises:
            latched = "lci" + rail[2:] if rail.startswith("ci") else "l" + rail
            pulse(latched, rises[rail] + LATCH, falls[rail] + LATCH)
        for bit in range(BITS):
            a_rail, b_rail = high_rails(operand)[bit], high_rails(operand)[BITS + bit]
            sense = "t" if bit_of(operand["a"], bit) ^ bit_of(operand["b"], bit) else "f"
            up = max(rises[a_rail], rises[b_rail]) + LATCH + GATE
            down = min(falls[a_rail], falls[b_rail]) + LATCH + GATE
            pulse(f"p_{sense}_{bit}", up, down)

        # carries
        expected = carries(operand["a"], operand["b"], operand["ci"])
        values = {int(bit): value for bit, value in operand.get("co_value", {}).items()}
        arrive = {int(bit): value for bit, value in operand.get("co_valid", {}).items()}
        leave = {int(bit): value for bit, value in operand.get("co_spacer", {}).items()}
        for bit in range(BITS):
            sense = "t" if values.get(bit, expected[bit]) else "f"
            pulse(f"co_{sense}_{bit}",
                  valid + arrive.get(bit, CARRY + CARRY_STEP * bit),
                  spacer + leave.get(bit, CARRY + CARRY_STEP * bit))

        carry_word = sum(bit << place for place, bit in enumerate(expected))
        words = ["chain8 operand", number, "a", f"{operand['a']:02x}", "b", f"{operand['b']:02x}",
                 "ci", operand["ci"], "carries", f"{carry_word:02x}", "start", f"{start:g}",
                 "ack", f"{ack_up:g}", "release", f"{release:g}",
                 "valid", f"{valid:.3f}", "spacer", f"{spacer:.3f}"]
        if operand.get("latency"):
            words.append("latency")
        lines.append(" ".join(map(str, words)))

    for item in case.get("pulse", []):
        pulse(item["rail"], item["up"], item["down"])
    highs["ack"] = ack
    highs["reset_b"] = [(1.0, case["stop"] + 1.0)]

    stop = case["stop"]
    head = f"chain8 schedule operands {len(case['operand'])} deadline {deadline:g} stop {stop:g}"
    log = "\n".join(["Circuit: * chain8 written case", head, *lines, "Note: written case"]) + "\n"

    # breakpoints of every rail, each edge a ramp about its crossing
    shapes = {}
    for rail, intervals in highs.items():
        points = [(0.0, 0.0)]
        for up, down in sorted(intervals):
            points += [(up - RAMP / 2, 0.0), (up + RAMP / 2, vdd),
                       (down - RAMP / 2, vdd), (down + RAMP / 2, 0.0)]
        shapes[rail] = points
    times = sorted({round(time, 6) for points in shapes.values() for time, _ in points} | {0.0, stop})

    names = columns()
    rows = [" time " + " ".join(names)]
    for time in times:
        values = []
        for name in names:
            rail = name[2:-1] if name.startswith("v(") else name
            values.append(vdd if rail == "vpwr" else level(shapes.get(rail, [(0.0, 0.0)]), time))
        rows.append(" ".join(f"{value:.9g}" for value in [time * 1e-9] + values))
    return "\n".join(rows) + "\n", log


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(case, folder):
    data, log = render(case)
    (folder / "chain8.data").write_text(data)
    (folder / "run.log").write_text(log)
    return folder
