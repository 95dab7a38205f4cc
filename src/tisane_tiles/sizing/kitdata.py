# Kit facts for the sizing study

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]


class StudyError(RuntimeError):
    """A study input that is missing or cannot be read, or a simulation that failed."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class StudyKit:
    name: str
    device: str
    vcm: float
    out_drop: float
    finger_w: float
    lengths: tuple
    group_max: int = 1

    @property
    def limits_file(self):
        return ROOT / "signoff" / f"triplet_{self.name}.limits.toml"

    def corners(self):
        """Read the corners of the locked specification table."""
        try:
            table = tomllib.loads(self.limits_file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"corners of {self.name} cannot be read from {self.limits_file}: {error}") from None
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
        if not corners or corners[0].name != "tt":
            raise StudyError(f"{self.limits_file} lists no corners, or tt is not the first")
        return corners

    def corner(self, name):
        for corner in self.corners():
            if corner.name == name:
                return corner
        raise StudyError(f"{self.name} has no corner {name!r}")

    def instance(self, name, drain, gate, source, body, w, l):
        """One unit finger as a SPICE line, in the kit's own units."""
        if self.name == "sky130":
            return f"X{name} {drain} {gate} {source} {body} {self.device} w={w:g} l={l:g} nf=1"
        return f"X{name} {drain} {gate} {source} {body} {self.device} w={w:g}u l={l:g}u ng=1"

    def models(self, process, mismatch=False, voff=False):
        """Lines that load the kit's transistor models at a process corner."""
        pdk = pdk_root()
        if self.name == "sky130":
            # Take the per-bin library for Monte Carlo with voff, because only it draws that term
            library = "ngspice" if voff else "combined"
            return [f".lib {pdk}/sky130A/libs.tech/{library}/sky130.lib.spice {process}{'_mm' if mismatch else ''}"]
        folder = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {folder}/cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}"]

    def spiceinit(self):
        """Start-up lines of ngspice for this kit, one thread."""
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        if self.name == "sky130":
            return lines + ["set ngbehavior=hsa"]
        osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise StudyError(f"no compiled models under {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi")
        return lines + [f"osdi {path}" for path in osdi]


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


KITS = {
    # SKY130 groups up to 8 fingers in one multi-finger instance: its library copies every model bin into each
    # instance and ngspice's load time grows with the square of the instances (53 to 70 s at tt for 2071
    # one-finger instances, 9 s for 423 grouped ones). Its mismatch scales with the instance's whole area, so a
    # group draws what its fingers would.
    # SG13G2 draws length and width errors once for each instance, so it keeps one finger an instance.
    "sky130": StudyKit("sky130", "sky130_fd_pr__nfet_01v8", vcm=1.0, out_drop=0.5, finger_w=5.0,
                       lengths=(0.15, 0.18, 0.25, 0.35), group_max=8),
    "sg13g2": StudyKit("sg13g2", "sg13_lv_nmos", vcm=0.8, out_drop=0.4, finger_w=5.0,
                       lengths=(0.13, 0.15, 0.2, 0.3)),
}


def study_kit(name):
    if name not in KITS:
        raise StudyError(f"kit {name!r} is not on this machine; the study knows {sorted(KITS)}")
    return KITS[name]
