from pathlib import Path

from .cells import Cell


def _number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def subckt(cell: Cell) -> str:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        size = device.size
        lines.append(
            f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
            f"W={_number(size.w)} L={_number(size.l)} m={size.fingers}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell: Cell, folder: Path, source: str) -> Path:
    return write_text(cell.name, subckt(cell), folder, source)


def write_text(name: str, text: str, folder: Path, source: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {name}, written by midtank build from {source}\n" + text)
    return path
