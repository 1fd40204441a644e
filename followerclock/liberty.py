import sys
from pathlib import Path

from followerclock import spice
from followerclock.cells import CELLS
from followerclock.lef import LefError, abstract, read_cell

CORNERS = {
    "tt": spice.Corner(hbt="typ", res="typ", cap="typ", mos="tt", temp=27.0, vdd=3.7),
    "ss": spice.Corner(hbt="wcs", res="wcs", cap="wcs", mos="ss", temp=125.0, vdd=3.515),
    "ff": spice.Corner(hbt="bcs", res="bcs", cap="bcs", mos="ff", temp=-40.0, vdd=3.885),
}

# the supply, the bias cell's supply and the input levels rise together from 0 V in a DC sweep of
# POWER, because a bare operating point of fc_bias_1 fails for a few mismatch samples at 125 C. The
# first point has every source at 0 V, where Newton from the junction defaults always fails, so
# noopiter sends it straight to gmin stepping
STATIC = """{name} static supply current
{counts} noopiter
{includes}
vpower POWER 0 1
evcc VCC 0 POWER 0 {{vdd}}
vee VEE 0 0
x1 {nodes} {name}
{around}
.control
dc vpower 0 1 0.0625
let icc = -i(evcc)[length(v(POWER)) - 1]
echo "icc = $&icc"
.endc
.end
"""

# a cell on VB takes it from its own bias cell, on a supply source of its own
BIAS = "fc_bias_1"


class CharacteriseError(Exception):
    pass


def area(name, gds="build/gds"):
    (width, height), _, _ = abstract(read_cell(Path(gds, f"{name}.gds"), name), CELLS[name].PORTS)
    return round(width * height, 4)


def _netlist(name, folder):
    netlist = Path(folder, f"{name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract first")
    return netlist


def static_bench(name, netlist_folder="build/extracted"):
    module = CELLS[name]
    includes = [_netlist(name, netlist_folder)]
    state = getattr(module, "STATE", {})
    nodes, around = [], []
    for port, (direction, use, _) in module.PORTS.items():
        if use in ("POWER", "GROUND") or direction == "OUTPUT":
            nodes.append(port)
        elif port == "VB":
            nodes.append(port)
            includes.append(_netlist(BIAS, netlist_folder))
            around += ["ebias bias_vcc 0 POWER 0 {vdd}", f"xbias bias_vcc VEE VB {BIAS}"]
        elif port in state:
            nodes.append(port)
            # C-level pins are high at VCC, E-level pins one V_BE under it
            below = getattr(module, "HIGH_BELOW_VCC", 0.0) + (0.0 if state[port] else module.SWING)
            level = f"{{vdd - {below:g}}}" if below else "{vdd}"
            around.append(f"e{port.lower()} {port} 0 POWER 0 {level}")
        else:
            raise CharacteriseError(f"{name}: input {port} has no level in the cell's STATE")
    return STATIC.format(name=name, counts=spice.counts(), includes="\n".join(f".include {path}" for path in includes),
                         nodes=" ".join(nodes), around="\n".join(around))


def static_current(name, corner_name, netlist_folder="build/extracted", runner=spice.run):
    text = static_bench(name, netlist_folder)
    bench = Path("build/characterise", corner_name, f"{name}_static.sp")
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    corner = CORNERS[corner_name]
    figures = runner(bench, corner, expect=("icc",), tag=f"{name}-{corner_name}")
    current = figures["icc"]
    if not current > 0:
        raise CharacteriseError(f"{name} at {corner_name}: supply current {current} A is not positive")
    return current


def _pin(port, direction, comment, function=None):
    lines = [f"    pin ({port}) {{", f"      /* {comment} */", f"      direction : {direction.lower()} ;"]
    if function:
        lines.append(f"      function : \"{function}\" ;")
    return lines + ["      related_power_pin : VCC ;", "      related_ground_pin : VEE ;", "    }"]


def cell_group(name, cell_area, leakage_nw):
    module = CELLS[name]
    lines = [f"  cell ({name}) {{", f"    area : {cell_area:.4f} ;", f"    cell_leakage_power : {leakage_nw:.1f} ;",
             "    pg_pin (VCC) {", "      voltage_name : VCC ;", "      pg_type : primary_power ;", "    }",
             "    pg_pin (VEE) {", "      voltage_name : VEE ;", "      pg_type : primary_ground ;", "    }"]
    latch = getattr(module, "LATCH", None)
    if latch:
        lines += ["    latch (IQ, IQN) {", f"      enable : \"{latch['enable']}\" ;",
                  f"      data_in : \"{latch['data_in']}\" ;", "    }"]
    flip_flop = getattr(module, "FLIP_FLOP", None)
    if flip_flop:
        missing = [key for key in ("clocked_on", "next_state") if not flip_flop.get(key)]
        if missing:
            raise CharacteriseError(f"{name}: FLIP_FLOP has no {' and no '.join(missing)}")
        lines += ["    ff (IQ, IQN) {", f"      clocked_on : \"{flip_flop['clocked_on']}\" ;",
                  f"      next_state : \"{flip_flop['next_state']}\" ;", "    }"]
    functions = getattr(module, "FUNCTION", {})
    for port, (direction, use, comment) in module.PORTS.items():
        if use not in ("POWER", "GROUND"):
            lines += _pin(port, direction, comment, functions.get(port))
    return lines + ["  }"]


def library(corner_name, cells):
    corner = CORNERS[corner_name]
    lines = [
        f"library (followerclock_{corner_name}) {{",
        "  /* generated by python3 -m followerclock.liberty from the extracted netlists */",
        "  delay_model : table_lookup ;",
        "  time_unit : \"1ps\" ;",
        "  voltage_unit : \"1V\" ;",
        "  current_unit : \"1mA\" ;",
        "  pulling_resistance_unit : \"1kohm\" ;",
        "  leakage_power_unit : \"1nW\" ;",
        "  capacitive_load_unit (1, ff) ;",
        "  nom_process : 1 ;",
        f"  nom_temperature : {corner.temp:g} ;",
        f"  nom_voltage : {corner.vdd:g} ;",
        f"  voltage_map (VCC, {corner.vdd:g}) ;",
        "  voltage_map (VEE, 0) ;",
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1 ;",
        f"    temperature : {corner.temp:g} ;",
        f"    voltage : {corner.vdd:g} ;",
        "  }",
        f"  default_operating_conditions : {corner_name} ;",
        "  input_threshold_pct_rise : 50 ;",
        "  input_threshold_pct_fall : 50 ;",
        "  output_threshold_pct_rise : 50 ;",
        "  output_threshold_pct_fall : 50 ;",
        "  slew_lower_threshold_pct_rise : 20 ;",
        "  slew_upper_threshold_pct_rise : 80 ;",
        "  slew_lower_threshold_pct_fall : 20 ;",
        "  slew_upper_threshold_pct_fall : 80 ;",
        "  slew_derate_from_library : 1 ;",
        "  default_cell_leakage_power : 0 ;",
        "  default_fanout_load : 1 ;",
        "  default_output_pin_cap : 0 ;",
        "  default_inout_pin_cap : 0 ;",
        "  default_input_pin_cap : 0 ;",
        "  default_leakage_power_density : 0 ;",
    ]
    for name, (cell_area, leakage_nw) in cells.items():
        lines += cell_group(name, cell_area, leakage_nw)
    return "\n".join(lines + ["}", ""])


def main(argv):
    folder = Path(argv[0] if argv else "build/lib")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for corner_name, corner in CORNERS.items():
            cells = {}
            for name in CELLS:
                # CML burns its tail currents all the time, so the static power is the leakage
                current = static_current(name, corner_name)
                cells[name] = (area(name), current * corner.vdd * 1e9)
            Path(folder, f"followerclock_{corner_name}.lib").write_text(library(corner_name, cells))
    except (CharacteriseError, LefError, spice.SpiceError) as error:
        sys.exit(f"liberty: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
