"""Typed description of the cells: devices, ports, cells and arrays."""

from __future__ import annotations

from dataclasses import dataclass, field

GRID_UM = 0.005
W_MIN_UM = 0.15
L_MIN_UM = 0.13


def on_grid(value_um: float) -> bool:
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def snap_up(value_um: float) -> float:
    steps = -(-round(value_um / GRID_UM * 1e6) // 1_000_000)
    return round(steps * GRID_UM, 3)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float

    def __post_init__(self):
        if self.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"{self.name}: model {self.model} is not a 1.2 V device of the kit")
        if self.w_um < W_MIN_UM or self.l_um < L_MIN_UM:
            raise ValueError(f"{self.name}: {self.w_um}/{self.l_um} um is below the model's range")
        if not (on_grid(self.w_um) and on_grid(self.l_um)):
            raise ValueError(f"{self.name}: {self.w_um}/{self.l_um} um is off the 5 nm grid")

    def spice(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w_um:.3f}u l={self.l_um:.3f}u ng=1")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"
    layer: str = "Metal1"

    def __post_init__(self):
        if self.direction not in ("INPUT", "OUTPUT", "INOUT"):
            raise ValueError(f"port {self.name}: direction {self.direction}")
        if self.use not in ("SIGNAL", "POWER", "GROUND"):
            raise ValueError(f"port {self.name}: use {self.use}")


@dataclass
class Cell:
    name: str
    ports: list[Port]
    devices: list[Device] = field(default_factory=list)
    instances: list[tuple[str, str, list[str]]] = field(default_factory=list)

    def port_names(self) -> list[str]:
        return [port.name for port in self.ports]

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.port_names())}"]
        lines += [device.spice() for device in self.devices]
        lines += [f"X{name} {' '.join(nets)} {cell}" for name, cell, nets in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


@dataclass
class Array:
    """Rows by columns of one cell, mirrored so that neighbours share edges."""

    name: str
    cell: Cell
    rows: int
    columns: int

    def net(self, port: str, row: int, column: int) -> str:
        if port in ("VDD_CELL", "VSS"):
            return port
        if port == "WL":
            return f"WL{row}"
        if port in ("BL", "BLB"):
            return f"{port}{column}"
        return f"{port}_{row}_{column}"

    def as_cell(self) -> Cell:
        ports = [Port(f"BL{column}", "INOUT") for column in range(self.columns)]
        ports += [Port(f"BLB{column}", "INOUT") for column in range(self.columns)]
        ports += [Port(f"WL{row}", "INPUT") for row in range(self.rows)]
        ports += [Port("VDD_CELL", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]
        instances = [(f"r{row}c{column}", self.cell.name,
                      [self.net(port, row, column) for port in self.cell.port_names()])
                     for row in range(self.rows) for column in range(self.columns)]
        return Cell(self.name, ports, instances=instances)
