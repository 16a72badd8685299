# --------------------------------------------------------------------------
# results.py   measured figures of one cell at one corner
# --------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import asdict, dataclass, field

from ..core.names import SIGMA_TABLES, SIGMA_TYPES, TABLES


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

@dataclass
class Table:
    """A nominal table: index_1 input slew (ns), index_2 load (pF), values (ns)."""

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise ValueError(f"table has {len(self.values)} rows for {len(self.index_1)} slews")
        for row in self.values:
            if len(row) != len(self.index_2):
                raise ValueError(f"table row has {len(row)} values for {len(self.index_2)} loads")


@dataclass
class TimingArc:
    """One timing group of an output pin, tables in library time units.

    sigma maps (Liberty table name, sigma type), for example
    ("ocv_sigma_cell_rise", "late"), to a table on the sigma grid. An arc
    without sigma tables is nominal only.
    """

    related_pin: str
    timing_sense: str
    timing_type: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str | None = None
    sigma: dict[tuple[str, str], Table] = field(default_factory=dict)

    def __post_init__(self):
        for name, sigma_type in self.sigma:
            if name not in SIGMA_TABLES.values() or sigma_type not in SIGMA_TYPES:
                raise ValueError(f"arc from {self.related_pin}: unknown sigma table "
                                 f"{name} {sigma_type}")


@dataclass
class ConstraintTable:
    """A constraint table in library time units.

    index_1 is related_pin_transition and index_2 constrained_pin_transition,
    both in ns; a min_pulse_width table has no index_2 and one row of values.
    """

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        rows, columns = (1, len(self.index_1)) if not self.index_2 else \
            (len(self.index_1), len(self.index_2))
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            raise ValueError(f"constraint table of {rows} by {columns} holds "
                             f"{[len(row) for row in self.values]} values a row")


@dataclass
class ConstraintArc:
    """A setup, hold or pulse-width group of an input pin."""

    related_pin: str
    timing_type: str
    rise_constraint: ConstraintTable
    fall_constraint: ConstraintTable | None = None
    related_output_pin: str | None = None


@dataclass
class PinResult:
    name: str
    direction: str
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    timing: list[TimingArc] = field(default_factory=list)
    left_out: dict[str, str] = field(default_factory=dict)
    constraints: list[ConstraintArc] = field(default_factory=list)


@dataclass
class LeakageState:
    when: str
    value: float


@dataclass
class CellResult:
    """Every number of one cell at one corner; structure comes from the kit."""

    name: str
    area: float
    pins: list[PinResult]
    leakage: list[LeakageState] = field(default_factory=list)

    @property
    def cell_leakage_power(self) -> float:
        if not self.leakage:
            raise ValueError(f"{self.name}: no leakage states measured")
        return sum(state.value for state in self.leakage) / len(self.leakage)

    def pin(self, name: str) -> PinResult:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name}: no pin {name}")

    def to_dict(self) -> dict:
        data = asdict(self)

        # Sigma keys are tuples, so they become list items to stay JSON.
        for pin, pin_data in zip(self.pins, data["pins"], strict=True):
            for arc, arc_data in zip(pin.timing, pin_data["timing"], strict=True):
                arc_data["sigma"] = [{"table": name, "sigma_type": sigma_type, **asdict(table)}
                                     for (name, sigma_type), table in arc.sigma.items()]
        return data

    @staticmethod
    def from_dict(data: dict) -> "CellResult":
        pins = []
        for pin in data["pins"]:
            arcs = []
            for arc in pin.get("timing", []):
                tables = {key: Table(**arc[key]) for key in TABLES}
                sigma = {}
                for item in arc.get("sigma", []):
                    key = (item["table"], item["sigma_type"])
                    if key in sigma:
                        raise ValueError(f"{data['name']} arc from {arc['related_pin']}: "
                                         f"{key[0]} {key[1]} appears twice")
                    sigma[key] = Table(item["index_1"], item["index_2"], item["values"])
                arcs.append(TimingArc(related_pin=arc["related_pin"], timing_sense=arc["timing_sense"],
                                      timing_type=arc["timing_type"], when=arc.get("when"),
                                      sigma=sigma, **tables))
            constraints = []
            for arc in pin.get("constraints", []):
                fall = arc.get("fall_constraint")
                constraints.append(ConstraintArc(
                    related_pin=arc["related_pin"], timing_type=arc["timing_type"],
                    rise_constraint=ConstraintTable(**arc["rise_constraint"]),
                    fall_constraint=ConstraintTable(**fall) if fall else None,
                    related_output_pin=arc.get("related_output_pin")))
            pins.append(PinResult(name=pin["name"], direction=pin["direction"],
                                  rise_capacitance=pin.get("rise_capacitance"),
                                  fall_capacitance=pin.get("fall_capacitance"),
                                  max_capacitance=pin.get("max_capacitance"), timing=arcs,
                                  left_out=dict(pin.get("left_out", {})),
                                  constraints=constraints))
        leakage = [LeakageState(**state) for state in data.get("leakage", [])]
        return CellResult(name=data["name"], area=data["area"], pins=pins, leakage=leakage)
