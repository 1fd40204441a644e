import re
from pathlib import Path

from followerclock.schematic import SchematicError, number

# a clock line of fc_div2_1 may carry this much wiring beyond the follower bases: each femtofarad on
# the clock costs the divider about 2 mV of its swing at speed at ss
CLOCK_LIMIT_F = 4e-15


class WiringError(ValueError):
    pass


def capacitance(path, net):
    """Wiring capacitance on one net of an extracted netlist: every capacitor with an end on it, coupling too.

    Device capacitance lies in the models, so this is the wiring alone.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}")
    total, found = 0.0, False
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^c", fields[0], re.IGNORECASE):
            continue
        if len(fields) < 4:
            raise WiringError(f"{path.name} line {line_number}: a capacitor needs two nets and a value")
        try:
            value = number(fields[3])
        except SchematicError:
            raise WiringError(f"{path.name} line {line_number}: {fields[3]!r} is no capacitance") from None
        if net in fields[1:3]:
            total += value
            found = True
    if not found:
        raise WiringError(f"net {net} carries no capacitor in {path.name}")
    return total
