import re

PS = 1e-12

WHEN = re.compile(r"meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=1 from=(\S+)$")
FIND = re.compile(r"meas tran (\w+) find v\((\w+)\) at=(\S+)$")
PWL = re.compile(r"alter @v(\w+)\[pwl\] = \[(.*)\]$")
SKIPPED = ("*", "save ", "while ", "if ", "else", "end", "echo ", "destroy ", "alter cload")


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


def ramps_ps(wave):
    return [((t1 - t0) / PS, v0, v1) for (t0, v0), (t1, v1) in zip(wave, wave[1:]) if v0 != v1]


# CONTROL BLOCK, STEP BY STEP
def run_control(deck, output_node, output):
    """Steps through a delay deck's control block for its one point as ngspice would: lets,
    composes and pwl vectors are evaluated, and each meas is taken on the ideal waveforms. The
    inputs are the deck's own pwl, and the output is made by output(env) once the stimulus times
    are known."""
    body = deck.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
    env, measures, waves = {"length": len}, {}, {}

    def number(token):
        return env[token[2:]] if token.startswith("$&") else float(token)

    for line in (line.strip() for line in body.splitlines()):
        if not line or line.startswith(SKIPPED):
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
            else:
                raise AssertionError(f"meas line not read: {line}")
        else:
            raise AssertionError(f"control line not read: {line}")
    return env, measures, waves
