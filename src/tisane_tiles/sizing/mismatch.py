# Mismatch terms read from the kits

import os
import re
from pathlib import Path

import sympy

SKY130_DEVICE = "sky130_fd_pr__nfet_01v8"
SKY130_COMBINED = "sky130A/libs.tech/combined/continuous"
SKY130_SPICE = "sky130A/libs.ref/sky130_fd_pr/spice"
SG13G2_DEVICE = "sg13_lv_nmos"
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

AGAUSS = sympy.Function("agauss")
L, W, SWX_VTH = sympy.symbols("l w swx_vth")
SWITCHES = {sympy.Symbol("mismatch_factor"): 1, sympy.Symbol("mc_mm_switch"): 1, sympy.Symbol("mult"): 1}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MismatchError(ValueError):
    """A kit whose mismatch data is missing or not in the expected form."""


class KitFiles:
    """Reads statements and parameters from the model files of one kit."""

    def __init__(self, root):
        self.root = Path(root)
        self.texts = {}

    def text(self, relative):
        if relative not in self.texts:
            try:
                self.texts[relative] = (self.root / relative).read_text(errors="replace")
            except OSError as error:
                raise MismatchError(f"{relative}: cannot be read under {self.root} ({error.strerror})") from None
        return self.texts[relative]

    def parameter(self, relative, name):
        """Return a plain-number .param of the file."""
        pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.I)
        values = [match.group(1) for statement in join_statements(self.text(relative))
                  if statement.lower().startswith(".param") for match in pattern.finditer(statement)]
        if not values:
            raise MismatchError(f"{relative}: parameter {name} is not defined")
        if len(set(values)) > 1:
            raise MismatchError(f"{relative}: parameter {name} is defined differently {len(values)} times")
        return spice_number(values[0], f"{relative}: parameter {name}")

    def subckt(self, relative, name):
        """Return the statements of exactly one subcircuit, variants with longer names excluded."""
        pattern = rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}[ \t].*?^[ \t]*\.ends\b"
        blocks = re.findall(pattern, self.text(relative), re.I | re.M | re.S)
        if len(blocks) != 1:
            raise MismatchError(f"{relative}: expected one subcircuit {name}, found {len(blocks)}")
        return join_statements(blocks[0])


def join_statements(text):
    """Join continuation lines into statements and drop comments."""
    statements = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def spice_number(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text, re.I)
    if not match:
        raise MismatchError(f"{where} has the value {text!r}, which is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def braced(statements, name, where):
    """Parse the one `name = {expression}` of the statements with sympy."""
    found = [match.group(1) for statement in statements
             for match in re.finditer(rf"(?<![\w.]){name}\s*=\s*\{{([^{{}}]*)\}}", statement, re.I)]
    if len(found) != 1:
        raise MismatchError(f"{where}: expected one expression {name} = {{...}}, found {len(found)}")
    local = {word: sympy.Symbol(word.lower()) for word in re.findall(r"[A-Za-z_]\w*", found[0])}
    local.update({word: AGAUSS for word in local if word.lower() == "agauss"})
    local.update({word: sympy.sqrt for word in local if word.lower() == "sqrt"})
    try:
        return sympy.sympify(found[0], locals=local)
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise MismatchError(f"{where}: cannot parse {name} = {{{found[0]}}} ({error})") from None


def unit_draw(expression, slope, where):
    """Return the sigma of the expression's one gaussian draw, checked to be slope/sqrt(l*w)."""
    # Pick the one term that draws a number
    draws = [term for term in sympy.Add.make_args(expression) if term.has(AGAUSS)]
    calls = [call for term in draws for call in term.atoms(AGAUSS)]
    if len(draws) != 1 or len(calls) != 1 or len(calls[0].args) != 3 or not calls[0].args[0] == 0:
        raise MismatchError(f"{where}: expected one term AGAUSS(0, sigma, n) in {expression}")

    # Scale the unit draw by its sigma and switch mismatch on
    _, spread, count = calls[0].args
    sigma = (draws[0] / calls[0] * spread / count).subs(SWITCHES)
    expected = sympy.Symbol(slope.lower()) / sympy.sqrt(L * W)
    if sympy.simplify(sigma - expected) != 0:
        raise MismatchError(f"{where}: the draw {draws[0]} is not {slope}/sqrt(l*w*mult)")
    return sigma


class Sky130Mismatch:
    """Per-instance sigmas of sky130_fd_pr__nfet_01v8 (l and w in um).

    vth_v comes from the combined library, which sign-off simulates. The libs.ref
    threshold term is kept apart in reference_terms so that no budget counts it twice.
    """

    kit = "sky130"
    device = SKY130_DEVICE

    def __init__(self, root):
        files = KitFiles(root)
        fet = f"{SKY130_COMBINED}/models_fet.spice"
        common = f"{SKY130_COMBINED}/models_global.spice"
        corner = f"{SKY130_SPICE}/{SKY130_DEVICE}__mismatch.corner.spice"
        cards = f"{SKY130_SPICE}/{SKY130_DEVICE}__tt.pm3.spice"
        mm_vth0 = f"sw_mm_vth0_{SKY130_DEVICE}"

        # Split delvto into swx_vth and geometry
        block = files.subckt(fet, SKY130_DEVICE)
        where = f"{fet}: subcircuit {SKY130_DEVICE}"
        delvto = braced(block, "delvto", where)
        factor = delvto.subs(SWX_VTH, 1)
        if not delvto.has(SWX_VTH) or sympy.simplify(delvto - SWX_VTH * factor) != 0:
            raise MismatchError(f"{where}: delvto = {delvto} is not swx_vth times a factor")
        if not factor.free_symbols <= {L, W}:
            raise MismatchError(f"{where}: the delvto factor {factor} depends on more than l and w")
        draw = unit_draw(braced(block, "swx_vth", where), mm_vth0, where)
        self.vth = draw.subs(sympy.Symbol(mm_vth0.lower()), files.parameter(common, mm_vth0)) * factor

        # Check the first bin's draws
        model = next((s for s in join_statements(files.text(cards)) if s.lower().startswith(".model")), None)
        if model is None:
            raise MismatchError(f"{cards}: no .model card found")
        for name in ("voff", "vth0"):
            where = f"{cards}: {name} of the first model card"
            unit_draw(braced([model], name, where), f"{SKY130_DEVICE}__{name}_slope", where)

        # Read the libs.ref slopes
        # Note that four bins (l of 4 to 8 um) draw vth0 with vth0_slope1 instead, so the
        # reference value holds for every other size only.
        self.voff_slope = files.parameter(corner, f"{SKY130_DEVICE}__voff_slope")
        self.vth0_slope = files.parameter(corner, f"{SKY130_DEVICE}__vth0_slope")
        self.source = {
            "vth_v": f"{common}: {mm_vth0}",
            "voff_v": f"{corner}: {SKY130_DEVICE}__voff_slope",
            "reference_vth_v": f"{corner}: {SKY130_DEVICE}__vth0_slope",
        }

    def terms(self, w_um, l_um):
        area = checked_area(w_um, l_um)
        return {"vth_v": float(self.vth.subs({L: l_um, W: w_um})), "voff_v": self.voff_slope / area**0.5}

    def reference_terms(self, w_um, l_um):
        return {"vth_v": self.vth0_slope / checked_area(w_um, l_um)**0.5}


class Sg13g2Mismatch:
    """Per-instance sigmas of sg13_lv_nmos (l and w in um)."""

    kit = "sg13g2"
    device = SG13G2_DEVICE

    def __init__(self, root):
        files = KitFiles(root)
        values = f"{SG13G2_MODELS}/sg13g2_moslv_mismatch.lib"
        models = f"{SG13G2_MODELS}/sg13g2_moslv_mod_mismatch.lib"
        prefix = "sg13g2_lv_nmos"
        switch = r",\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)'"
        area = r"/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*"
        forms = {
            "vth_v": ("delvto_mm", rf"\bdelvto\s*=\s*'agauss\(\s*0\s*,\s*{prefix}_delvto_mm\s*{area}{switch}"),
            "factuo_rel": ("factuo_mm",
                           rf"\bfactuo\s*=\s*'agauss\(\s*1\s*,\s*{prefix}_factuo_mm\s*{area}{switch}"),
            "dw_um": ("dw_mm", rf"\bw\s*=\s*'agauss\(\s*w\s*,\s*{prefix}_dw_mm\s*{switch}"),
            "dl_um": ("dl_mm", rf"\bl\s*=\s*'agauss\(\s*l\s*,\s*{prefix}_dl_mm\s*{switch}"),
        }

        # Check the draws of every instance
        instances = [s for s in files.subckt(models, SG13G2_DEVICE) if s[0] in "nN"]
        if not instances:
            raise MismatchError(f"{models}: subcircuit {SG13G2_DEVICE} places no device")
        for suffix, pattern in forms.values():
            if not all(re.search(pattern, instance, re.I) for instance in instances):
                raise MismatchError(f"{models}: {prefix}_{suffix} is not drawn in the expected form in every instance")

        # Read the four one-sigma values
        self.mm = {term: files.parameter(values, f"{prefix}_{suffix}") for term, (suffix, _) in forms.items()}
        self.source = {term: f"{values}: {prefix}_{suffix}" for term, (suffix, _) in forms.items()}

    def terms(self, w_um, l_um):
        root_area = checked_area(w_um, l_um)**0.5
        return {"vth_v": self.mm["vth_v"] / root_area, "factuo_rel": self.mm["factuo_rel"] / root_area,
                "dw_um": self.mm["dw_um"] * 1e6, "dl_um": self.mm["dl_um"] * 1e6}


def checked_area(w_um, l_um):
    for name, value in (("w", w_um), ("l", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise MismatchError(f"{name}={value!r} um is not a positive size")
    return w_um * l_um


READERS = {"sky130": Sky130Mismatch, "sg13g2": Sg13g2Mismatch}


def read_mismatch(kit, pdk_root=None):
    """Read the per-instance mismatch sigmas of a kit's NMOS core device."""
    if kit not in READERS:
        raise MismatchError(f"kit {kit!r} is not on this machine; the sizing study knows {sorted(READERS)}")
    return READERS[kit](pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
