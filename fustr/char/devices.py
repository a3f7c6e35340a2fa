"""Device I-V runs (one small ngspice session per corner):

* mobility: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt at the sizes
  the cells use, |Vds| = 50 mV, Vgs swept; mu*Cox = gm_max * L / (W * |Vds|)
  (linear-region transconductance method; Cox is the same 01v8 oxide for all
  four, so mu_p/mu_n is the ratio of the mu*Cox values).  Vth by linear
  extrapolation at gm_max (Vth = Vgs(gm_max) - Id/gm_max - Vds/2).
* domkb keeper source-body junction: the keeper as extracted (w, l, ad, as,
  pd, ps from the layout) with source and drain at VDD, gate at 0 V, body
  swept from 0 to VDD; the body current is the junction (diode) current.
"""
from __future__ import annotations

from pathlib import Path

from .. import circuits as C
from .row import bench
from .spice import Deck

MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt")


def sizes():
    """(model, W, L) used in our cells, plus nfet_01v8_lvt at the evaluation size."""
    s = set()
    for c in C.CELLS.values():
        for d in c["devices"]:
            s.add((d[1], d[6], d[7]))
    s.add((C.NL, C.W_EVAL, C.L_MIN))
    return sorted(s)


def session(corner: str, wd: Path, keeper_line: str | None):
    d = Deck(corner, "device I-V")
    vdd = d.vdd
    vds = bench()["mobility"]["vds"]
    d.add(f"VG g 0 DC 0")
    d.add(f"VDDIV vddiv 0 DC {vdd}")
    d.add(f"EGP gp 0 vddiv g 1")            # pfet gate = VDD - Vg
    devs = []
    for k, (m, w, l) in enumerate(sizes()):
        nm = f"m{k}"
        if m.startswith("n"):
            d.add(f"VD{nm} d{nm} 0 DC {vds}")
            d.add(f"X{nm} d{nm} g 0 0 sky130_fd_pr__{m} w={w} l={l}")
        else:
            d.add(f"VD{nm} d{nm} 0 DC {vdd - vds}")
            d.add(f"X{nm} d{nm} gp vddiv vddiv sky130_fd_pr__{m} w={w} l={l}")
        d.save(f"i(VD{nm})")
        devs.append((nm, m, w, l))
    an = [("iv", f"dc VG 0 {vdd} 0.005")]
    if keeper_line:
        # extracted keeper: terminals d g s b model params...
        p = keeper_line.split()
        params = " ".join(p[6:])
        d.add(f"VBODY kb 0 DC {vdd}")
        d.add(f"VKS ks 0 DC {vdd}")
        d.add(f"VKD kd 0 DC {vdd}")
        d.add(f"VKG kg 0 DC 0")
        d.add(f"Xkeeper kd kg ks kb {p[5]} {params}")
        d.save("i(VBODY)")
        an.append(("diode", f"dc VBODY 0 {vdd} 0.01"))
    res = d.run(wd, f"devices_{corner}", an)
    out = {"vds": vds, "devices": {}}
    iv = res["iv"]
    vg = iv.t
    for nm, m, w, l in devs:
        i = [abs(x) for x in iv[f"i(VD{nm})"]]
        gm = [(i[k + 1] - i[k - 1]) / (vg[k + 1] - vg[k - 1]) for k in range(1, len(i) - 1)]
        k = max(range(len(gm)), key=lambda j: gm[j])
        gmax = gm[k]
        vth = vg[k + 1] - i[k + 1] / gmax - vds / 2
        out["devices"][f"{m} W={w} L={l}"] = {
            "model": m, "w": w, "l": l, "gm_max": gmax, "vgs_at_gm_max": vg[k + 1],
            "mu_cox": gmax * l / (w * vds), "vth": vth, "id_on": i[-1]}
    if keeper_line:
        dio = res["diode"]
        out["diode"] = {"vbody": list(dio.t), "ibody": list(dio["i(VBODY)"]),   # + = forward (source p+ -> n-well body)
                        "keeper": keeper_line}
    out["seconds"] = res["_seconds"]
    from . import cost
    out["_costs"] = [cost.record(res, job="devices", kind="device I-V", cell=None, corner=corner,
                                 analyses=len(an), sim_time=0.0)]
    return out


def mobility_ratio(dev: dict, n_model="nfet_01v8", p_model="pfet_01v8_hvt"):
    """mu_p/mu_n from the mu*Cox of the keeper and evaluation device sizes."""
    def pick(m, w, l):
        return dev["devices"][f"{m} W={w} L={l}"]["mu_cox"]
    return pick(p_model, C.W_KEEP, C.L_KEEP) / pick(n_model, C.W_EVAL, C.L_MIN)


def vth(dev: dict, m, w, l):
    return dev["devices"][f"{m} W={w} L={l}"]["vth"]
