# Kit facts for the sizing study

import os
import re
import tomllib
from dataclasses import dataclass, replace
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
    res: str = ""
    cap: str = ""


@dataclass(frozen=True)
class StudyKit:
    name: str
    device: str
    vcm: float
    out_drop: float
    finger_w: float
    lengths: tuple
    group_max: int = 1
    vcm_window: tuple = (0.0, 0.0)
    drop_window: tuple = (0.0, 0.0)

    def at(self, vcm, out_drop):
        """The same kit at another input common mode and output drop, refused outside the windows."""
        low, high = self.vcm_window
        if not low - 1e-9 <= vcm <= high + 1e-9:
            raise StudyError(f"input common mode {vcm} V is outside {low} to {high} V on {self.name}")
        low, high = self.drop_window
        if not low - 1e-9 <= out_drop <= high + 1e-9:
            raise StudyError(f"output drop {out_drop} V is outside {low} to {high} V on {self.name}")
        return replace(self, vcm=round(vcm, 4), out_drop=round(out_drop, 4))

    def vcm_candidates(self, step=0.025):
        low, high = self.vcm_window
        return [round(low + k * step, 4) for k in range(int(round((high - low) / step)) + 1)]

    def drop_candidates(self, step=0.1):
        low, high = self.drop_window
        return [round(low + k * step, 4) for k in range(int(round((high - low) / step)) + 1)]

    @property
    def limits_file(self):
        return ROOT / "signoff" / f"triplet_{self.name}.limits.toml"

    def corners(self):
        """Read the corners of the locked specification table."""
        try:
            table = tomllib.loads(self.limits_file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"corners of {self.name} cannot be read from {self.limits_file}: {error}") from None
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", ""), c.get("cap", ""))
                   for c in table.get("corner", [])]
        if not corners or corners[0].name != "tt":
            raise StudyError(f"{self.limits_file} lists no corners, or tt is not the first")
        return corners

    def corner(self, name):
        for corner in self.corners():
            if corner.name == name:
                return corner
        raise StudyError(f"{self.name} has no corner {name!r}")

    def instance(self, name, drain, gate, source, body, w, l, geometry=None):
        """One unit finger as a SPICE line, in the kit's own units, with its diffusion shares when given."""
        extra = ""
        if geometry:
            area = "p" if self.name == "sg13g2" else ""
            length = "u" if self.name == "sg13g2" else ""
            extra = (f" ad={geometry['ad']:.6g}{area} as={geometry['as']:.6g}{area}"
                     f" pd={geometry['pd']:.6g}{length} ps={geometry['ps']:.6g}{length}")
        if self.name == "sky130":
            return f"X{name} {drain} {gate} {source} {body} {self.device} w={w:g} l={l:g} nf=1{extra}"
        return f"X{name} {drain} {gate} {source} {body} {self.device} w={w:g}u l={l:g}u ng=1{extra}"

    def resistor(self, name, plus, minus, body, length):
        """The kit's poly resistor of its fixed width and the given length in um."""
        if self.name == "sky130":
            return f"X{name} {plus} {minus} {body} {RESISTORS['sky130'][0]} l={length:g}"
        return f"X{name} {plus} {minus} {body} {RESISTORS['sg13g2'][0]} w={RESISTORS['sg13g2'][1]:g}u l={length:g}u b=0"

    def mim(self, name, top, bottom, w, l):
        """The kit's MIM capacitor, w by l um."""
        if self.name == "sky130":
            return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}"
        return f"X{name} {top} {bottom} cap_cmim w={w:g}u l={l:g}u"

    def diffusion(self):
        """Lengths in um of a finger's end diffusion and of a diffusion shared by two fingers, read from the kit."""
        return read_diffusion(self.name)

    def models(self, process, mismatch=False, voff=False, res="", cap=""):
        """Lines that load the kit's models at a process corner, with the passives' corners when given."""
        pdk = pdk_root()
        if self.name == "sky130":
            # Take the per-bin library for Monte Carlo with voff, because only it draws that term
            library = "ngspice" if voff else "combined"
            if not (res or cap) or mismatch or voff:
                return [f".lib {pdk}/sky130A/libs.tech/{library}/sky130.lib.spice {process}{'_mm' if mismatch else ''}"]

            # Load the continuous models file by file, as the library's sections do, with the passives' corner
            root = f"{pdk}/sky130A/libs.tech/combined"
            switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
            res, cap = res or "typical", cap or "typical"
            rescap = f"res_{res}__cap_{cap}"
            return ([f".param {switch}" for switch in switches] +
                    [f".include {root}/continuous/parameters_fet_{process}.spice",
                     f".include {root}/continuous/parameters_res_{res.replace('typical', 'nom')}.spice",
                     f".include {root}/continuous/parameters_cap_{cap.replace('typical', 'nom')}.spice"] +
                    [f".include {root}/continuous/models_{part}.spice"
                     for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] +
                    [f".include {root}/corners/{process}.spice", f".include {root}/corners/{process}/specialized_cells.spice",
                     f".include {root}/rescap/{rescap}.spice", f".include {root}/rescap/{rescap}__lin.spice"])
        folder = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
        lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}"]
        return lines + [f".lib {folder}/cornerRES.lib res_{res or 'typ'}", f".lib {folder}/cornerCAP.lib cap_{cap or 'typ'}"]

    def corner_models(self, corner):
        """Lines that load the kit's models at one corner of the specification, passives included."""
        return self.models(corner.process, res=corner.res, cap=corner.cap)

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


# Bias resistor of each kit: its device and its drawn width in um
RESISTORS = {"sky130": ("sky130_fd_pr__res_high_po_0p69", 0.69), "sg13g2": ("rppd", 0.5)}

# Where the kits give the diffusion lengths of a finger
DIFFUSION_SOURCES = {
    "sky130": "sky130A/libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym",
    "sg13g2": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
}


def read_diffusion(kit_name):
    """End and shared diffusion lengths in um: SKY130's symbol expression, SG13G2's z1 and z2 of sg13_lv_nmos."""
    path = Path(pdk_root()) / DIFFUSION_SOURCES[kit_name]
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"diffusion lengths of {kit_name} cannot be read from {path}: {error}") from None
    if kit_name == "sky130":
        found = re.findall(r"^as=.*W/nf \* ([0-9.]+)", text, re.M)
        if len(set(found)) != 1:
            raise StudyError(f"{path} gives no single source diffusion length ({found})")
        return float(found[0]), float(found[0])
    block = re.search(r"^\.subckt sg13_lv_nmos .*?(?=^\.include|^\.if)", text, re.M | re.S)
    if not block:
        raise StudyError(f"{path} has no subcircuit sg13_lv_nmos")
    values = dict(re.findall(r"\b(z1|z2)=([0-9.eE+-]+)", block.group(0)))
    if set(values) != {"z1", "z2"}:
        raise StudyError(f"{path} gives no z1 and z2 for sg13_lv_nmos")
    return float(values["z1"]) * 1e6, float(values["z2"]) * 1e6


def finger_geometry(kit_name, w, group, drains_at_ends):
    """Diffusion areas (um2) and perimeters (um) of one finger's drain and source in a row of `group` fingers.

    A row of an even number of fingers shares every inner diffusion between two fingers. With the drains
    at the row ends, each finger has half of a shared source and its share of the drains, two of which are
    end diffusions; the other way round for the sources. SKY130 writes the same totals as its symbol's
    expressions for a multi-finger device.
    """
    end, shared = read_diffusion(kit_name)
    if kit_name == "sky130":
        if group < 1:
            raise StudyError(f"a group of {group} fingers is not a device")
        inner, outer = (group + 1) // 2, (group + 2) // 2
        near = {"area": inner * w * shared / group, "perimeter": inner * 2 * (w + shared) / group}
        far = {"area": outer * w * shared / group, "perimeter": outer * 2 * (w + shared) / group}
    elif group < 1 or (group > 1 and group % 2):
        raise StudyError(f"a row of {group} fingers has no drains at both ends")
    elif group == 1:
        near = far = {"area": w * end, "perimeter": 2 * (w + end)}
    else:
        near = {"area": w * shared / 2, "perimeter": w + shared}
        far = {"area": w * ((group / 2 - 1) * shared + 2 * end) / group,
               "perimeter": ((group / 2 - 1) * 2 * (w + shared) + 4 * (w + end)) / group}
    drain, source = (far, near) if drains_at_ends else (near, far)
    return {"ad": drain["area"], "pd": drain["perimeter"], "as": source["area"], "ps": source["perimeter"]}


KITS = {
    # SKY130 groups up to 8 fingers in one multi-finger instance: its library copies every model bin into each
    # instance and ngspice's load time grows with the square of the instances (53 to 70 s at tt for 2071
    # one-finger instances, 9 s for 423 grouped ones). Its mismatch scales with the instance's whole area, so a
    # group draws what its fingers would.
    # SG13G2 draws length and width errors once for each instance, so it keeps one finger of a pair an
    # instance; its tails, cascodes and neutralisers repeat one finger by m (report.finger_groups).
    # The windows are the operating conditions' ranges of the input common mode and of the output's drop
    # below VDD; the study chooses both inside them.
    # The finger is the widest on a 0.5 um grid whose gate pole stays ten times above the gm band row at every
    # length and corner, with the gate contacted at one end (sizing.gate; 10.60 um on SKY130 and 13.29 um on SG13G2
    # at their shortest lengths, at the current density of the 5 um sizes that preceded them).
    "sky130": StudyKit("sky130", "sky130_fd_pr__nfet_01v8", vcm=1.1, out_drop=0.35, finger_w=10.5,
                       lengths=(0.15, 0.18, 0.25, 0.35), group_max=8, vcm_window=(0.9, 1.3), drop_window=(0.2, 0.5)),
    "sg13g2": StudyKit("sg13g2", "sg13_lv_nmos", vcm=0.85, out_drop=0.3, finger_w=13.0,
                       lengths=(0.13, 0.15, 0.2, 0.3), vcm_window=(0.7, 1.0), drop_window=(0.2, 0.4)),
}


def study_kit(name):
    if name not in KITS:
        raise StudyError(f"kit {name!r} is not on this machine; the study knows {sorted(KITS)}")
    return KITS[name]
