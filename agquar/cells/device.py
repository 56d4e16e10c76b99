"""One transistor as the netlist and the layout both see it."""
from dataclasses import dataclass

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")


@dataclass(frozen=True)
class Device:
    name: str    # instance name without the X prefix, e.g. "cell_w2_b1" or "c01_m3"
    model: str   # one of MODELS (no sky130_fd_pr__ prefix)
    w: float     # total width, um
    l: float     # length, um
    d: str       # drain net
    g: str       # gate net
    s: str       # source net
    b: str       # body net (vss for n-type, vdd for p-type)

    def spice(self, m: int = 1) -> str:
        """The instance line; m > 1 stands for m identical devices in parallel."""
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} "
                f"sky130_fd_pr__{self.model} W={self.w:g} L={self.l:g} nf=1 m={m}")
