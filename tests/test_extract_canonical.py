"""Extraction output is put in a canonical order (fustr.char.extract.canonical):
Magic writes parasitic C/R elements in a run-dependent order, and ngspice's
rounding depends on the element order, so the Liberty would not regenerate
byte for byte without it."""
from fustr.char.extract import canonical


def test_two_orders_of_the_same_elements_give_the_same_netlist():
    a = [".subckt x A Y VPWR VGND", "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
         "C0 VGND VPWR 0.03429f", "C1 Y VPWR 0.04391f", "C2 VGND Y 0.04474f", ".ends"]
    b = [a[0], a[1], "C0 VGND Y 0.04474f", "C1 VGND VPWR 0.03429f", "C2 Y VPWR 0.04391f", ".ends"]
    assert canonical(list(a)) == canonical(list(b))
    out = canonical(list(a))
    assert out[0] == a[0] and out[1] == a[1] and out[-1] == ".ends"       # other lines stay in place
    assert [ln.split()[0] for ln in out[2:5]] == ["C0", "C1", "C2"]


def test_elements_are_kept_not_dropped_or_changed():
    a = ["C0 B A 1f", "R0 n1 n2 10", "C1 A B 2f"]
    out = canonical(list(a))
    assert sorted(" ".join(x.split()[1:]) for x in out) == sorted(" ".join(x.split()[1:]) for x in a)
    assert out[1] == "R0 n1 n2 10"
