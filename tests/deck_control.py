import re

PS = 1e-12

WHEN = re.compile(r"meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=1 from=(\S+)$")
FIND = re.compile(r"meas tran (\w+) find v\((\w+)\) at=(\S+)$")
EXTREME = re.compile(r"meas tran (\w+) (min|max) v\((\w+)\) from=(\S+) to=(\S+)$")
PWL = re.compile(r"alter @v(\w+)\[pwl\] = \[(.*)\]$")
SKIPPED = ("*", "save ", "echo ", "destroy ", "alter cload")
OPERATORS = {"ge": ">=", "gt": ">", "le": "<=", "lt": "<", "eq": "==", "ne": "!="}


# IDEAL WAVEFORMS, (seconds, volts) corners joined by straight lines
def level_at(wave, time):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time / PS:.3f} ps is outside the waveform")


def crossing(wave, level, direction, after):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        crosses = v0 < level <= v1 if direction == "rise" else v0 > level >= v1
        if crosses:
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if time >= after:
                return time
    raise AssertionError(f"no {direction} through {level:.4g} V after {after / PS:.3f} ps")


def extreme(wave, kind, start, stop):
    """Least or greatest level from start to stop: the ends and every corner between them."""
    levels = [level_at(wave, start), level_at(wave, stop)]
    levels += [level for time, level in wave if start < time < stop]
    return min(levels) if kind == "min" else max(levels)


def ramps_ps(wave):
    return [((t1 - t0) / PS, v0, v1) for (t0, v0), (t1, v1) in zip(wave, wave[1:]) if v0 != v1]


# CONTROL BLOCK, STEP BY STEP
def run_control(deck, output_node, output):
    """Steps through a deck's control block for its one point as ngspice would: lets,
    composes and pwl vectors are evaluated, and each meas is taken on the ideal waveforms. The
    inputs are the deck's own pwl, and the output is made by output(env) once the stimulus times
    are known. An if block runs the branch its condition picks; the while loop runs once and must
    then be done."""
    body = deck.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
    env, measures, waves = {"length": len}, {}, {}
    blocks = []                 # [kind, condition, whether its lines run] of each open while or if

    def number(token):
        return env[token[2:]] if token.startswith("$&") else float(token)

    def holds(condition):
        expression = re.sub(r"\b(ge|gt|le|lt|eq|ne)\b", lambda match: OPERATORS[match.group(1)], condition)
        return bool(eval(expression.replace("$&", ""), {"__builtins__": {}}, env))

    for line in (line.strip() for line in body.splitlines()):
        if not line or line.startswith(SKIPPED):
            continue

        # BLOCKS
        running = all(runs for _, _, runs in blocks)
        if line.startswith(("while ", "if ")):
            kind, condition = line.split(" ", 1)
            blocks.append([kind, condition, running and holds(condition)])
            assert kind == "if" or not running or blocks[-1][2], f"while loop never runs: {line}"
            continue
        if line == "else":
            assert blocks and blocks[-1][0] == "if", "else outside an if"
            blocks[-1][2] = not blocks[-1][2]
            continue
        if line == "end":
            assert blocks, "end outside a block"
            kind, condition, runs = blocks.pop()
            assert kind == "if" or not runs or not holds(condition), \
                f"while loop runs again: run_control steps one point ({condition})"
            continue
        if not running:
            continue

        if line.startswith("compose "):
            name, keyword, *values = line.split()[1:]
            assert keyword == "values", line
            env[name] = [float(value) for value in values]
        elif line.startswith("let "):
            name, expression = (part.strip() for part in line[4:].split("=", 1))
            env[name] = eval(expression.replace("$&", ""), {"__builtins__": {}}, env)
        elif match := PWL.match(line):
            corners = [number(token) for token in match.group(2).split()]
            waves[match.group(1)] = list(zip(corners[::2], corners[1::2]))
        elif line.startswith("tran "):
            waves[output_node] = output(env)
            env["time"] = [0.0, env["tstop"]]
        elif line.startswith("meas "):
            if match := WHEN.match(line):
                name, node, level, direction, after = match.groups()
                measures[name] = (node, number(level), direction)
                env[name] = crossing(waves[node], number(level), direction, number(after))
            elif match := FIND.match(line):
                name, node, at = match.groups()
                env[name] = level_at(waves[node], number(at))
            elif match := EXTREME.match(line):
                name, kind, node, start, stop = match.groups()
                measures[name] = (node, kind)
                env[name] = extreme(waves[node], kind, number(start), number(stop))
            else:
                raise AssertionError(f"meas line not read: {line}")
        else:
            raise AssertionError(f"control line not read: {line}")
    assert not blocks, f"{len(blocks)} blocks left open"
    return env, measures, waves
