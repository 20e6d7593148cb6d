from dataclasses import replace

import pytest

from midtank import capbank, cli, parasitics
from midtank.errors import MidtankError

SUB_UNIT = "sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86"
INTEGRATING = (("VG1P", "OUT1P"), ("VG1N", "OUT1N"), ("VG2P", "OUT2P"), ("VG2N", "OUT2N"))


def deck(*body: str, ends: bool = True) -> str:
    """Every listed net as one piece, and c1 and c2 of both sides with 2.5 fF of their own wiring a sub-unit."""
    lines = [".subckt resonator VDD VSS"]
    for net in parasitics.NETS:
        lines.append(f"Cw{net} {net.lower()}__a_0 VSS 1f")
    for index, (top, bottom) in enumerate(INTEGRATING):
        lines.append(f"Xc{index} {top.lower()}__a_1 {bottom}__label1 {SUB_UNIT} m=4")
        lines.append(f"Cwc{index} {top.lower()}__a_1 {bottom}__label1 10f")
    lines += body
    if ends:
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def c1_value() -> float:
    return 4 * capbank.model_ff(4.86) + 10


def across(c1p_pct: float, c2n_pct: float = 0.0) -> list[str]:
    """Extra coupling across c1+ and c2-, split over two pieces of each net."""
    lines = []
    for top, bottom, pct in (("vg1p", "OUT1P", c1p_pct), ("vg2n", "OUT2N", c2n_pct)):
        part = pct / 200 * c1_value()
        lines.append(f"Cx1{top} {top}__a_2 {bottom}__label2 {part}f")
        lines.append(f"Cx2{top} {bottom}__label3 {top}__a_3 {part}f")
    return lines


# Switch VCMI and Cin on TOP1P, whose far ends are on nets with no other terminals
SWITCH = "Xs top1p__s p1__a_0 vcmi__a_0 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15"
CAPACITOR = f"Xcin top1p__c dinp__a_0 {SUB_UNIT}"
PATH = "switch VCMI to capacitor DINP"


# CAPACITANCE

def test_pieces_of_a_net_are_summed():
    view = parasitics.read_text(deck(
        "Cw1 dinp__a_1 VSS 2f",
        "Cw2 dinp__a_0 dfbp__a_0 0.3f",
        "Cw3 dfbp__a_1 dinp__a_1 0.4f",
        "Cw4 dinp__a_1 p1__a_0 0.005f"))
    net = view.nets["DINP"]
    assert net.ground_ff == pytest.approx(3.0)
    assert net.coupling_ff == {"DFBP": pytest.approx(0.7)}
    assert net.total_ff == pytest.approx(3.705)
    assert view.nets["DFBP"].coupling_ff == {"DINP": pytest.approx(0.7)}


def test_mim_devices_are_not_wiring():
    net = parasitics.read_text(deck()).nets["VG1P"]
    assert net.coupling_ff == {"OUT1P": pytest.approx(10.0)}
    assert net.total_ff == pytest.approx(11.0)


# RESISTANCE

@pytest.mark.parametrize("body, ohms", [
    (("Rw1 top1p__s top1p__m 30", "Rw2 top1p__m top1p__c 20"), 50.0),
    (("Rw1 top1p__s top1p__c 30", "Rw2 top1p__c top1p__s 20"), 12.0),
    (("Rw1 top1p__s top1p__c 40", "Rw2 top1p__s top1p__d 0.04k", f"Xcin2 top1p__d dinp__a_0 {SUB_UNIT}"), 20.0),
])
def test_path_resistance(body, ohms):
    view = parasitics.read_text(deck(SWITCH, CAPACITOR, *body))
    assert view.nets["TOP1P"].resistance_ohm == {PATH: pytest.approx(ohms)}


def test_group_that_no_resistor_reaches_fails():
    text = deck(SWITCH, CAPACITOR, "Rw1 top1p__s top1p__m 30", "Rw2 top1p__c top1p__n 20")
    with pytest.raises(MidtankError, match="TOP1P: switch VCMI and capacitor DINP: no resistor path joins them"):
        parasitics.read_text(text)


# ACROSS THE INTEGRATING CAPACITORS

@pytest.mark.parametrize("pct, fails", [(0.19, False), (0.21, True)])
def test_coupling_either_side_of_the_limit(pct, fails):
    text = deck(*across(pct))
    view = parasitics.read_text(text)
    assert view.across["c1+"].share == pytest.approx(pct / 100 / (1 + pct / 100), rel=1e-6)
    assert view.greatest[0] == "c1+"
    assert (view.greatest[1] >= capbank.ACROSS_LIMIT) == fails
    if fails:
        with pytest.raises(MidtankError, match=r"c1\+: the parasitic across it is 0\.21"):
            capbank.check_across(capbank.read_extraction(text))
    else:
        capbank.check_across(capbank.read_extraction(text))


@pytest.mark.parametrize("c1p, c2n, greatest", [(0.15, 0.12, "c1+"), (0.12, 0.15, "c2-")])
def test_greatest_coupling_in_both_orders(c1p, c2n, greatest):
    name, share = parasitics.read_text(deck(*across(c1p, c2n))).greatest
    assert name == greatest and share == pytest.approx(0.0015 / 1.0015, rel=1e-6)


# BAD NETLISTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        parasitics.read(tmp_path / "resonator.spice")


@pytest.mark.parametrize("text, reason", [
    ("\x00\xff\xfe", "not text"),
    (deck("Cw1 dinp__a_1 VSS 2fx"), "no capacitance"),
    (deck(SWITCH, CAPACITOR, "Rw1 top1p__s top1p__c 3O"), "no resistance"),
    (deck(SWITCH, CAPACITOR, ends=False), "truncated"),
    (deck().replace("CwVCMI vcmi__a_0 VSS 1f\n", ""), "no VCMI"),
    (deck().replace(".subckt", "*"), "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    path = tmp_path / "resonator.spice"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(MidtankError, match=reason):
        parasitics.read(path)


# COMPARISON

@pytest.fixture
def view():
    return parasitics.read_text(deck(SWITCH, CAPACITOR, "Rw1 top1p__s top1p__c 30"))


def scaled(view, total=1.0, ohms=1.0):
    net = view.nets["TOP1P"]
    changed = replace(net, total_ff=total * net.total_ff,
                      resistance_ohm={path: ohms * value for path, value in net.resistance_ohm.items()})
    return replace(view, nets={**view.nets, "TOP1P": changed})


@pytest.mark.parametrize("total, ohms, reason", [
    (1.09, 1.0, None), (1.11, 1.0, "TOP1P: total"),
    (1.0, 0.91, None), (1.0, 0.89, f"TOP1P: {PATH} 26.7 Ohm in the view, 30 Ohm fresh"),
])
def test_compare_band(view, total, ohms, reason):
    lines = parasitics.compare(scaled(view, total, ohms), view)
    if reason is None:
        assert lines == []
    else:
        assert len(lines) == 1 and lines[0].startswith(reason)


def test_compare_names_a_missing_net_and_path(view):
    nets = {name: net for name, net in view.nets.items() if name != "VCMI"}
    assert parasitics.compare(replace(view, nets=nets), view) == ["VCMI: in the fresh extraction but not in the view"]
    bare = replace(view.nets["TOP1P"], resistance_ohm={})
    lines = parasitics.compare(view, replace(view, nets={**view.nets, "TOP1P": bare}))
    assert lines == [f"TOP1P: {PATH} is in the view but not in the fresh extraction"]


# VIEW

def test_written_view_loads_back(view, tmp_path):
    path = parasitics.write(view, tmp_path / "parasitics.toml", "resonator.spice")
    assert path.read_text().splitlines()[0] == "# written by midtank parasitics resonator.spice"
    loaded = parasitics.load(path)
    assert list(loaded.nets) == list(parasitics.NETS)
    for name, net in view.nets.items():
        assert loaded.nets[name].total_ff == pytest.approx(net.total_ff, rel=5e-4)
        assert loaded.nets[name].ground_ff == pytest.approx(net.ground_ff, rel=5e-4)
        assert loaded.nets[name].coupling_ff == pytest.approx(net.coupling_ff, rel=5e-4)
        assert loaded.nets[name].resistance_ohm == pytest.approx(net.resistance_ohm, rel=5e-4)
    for name, figures in view.across.items():
        assert tuple(loaded.across[name]) == pytest.approx(tuple(figures), rel=5e-4)
    assert loaded.greatest[0] == view.greatest[0]


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: text.replace("[nets.VCMI", "[nets.VCMX"), r"nets\.VCMI: missing"),
    (lambda text: text.replace("total_ff = ", "total = ", 1), r"nets\.VG1P\.total_ff: missing"),
    (lambda text: text.replace("ground_ff = ", "ground_ff = -", 1), "not a finite, non-negative number"),
    (lambda text: text.replace("ground_ff = ", "ground_ff = nan #", 1), "not a finite, non-negative number"),
    (lambda text: text.replace("[across]", "[across]\nextra = 1"), r"across\.extra: unknown field"),
    (lambda text: text.replace('greatest = "c1+"', 'greatest = "c3+"'), r"across\.greatest is 'c3\+'"),
])
def test_bad_view_fails(view, tmp_path, change, reason):
    path = tmp_path / "parasitics.toml"
    path.write_text(change(parasitics.dumps(view, "resonator.spice")))
    with pytest.raises(MidtankError, match=reason):
        parasitics.load(path)


def test_missing_view_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        parasitics.load(tmp_path / "parasitics.toml")


# COMMAND

def test_command_writes_the_view_and_fails_on_a_bad_netlist(tmp_path, capsys):
    netlist, out = tmp_path / "resonator.spice", tmp_path / "view" / "parasitics.toml"
    netlist.write_text(deck(SWITCH, CAPACITOR, "Rw1 top1p__s top1p__c 30"))
    assert cli.main(["parasitics", str(netlist), "--out", str(out)]) == 0
    assert out.read_text().startswith(f"# written by midtank parasitics {netlist}\n")
    assert parasitics.load(out).nets["TOP1P"].resistance_ohm == {PATH: 30.0}

    netlist.write_text(deck(ends=False))
    assert cli.main(["parasitics", str(netlist), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("midtank: extracted netlist: '.subckt resonator VDD VSS' has no .ends")


# DIFFUSION

def test_diffusion_of_both_terminals_is_summed_by_net_and_model():
    view = parasitics.read_text(deck(
        "Xa top1p__s p1__a_0 vcmi__a_0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15",
        "Xb vcmi__a_1 p1b__a_0 top1p__t VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35"))
    found = view.nets["TOP1P"].diffusion
    assert found["sky130_fd_pr__nfet_01v8_lvt"] == pytest.approx((1.45, 10.58, 5.0))
    assert found["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx((1.45, 10.58, 5.0))
    assert view.nets["VCMI"].diffusion["sky130_fd_pr__nfet_01v8_lvt"] == pytest.approx((0.725, 5.29, 5.0))


def test_an_unreadable_diffusion_fails():
    with pytest.raises(MidtankError, match="unreadable ad"):
        parasitics.read_text(deck(
            "Xa top1p__s p1__a_0 vcmi__a_0 VSS sky130_fd_pr__nfet_01v8_lvt ad=abc pd=10.58 w=5 l=0.15"))


def test_diffusion_reads_back_from_the_view(tmp_path):
    view = parasitics.read_text(deck(
        SWITCH.replace("w=5", "ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5"), CAPACITOR, "Rw1 top1p__s top1p__c 40"))
    path = parasitics.write(view, tmp_path / "parasitics.toml", "test.spice")
    assert parasitics.load(path).nets["TOP1P"].diffusion == view.nets["TOP1P"].diffusion
