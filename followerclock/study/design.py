from dataclasses import dataclass
from pathlib import Path

from followerclock import spice

# the corner grid of the cell runs, hbt and res at the same corner
TEMPS = (-40.0, 27.0, 125.0)
BIAS_CORNERS = ("typ", "wcs", "bcs")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

COMPOSED = spice.BUILD / "study"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    supply: float = 3.7
    tolerance: float = 0.05
    swing: float = 0.45
    tail: float = 0.6e-3
    emitter_drop: float = 0.4
    vce_min: float = 0.3
    bvceo: float = 1.4
    bvcbo: float = 3.8
    bvebo: float = 1.0
    current_limit: float = 1.5e-3
    sources_per_line: int = 24
    window_density: str = "300u"
    # RPD at res_typ and 27 °C, the value benches/fc_bias_1_load.sp divides by
    pulldown_resistor: float = 2052.0
    rail_share: float = 0.01
    vre_sampled_min: float = 0.372
    vre_sampled_max: float = 0.428

    @property
    def load(self):
        return self.swing / self.tail

    @property
    def emitter_resistor(self):
        return self.emitter_drop / self.tail

    @property
    def supply_min(self):
        return self.supply * (1 - self.tolerance)

    @property
    def supply_max(self):
        return self.supply * (1 + self.tolerance)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def with_netlists(bench, netlists, folder, body=None):
    # the deck with the extracted cells included under its title line
    title, _, text = Path(bench).read_text().partition("\n")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(bench).name
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    path.write_text(f"{title}\n{includes}{text if body is None else body}")
    return path
