# ==========================================================================
# logic.py   switch-level evaluation of gate lists for the tests
# ==========================================================================


def conducts(gate, inputs_high, net_from, net_to, side):
    """Whether one strip of a gate joins two nets, given the gate inputs."""
    strip = gate.n if side == "n" else gate.p
    edges = [(strip[index], strip[index + 1]) for index, name in enumerate(gate.inputs)
             if inputs_high[name] == (side == "n")]
    reached, todo = {net_from}, [net_from]
    while todo:
        net = todo.pop()
        for a, b in edges:
            for one, other in ((a, b), (b, a)):
                if one == net and other not in reached:
                    reached.add(other)
                    todo.append(other)
    return net_to in reached


def outputs_of(gate, supply, ground):
    return sorted({net for net in gate.n if net in gate.p} - {supply, ground})


def settle(gates, values, supply, ground, steps=20):
    """Evaluates every gate until no net changes; values holds inputs and state.

    Nets not given start low, which stands for any power-up state.
    """
    nets = {net for gate in gates for net in gate.inputs + gate.n + gate.p}
    values = {net: False for net in nets - {supply, ground}} | dict(values)
    for _ in range(steps):
        changed = False
        for gate in gates:
            for output in outputs_of(gate, supply, ground):
                down = conducts(gate, values, output, ground, "n")
                up = conducts(gate, values, output, supply, "p")
                if down == up:
                    raise AssertionError(f"gate {gate.name}: {output} "
                                         f"{'fights' if down else 'floats'}")
                value = up
                if values.get(output) != value:
                    values[output] = value
                    changed = True
        if not changed:
            return values
    raise AssertionError("gate list does not settle")
