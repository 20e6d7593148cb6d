"""Sizing, netlists and layout of a switched-capacitor resonator on SKY130.

    import midtank
    sized = midtank.size(midtank.Spec(fs=20e6, f0=5e6, q_min=20))
    text = sized.netlist()  # the resonator top cell, as `midtank build` writes it
"""

from dataclasses import dataclass
from pathlib import Path

from .spec import Spec

__version__ = "0.1.0"
__all__ = ["Spec", "Sized", "size"]


@dataclass(frozen=True)
class Sized:
    """A sized design: the text of its design file, and the netlists written from it."""
    text: str

    def design(self):
        from . import cells

        return cells.parse(self.text, "midtank.size")

    def netlist(self) -> str:
        """The resonator top cell, the same text that `midtank build` writes below its first line."""
        from . import resonator

        return resonator.subckt(self.design())


def size(spec: Spec, design: str | Path = "designs/hand.toml", tables: str | Path = "build/tables",
         kit: str = "sky130") -> Sized:
    """Sizes the resonator for a specification, with the OTA of the given design file and the gm/ID
    tables that `midtank tables` built; the same as `midtank size`."""
    from . import design as equations, sizing

    corners = sizing.corners_from_tables(Path(design), Path(tables), kit)
    plan = sizing.plan(spec, corners, equations.ratios())
    return Sized(sizing.design_text(plan, corners, "(midtank.size)", str(design)))
