# ==============================================================
# tables.py  Session results into timing, power and leakage
# ==============================================================
"""Turns the RESULT values of one session into the data of each cell.

Figures stay in SI units (s, F, J, W).  Every slot is checked before
its figures are used: the output must sit at its old rail before the
edge and at its new rail at the slot's end, within SETTLED of the
swing."""

from uglift.characterise.session import (CAPACITANCE_POINT, CHECK_POINT, LONE_DELAY,
                                         LONE_ENERGY, SETTLED, CharacterisationError, clean)


def state_key(values):
    return tuple(sorted(values.items()))


def leakage(session, results, name):
    """Leakage power of every state of a cell, by supply.

    The power that a high input draws from its driver is counted on the
    supply of the input's domain, where the driver takes it from.  The
    row's drawn figure is the cell's supplies alone, as a slot's energy
    counts them."""
    plan = session.plans[name]
    rows = []
    for index, state in enumerate(plan.states):
        power = {}
        for supply in plan.supplies:
            current = results[f"{name}.state{index}.i_{supply}"]
            if session.levels[supply] > 0:
                power[supply] = -current * session.levels[supply]
        drawn = sum(power.values())
        for pin, supply in plan.inputs.items():
            current = results[f"{name}.state{index}.i_in_{clean(pin)}"]
            power[supply] -= current * state[pin] * session.levels[supply]
        rows.append({"state": dict(state), "power": power, "drawn": drawn})
    return rows


def slot_leakage(rows, values):
    """Leakage drawn from the supplies during a slot: its own state's,
    else the mean of all."""
    totals = {state_key(row["state"]): row["drawn"] for row in rows}
    key = state_key(values)
    if key in totals:
        return totals[key]
    return sum(totals.values()) / len(totals)


def edges(session, results, name, run, point, load):
    """Figures of every measured arc edge in one transient.

    Returns {(input, output, input edge): {delay, slew, q_in, energy}}."""
    plan = session.plans[name]
    slots = getattr(plan, run)
    slew = session.points()[point][0]
    length = session.slot_ns(slew) * 1e-9
    rows = leakage(session, results, name)
    found = {}
    for index, slot in enumerate(slots):
        if not slot.arcs:
            continue
        key = f"{name}.{run}.p{point}.s{index}"
        drawn = [-results[f"{key}.q_{supply}"] * session.levels[supply]
                 for supply in plan.supplies]
        energy = sum(drawn)
        gross = sum(abs(value) for value in drawn)
        energy -= slot_leakage(rows, slot.values) * length
        figures = []
        for arc in slot.arcs:
            rises = (slot.edge == "rise") == (arc.sense == "positive_unate")
            low, high = session.rails(name, arc.output)
            floor = plan.floors[arc.output] * session.levels["VDDH"] if arc.output in plan.floors else low
            before = results[f"{key}.{arc.output}.before"]
            after = results[f"{key}.{arc.output}.after"]
            where = f"{name} {arc.input}->{arc.output} {slot.edge} at point {point} ({run})"
            for value, level, when in ((before, high if not rises else low, "before the edge"),
                                       (after, high if rises else low, "at the slot's end")):
                # a low output may sit anywhere from its floor up to its low rail
                bottom = floor if level == low else level
                tolerance = SETTLED * (high - low)
                if not bottom - tolerance <= value <= level + tolerance:
                    raise CharacterisationError(f"{where}: output at {value:.3g} V {when}")
            slew_out = results[f"{key}.{arc.output}.slew"]
            if slew_out <= 0:
                raise CharacterisationError(f"{where}: output slew {slew_out:.3g} s")
            # The load hangs on VSS, so charging it from the low rail
            # draws C (high - low) from the supply at high.
            if rises:
                energy -= load * 1e-12 * (high - low) * high
            figures.append((arc, rises, {
                "delay": results[f"{key}.{arc.output}.delay"],
                "slew": slew_out,
                "q_in": -results[f"{key}.{arc.output}.q_in"],
            }))
        for arc, rises, values in figures:
            values["energy"] = energy / len(figures)
            values["gross"] = gross / len(figures)
            values["output_edge"] = "rise" if rises else "fall"
            found[(arc.input, arc.output, slot.edge)] = values
    return found


def cell(session, results, name):
    """The characterisation data of one cell at the session's corner."""
    plan = session.plans[name]
    points = session.points()
    slews, loads = session.slews, session.loads

    grid = {}
    for point, (slew, load) in enumerate(points):
        for key, values in edges(session, results, name, "slots", point, load).items():
            grid.setdefault(key, {})[(slews.index(slew), loads.index(load))] = values
    alone = lone(session, results, name, grid)

    arcs = []
    for arc in plan.arcs:
        tables = {}
        for edge in ("rise", "fall"):
            cells = grid.get((arc.input, arc.output, edge))
            if cells is None or len(cells) != len(points):
                raise CharacterisationError(f"{name} {arc.input}->{arc.output}: "
                                            f"input {edge} not measured at every point")
            output_edge = next(iter(cells.values()))["output_edge"]
            tables[output_edge] = {
                quantity: [[cells[(i, j)][quantity] for j in range(len(loads))]
                           for i in range(len(slews))]
                for quantity in ("delay", "slew", "energy")}
        arcs.append({"input": arc.input, "output": arc.output, "sense": arc.sense,
                     "when": arc.when, "tables": tables})

    # pin capacitance, charge over swing at the capacitance point
    capacitance = {}
    for (pin, _, edge), cells in grid.items():
        swing = session.levels[plan.inputs[pin]]
        charge = cells[position(session, CAPACITANCE_POINT)]["q_in"]
        value = charge / swing if edge == "rise" else -charge / swing
        if value <= 0:
            raise CharacterisationError(f"{name} {pin}: {edge} capacitance {value:.3g} F")
        capacitance.setdefault(pin, {})[edge] = value
    point = points.index(CAPACITANCE_POINT)
    for index, slot in enumerate(plan.slots):
        for pin in slot.probes:
            swing = session.levels[plan.inputs[pin]]
            charge = -results[f"{name}.slots.p{point}.s{index}.{clean(pin)}.q_probe"]
            value = charge / swing if slot.edge == "rise" else -charge / swing
            if value <= 0:
                raise CharacterisationError(f"{name} {pin}: {slot.edge} capacitance {value:.3g} F")
            capacitance.setdefault(pin, {})[slot.edge] = value
    missing = [pin for pin in plan.inputs if pin not in capacitance]
    if missing:
        raise CharacterisationError(f"{name}: no capacitance for {', '.join(missing)}")

    return {
        "name": name,
        "corner": dict(session.corner),
        "levels": dict(session.levels),
        "slews": [slew * 1e-9 for slew in slews],
        "loads": [load * 1e-12 for load in loads],
        "inputs": dict(plan.inputs),
        "outputs": dict(plan.outputs),
        "supplies": list(plan.supplies),
        "functions": dict(plan.functions),
        "buses": dict(plan.buses),
        "arcs": arcs,
        "capacitance": capacitance,
        "leakage": leakage(session, results, name),
        "lone": alone,
        "taps": tap_shares(name),
        "lows": {output: pin for output, (pin, _) in plan.lows.items()},
    }


def tap_shares(name):
    """Share of VDDH of every tap port of a cell or array, from its slices."""
    from uglift import cells

    if name in cells.ARRAYS:
        array = cells.array(name)
        shares = {}
        for tables in array["grid"]:
            for table in tables:
                shares.update(table["taps"])
        return {tap: shares[tap] for tap in array["taps"]}
    return dict(cells.cell(name)["taps"])


def position(session, point):
    slew, load = point
    return session.slews.index(slew), session.loads.index(load)


def lone(session, results, name, grid):
    """Energy offsets of bits whose neighbours stay still, applied to grid in place.

    Returns the largest differences found at the check point."""
    plan = session.plans[name]
    if plan.lone == plan.slots:
        return {"delay_s": 0.0, "energy_share": 0.0}
    points = session.points()

    # offsets at the capacitance point
    here = position(session, CAPACITANCE_POINT)
    found = edges(session, results, name, "lone", points.index(CAPACITANCE_POINT),
                  CAPACITANCE_POINT[1])
    if set(found) != set(grid):
        raise CharacterisationError(f"{name}: the alternate-bit run measured other arcs")
    for key, values in found.items():
        offset = values["energy"] - grid[key][here]["energy"]
        for figures in grid[key].values():
            figures["energy"] += offset

    # check at the far point
    there = position(session, CHECK_POINT)
    worst_delay, worst_energy = 0.0, 0.0
    found = edges(session, results, name, "lone", points.index(CHECK_POINT), CHECK_POINT[1])
    for key, values in found.items():
        together = grid[key][there]
        difference = abs(values["delay"] - together["delay"])
        allowed = max(LONE_DELAY[0] * abs(together["delay"]), LONE_DELAY[1])
        share = abs(values["energy"] - together["energy"]) / together["gross"]
        where = f"{name} {key[0]}->{key[1]} input {key[2]} at {CHECK_POINT}"
        if difference > allowed:
            raise CharacterisationError(f"{where}: delay with still neighbours {values['delay']:.4g} s, "
                                        f"all bits {together['delay']:.4g} s")
        if share > LONE_ENERGY:
            raise CharacterisationError(f"{where}: energy with still neighbours {values['energy']:.4g} J, "
                                        f"all bits with offset {together['energy']:.4g} J")
        worst_delay = max(worst_delay, difference)
        worst_energy = max(worst_energy, share)
    return {"delay_s": worst_delay, "energy_share": worst_energy}
