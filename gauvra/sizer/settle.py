import math

from gauvra.sizer import SizerError
from gauvra.sizer.devices import BIN_MARGIN, FINGER_GRID, GROUPS, TRIM_GRID
from gauvra.sizer.program import Program

# A size whose continuous value lies this close to a rounding boundary, in grid
# steps, is settled by simulating its lower candidate, never by the last digits
# of the solver, which differ between machines
BOUNDARY_BAND = 0.05
FEASIBLE_TRUST = 1 + 1e-4  # a tenth of a grid step on a 1 um size


def grids(x, kit):
    """Every snapped size as (drawn value, grid step): per-finger widths and lengths,
    the fold reference length, the lead resistor's length and the Miller capacitor's side."""
    resistor, mim = kit["resistor"], kit["mim"]
    values = {}
    for group in GROUPS.values():
        for name in (group.width, group.length):
            values[name] = (x[name], FINGER_GRID)
    values["lf"] = (x["lf"], TRIM_GRID)
    values["rz"] = ((x["rz"] - resistor["ohm_at_zero_length"]) / resistor["ohm_per_um"], FINGER_GRID)
    values["cc"] = (math.sqrt(x["cc"] / mim["farad_per_um2"]) - mim["side_offset"], FINGER_GRID)
    return values


def from_grid(x, name, drawn, kit):
    """x with one size set from its drawn value."""
    resistor, mim = kit["resistor"], kit["mim"]
    if name == "rz":
        value = resistor["ohm_at_zero_length"] + resistor["ohm_per_um"] * drawn
    elif name == "cc":
        value = mim["farad_per_um2"] * (drawn + mim["side_offset"]) ** 2
    else:
        value = drawn
    return {**x, name: value}


def limits(bins):
    """The range of every size that its BSIM4 bin allows, with the sizer's margin."""
    ranges = {}
    for name, group in GROUPS.items():
        low, high = bins[group.length]
        ranges[group.length] = (low * (1 + BIN_MARGIN), high * (1 - BIN_MARGIN))
        low, high = bins[(name, "w")]
        ranges[group.width] = (low * (1 + BIN_MARGIN) / group.scale, high * (1 - BIN_MARGIN) / group.scale)
    return ranges


def snap(x, kit, bins, lower=()):
    """Sizes on their grids, nearest step except the names in lower, which take the
    step below, and the names whose value sits within the band of a boundary. A
    size that the sizer holds on the edge of its bin is rounded into the bin."""
    snapped, near = dict(x), []
    ranges = limits(bins)
    for name, (value, step) in grids(x, kit).items():
        steps = value / step
        count = math.floor(steps)
        fraction = steps - count
        low, high = ranges.get(name, (0.0, math.inf))
        if count * step < low - 1e-9:
            count += 1
        elif (count + 1) * step > high + 1e-9:
            pass
        else:
            if abs(fraction - 0.5) < BOUNDARY_BAND:
                near.append(name)
            if name not in lower and fraction >= 0.5:
                count += 1
        snapped = from_grid(snapped, name, round(count * step, 6), kit)
    return snapped, near


def moved(first, second, kit):
    one, other = grids(first, kit), grids(second, kit)
    return [name for name in one if abs(one[name][0] - other[name][0]) > 1e-9]


def settle(target, kit, bins, evaluate, program_at):
    """target on the grid, with every size near a boundary settled by simulation.

    Such a size takes its lower candidate when the point that holds it there,
    simulated and fitted anew, meets every design constraint on that size's
    devices in its own program (evaluate and program_at as in the sizer's bench),
    and its upper candidate otherwise. Returns the sizes, the names near a
    boundary and those kept low.
    """
    _, near = snap(target, kit, bins)
    low = [name for name in near if lower_holds(evaluate, program_at, snap(target, kit, bins, (name,))[0], name)]
    return snap(target, kit, bins, low)[0], near, low


def lower_holds(evaluate, program_at, point, name):
    program = program_at(evaluate(point), point, FEASIBLE_TRUST)
    try:
        program.solve()
    except SizerError:
        # a bound that the lower candidate breaks leaves even the elastic form infeasible
        return False
    owners = set(Program.owners(name))
    return not any(owners & set(row.groups) for row in program.rows if row.name in program.relaxed)


def perturbed(x, share, names):
    """x with each of names moved by the relative share, up and down in turn."""
    moved = dict(x)
    for index, name in enumerate(sorted(names)):
        moved[name] = x[name] * (1 + share if index % 2 == 0 else 1 - share)
    return moved
