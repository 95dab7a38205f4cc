# Study netlists of the triplet with ideal tails

from dataclasses import dataclass


@dataclass
class CoreSizes:
    """Finger counts and lengths of the core; every finger is one instance."""

    l: float
    finger_w: float
    ratio: int
    wu: int
    w2: int
    neutraliser: int = 0
    crossed: bool = True


def core(kit, sizes, name="triplet_ideal"):
    """Subcircuit of the three pairs and the neutralisers, tails as ideal sinks set by i1 and i2."""
    lines = [f".subckt {name} inp inn outp outn vss i1=1m i2=0.4m"]

    # Draw each pair finger by finger: wide, narrow, and the cross-coupled inner pair
    groups = [
        ("m1a", "outp", "inp", "s1", sizes.ratio * sizes.wu),
        ("m1b", "outn", "inn", "s1", sizes.wu),
        ("m3a", "outp", "inp", "s3", sizes.wu),
        ("m3b", "outn", "inn", "s3", sizes.ratio * sizes.wu),
        ("m2a", "outp" if not sizes.crossed else "outn", "inp", "s2", sizes.w2),
        ("m2b", "outn" if not sizes.crossed else "outp", "inn", "s2", sizes.w2),
        ("mna", "outn", "inp", "outn", sizes.neutraliser),
        ("mnb", "outp", "inn", "outp", sizes.neutraliser),
    ]
    for group, drain, gate, source, count in groups:
        for index in range(count):
            lines.append(kit.instance(f"{group}_{index}", drain, gate, source, "vss", sizes.finger_w, sizes.l))

    # Sink the tails ideally; this netlist serves the study alone
    lines += ["i1 s1 vss {i1}", "i3 s3 vss {i1}", "i2 s2 vss {i2}", f".ends {name}", ""]
    return "\n".join(lines)


def bench(kit, corner, sizes, i1, i2, control, mismatch=False, voff=False, seed=None):
    """A deck that drives the core differentially at the input common mode, outputs held."""
    vout = corner.vdd - kit.out_drop
    lines = [
        f"* Triplet with ideal tails, {kit.name}, {corner.name}",
        *kit.models(corner.process, mismatch, voff),
        f".option seed={seed}" if seed else "*",
        f".temp {corner.temp}",
        core(kit, sizes),
        f"vcm cm 0 {kit.vcm}",
        "vdif dif 0 dc 0 ac 1",
        "ep inp cm dif 0 0.5",
        "en inn cm dif 0 -0.5",
        f"vout vo 0 {vout:.4f}",
        "vap vo outp 0",
        "van vo outn 0",
        f"xcore inp inn outp outn 0 triplet_ideal i1={i1:.6g} i2={i2:.6g}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
