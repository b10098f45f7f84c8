"""Print the gate sources of benches/cdac_step.sp, which is pasted from this output."""

START = 8e-6
PERIOD = 16e-6
HALF = 8e-6
EDGE = 1e-9
NS = 1e-9

# code and direction of each cycle: 3 at code 0, 3 at code 1 up, 3 down, 3 at code 15 up, 3 down
CYCLES = [(0, True)] * 3 + [(1, True)] * 3 + [(1, False)] * 3 + [(15, True)] * 3 + [(15, False)] * 3
IDLE = {"tc": 1, "ts": 0, "dc": 1, "dr": 0}


def intervals(line, branch):
    spans = []
    for index, (code, up) in enumerate(CYCLES):
        if not code >> branch & 1:
            continue
        cycle = START + index * PERIOD
        if line == "tc":
            spans.append((cycle + HALF - 15 * NS, cycle + PERIOD + 5 * NS))
        elif line == "ts":
            spans.append((cycle + HALF + 5 * NS, cycle + PERIOD - 15 * NS))
        elif line == "dr":
            spans.append((cycle + 10 * NS, cycle + HALF - 10 * NS) if up else (cycle + HALF + 10 * NS, cycle + PERIOD - 10 * NS))
        else:
            spans.append((cycle, cycle + HALF + 10 * NS) if up else (cycle + HALF - 10 * NS, cycle + PERIOD))

    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1] + 1e-12:
            merged[-1] = (merged[-1][0], max(high, merged[-1][1]))
        else:
            merged.append((low, high))
    return merged


def when(seconds):
    return f"{round(seconds * 1e6, 3):g}u"


def level(high):
    return "{vdd}" if high else "0"


def source(line, branch):
    rest = IDLE[line]
    name = f"v{line}{branch} {line}{branch} 0"
    spans = intervals(line, branch)
    if not spans:
        return f"{name} {level(rest)}"

    tokens = ["0", level(rest)]
    for low, high in spans:
        tokens += [when(low), level(rest), when(low + EDGE), level(1 - rest),
                   when(high), level(1 - rest), when(high + EDGE), level(rest)]
    pairs = [f"{tokens[index]} {tokens[index + 1]}" for index in range(0, len(tokens), 2)]
    lines, current = [], f"{name} pwl("
    for pair in pairs:
        if len(current) + len(pair) > 110:
            lines.append(current.rstrip())
            current = "+ "
        current += pair + " "
    lines.append(current.rstrip() + ")")
    return "\n".join(lines)


if __name__ == "__main__":
    for branch in range(4):
        for line in ("dr", "dc", "tc", "ts"):
            print(source(line, branch))
