import math

import pytest

from midtank import capbank
from midtank.errors import MidtankError

FIRST = {"c1": 4, "cin": 4, "cb": 4, "c2": 4, "ca": 8, "cs1": 2, "cr1": 2, "cs2": 2, "cr2": 2}
SMALL = {name: 2 for name in capbank.CAPACITORS}


@pytest.fixture(scope="module")
def first_rows() -> tuple[str, ...]:
    return capbank.placement(FIRST)


@pytest.fixture(scope="module")
def small_bank() -> capbank.Bank:
    return capbank.load({"unit_ff": 20.0, "split": 1, "side": 4.86, "map": list(capbank.placement(SMALL))}, "capbank")


def grid(rows) -> list[list[str]]:
    return [row.split() for row in rows]


def joined(sites) -> list[str]:
    return [" ".join(tokens) for tokens in sites]


# PLACEMENT

def test_first_block_placement_passes_and_counts_come_back(first_rows):
    capbank.check(first_rows)
    counts = capbank.count(first_rows)
    assert counts == {name + sign: number for name, number in FIRST.items() for sign in "+-"}
    assert len(first_rows) == 10 and all(len(row.split()) == 10 for row in first_rows)


def test_placement_fills_leftover_sites_with_dummies():
    counts = {"c1": 2, "cin": 2, "cb": 2, "c2": 2, "ca": 2}
    rows = capbank.placement(counts)
    capbank.check(rows)
    assert capbank.count(rows) == {name + sign: 2 for name in counts for sign in "+-"}
    assert (len(rows), len(rows[0].split())) == (6, 8)
    assert sum(row.split()[1:-1].count("--") for row in rows[1:-1]) == 4


def test_placement_is_deterministic(first_rows):
    assert capbank.placement(FIRST) == first_rows


def test_ratio_pairs_share_their_second_moments(first_rows):
    sites = grid(first_rows)
    middle = (len(sites) - 1) / 2

    def moments(name):
        points = [((column - middle) ** 2, (row - middle) ** 2)
                  for row, tokens in enumerate(sites) for column, token in enumerate(tokens) if token == name + "+"]
        return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))

    assert moments("cb") == moments("c1")
    assert moments("ca") == moments("c2")


@pytest.mark.parametrize("counts, reason", [
    ({"c1": 3}, "even"),
    ({"c1": -2}, "even"),
    ({"cx": 2}, "unknown capacitor"),
    ({}, "no sub-units"),
    ([("c1", 2)], "table"),
])
def test_placement_refuses_bad_counts(counts, reason):
    with pytest.raises(MidtankError, match=reason):
        capbank.placement(counts)


# CHECK

def test_ca_sub_unit_moved_by_one_pitch_fails(first_rows):
    sites = grid(first_rows)
    row, column = next((row, column) for row in range(1, 9) for column in range(1, 8)
                       if sites[row][column] == "ca+" and sites[row][column + 1] not in ("ca+", "--"))
    sites[row][column], sites[row][column + 1] = sites[row][column + 1], sites[row][column]
    with pytest.raises(MidtankError, match="no point partner"):
        capbank.check(joined(sites))


def test_map_without_its_ring_fails(first_rows):
    inner = [tokens[1:-1] for tokens in grid(first_rows)[1:-1]]
    with pytest.raises(MidtankError, match="dummy ring is not closed"):
        capbank.check(joined(inner))


def test_one_ring_site_made_a_capacitor_fails(first_rows):
    sites = grid(first_rows)
    sites[0][3] = "c1+"
    sites[-1][-4] = "c1+"  # keeps the point partner, so the ring is what fails
    with pytest.raises(MidtankError, match="row 1 column 4"):
        capbank.check(joined(sites))


def test_pn_pair_that_does_not_mirror_fails(first_rows):
    sites = grid(first_rows)
    row, column = next((row, column) for row in range(1, 9) for column in range(1, 9) if sites[row][column] == "c1+")
    for place in ((row, column), (9 - row, 9 - column)):
        sites[place[0]][place[1]] = "c1-"
    with pytest.raises(MidtankError, match="does not mirror"):
        capbank.check(joined(sites))


def test_odd_grid_fails():
    rows = ["-- -- -- --"] * 5
    with pytest.raises(MidtankError, match="5 x 4"):
        capbank.check(rows)


# LOAD

def table(rows, **changes) -> dict:
    found = {"unit_ff": 204.5, "split": 4, "side": 4.86, "map": list(rows)}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_load_reads_the_first_block(first_rows):
    bank = capbank.load(table(first_rows), "capbank")
    assert bank.side == 4.86 and bank.split == 4 and bank.rows == first_rows
    assert bank.counts()["ca+"] == 8


@pytest.mark.parametrize("rows, reason", [
    (None, r"capbank\.map: missing"),
    ([], r"capbank\.map: no rows"),
    ("-- --", r"capbank\.map: expected a list of row strings"),
    ([1, 2], r"capbank\.map: row 1 is 1, not a string"),
    (["-- -- -- --", "", "-- -- -- --", "-- -- -- --"], r"capbank\.map: row 2 is empty"),
    (["-- -- -- --", "-- c1+ c1- --", "-- c1- --", "-- -- -- --"], r"capbank\.map: row 3 has 3 sites"),
    (["-- -- -- --", "-- cx+ cx- --", "-- cx- cx+ --", "-- -- -- --"], r"capbank\.map: row 2 column 2: unknown token 'cx\+'"),
    (["-- -- -- --", "-- c1 c1 --", "-- c1 c1 --", "-- -- -- --"], r"capbank\.map: row 2 column 2: unknown token 'c1'"),
])
def test_load_names_the_map_at_fault(rows, reason):
    with pytest.raises(MidtankError, match=reason):
        capbank.load(table([], map=rows), "capbank")


def test_load_needs_every_capacitor(first_rows):
    rows = [row.replace("cr2+", "ca+ ").replace("cr2-", "ca- ") for row in first_rows]
    with pytest.raises(MidtankError, match=r"capbank\.map: no cr2\+ sub-units"):
        capbank.load(table(rows), "capbank")


@pytest.mark.parametrize("field, value, reason", [
    ("side", 1.99, "outside"),
    ("side", 30.01, "outside"),
    ("side", 4.865, "multiple of 0.01"),
    ("side", "4.86", "expected a number"),
    ("side", None, "missing"),
    ("unit_ff", 0.0, "not positive"),
    ("split", 0, "at least 1"),
    ("split", True, "at least 1"),
])
def test_load_names_the_field_at_fault(first_rows, field, value, reason):
    with pytest.raises(MidtankError, match=rf"capbank\.{field}: .*{reason}"):
        capbank.load(table(first_rows, **{field: value}), "capbank")


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_load_takes_the_kit_limits(first_rows, side):
    assert capbank.load(table(first_rows, side=side), "capbank").side == side


def test_load_refuses_an_unknown_field(first_rows):
    with pytest.raises(MidtankError, match=r"capbank\.pitch: unknown field"):
        capbank.load(table(first_rows, pitch=8.0), "capbank")


# SIDE

def test_side_against_hand_calculation():
    # 2 s^2 + 0.76 s = 51.1 fF gives s = 4.868 um: 4.86 um holds 50.93 fF, 4.87 um holds 51.14 fF
    assert capbank.side_um(51.1e-15) == 4.87
    assert capbank.side_um(2 * 4.87 ** 2 * 1e-15 + 0.76 * 4.87e-15) == 4.87


def test_side_just_past_the_kit_minimum():
    smallest = (2 * 2.0 ** 2 + 0.76 * 2.0) * 1e-15  # 9.52 fF
    assert capbank.side_um(smallest) == 2.0
    assert capbank.side_um(smallest * 0.5) == 2.0
    assert capbank.side_um(smallest + 0.01e-15) == 2.01


def test_side_just_past_the_kit_maximum():
    largest = (2 * 30.0 ** 2 + 0.76 * 30.0) * 1e-15
    assert capbank.side_um(largest) == 30.0
    with pytest.raises(MidtankError, match="over the kit"):
        capbank.side_um(largest + 0.1e-15)


@pytest.mark.parametrize("value", [0.0, -51.1e-15, math.nan, "51.1f"])
def test_side_refuses_a_bad_value(value):
    with pytest.raises(MidtankError, match="not a positive number"):
        capbank.side_um(value)


def test_side_of_an_unknown_kit_names_the_kits():
    with pytest.raises(MidtankError, match="nokit.*sky130"):
        capbank.side_um(51.1e-15, kit="nokit")


def test_model_value_of_the_first_block_sub_unit():
    assert capbank.model_ff(4.86) == pytest.approx(2.0 * 5.01 ** 2)


def fake_kit(tmp_path, monkeypatch, carea="2.00", dw="1.5e-07"):
    magic = tmp_path / "libs.tech" / "magic"
    continuous = tmp_path / "libs.tech" / "combined" / "continuous"
    magic.mkdir(parents=True)
    continuous.mkdir(parents=True)
    (magic / "sky130A.tcl").write_text(
        "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n"
        f"    return {{w 2.00 l 2.00 val 8.0 carea {carea} cperi 0.19 class capacitor \\\n"
        "\t\tlmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0}\n}\n")
    (continuous / "models_capacitors.spice").write_text(
        ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1\n+ w=1 l=1\n"
        ".param  wc = {w+sw_cap_mim_dw*1e6}\n+ lc = {l+sw_cap_mim_dw*1e6}\n"
        "+ carea = {sw_cap_mim_ca*wc*lc*(1)}\nc1 c0  c1 c = {carea}\n.ends sky130_fd_pr__cap_mim_m3_1\n")
    (continuous / "parameters_cap_nom.spice").write_text(
        f".param sw_cap_mim_ca = {{2e-15+corner_factor*0.0}} + 0\n.param sw_cap_mim_dw = {{{dw}+corner_factor*0.0}}\n")
    monkeypatch.setattr(capbank.kits, "kit_dir", lambda kit: tmp_path)
    return magic / "sky130A.tcl"


def test_side_from_a_kit_copy(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    assert capbank.side_um(51.1e-15) == 4.87


def test_side_refuses_a_generator_that_disagrees_with_the_model(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, carea="2.03")
    with pytest.raises(MidtankError, match="disagrees with the model"):
        capbank.side_um(51.1e-15)


def test_side_refuses_garbled_generator_defaults(tmp_path, monkeypatch):
    tcl = fake_kit(tmp_path, monkeypatch)
    tcl.write_text(tcl.read_text().replace("cperi 0.19", "cperi x"))
    with pytest.raises(MidtankError, match="no number for cperi"):
        capbank.side_um(51.1e-15)


def test_side_refuses_a_missing_model(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    (tmp_path / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice").unlink()
    with pytest.raises(MidtankError, match="parameters_cap_nom.spice is missing"):
        capbank.side_um(51.1e-15)


# NETLIST

def test_subckt_lines_of_a_small_bank(small_bank):
    lines = capbank.subckt(small_bank).splitlines()
    assert lines[0] == ".subckt capbank " + " ".join(capbank.PORTS)
    assert "XC1P VG1P OUT1P sky130_fd_pr__cap_mim_m3_1 W=4.86 L=4.86 m=2" in lines
    assert "XCS1N CM1 OUT1N sky130_fd_pr__cap_mim_m3_1 W=4.86 L=4.86 m=2" in lines
    assert "XCR2P RT2P RB2P sky130_fd_pr__cap_mim_m3_1 W=4.86 L=4.86 m=2" in lines
    assert len(lines) == 2 + 18 and lines[-1] == ".ends"
    assert not any(line.split()[1:3] == ["VSS", "VSS"] for line in lines[1:-1])


# LAYOUT

def test_script_labels_every_port_in_order(small_bank):
    lines = capbank.tcl(small_bank).splitlines()
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert labels == list(capbank.PORTS)
    for index, port in enumerate(labels, start=1):
        at = next(number for number, line in enumerate(lines) if line.startswith(f"label {port} c "))
        assert lines[at + 1] == f"port make {index}"
    assert "label VG1P c metal4" in lines and "label OUT1P c metal3" in lines


def test_script_draws_every_site_with_the_generator(small_bank):
    script = capbank.tcl(small_bank)
    sites = sum(len(row.split()) for row in small_bank.rows)
    assert script.count("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ") == sites
    assert "[sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.86 l 4.86 nx 1 ny 1}" in script


def test_no_channel_holds_both_an_output_and_its_virtual_ground(first_rows):
    bank = capbank.load(table(first_rows), "capbank")
    channels = capbank._geometry(bank)[6]
    tops = {capbank.net(top, sign) for top, _ in capbank.CAPACITORS.values() for sign in "+-"}
    for channel in channels:
        nets = {name for name, _, _ in channel.tracks} - {"VSS"}
        assert nets <= tops if channel.kind == "top" else not nets & tops
        assert channel.tracks[0][0] == channel.tracks[-1][0] == "VSS"


def side(name: str) -> str:
    return name[-1] if name not in capbank.SHARED and name != "VSS" else ""


def test_no_p_track_runs_beside_an_n_track(first_rows):
    bank = capbank.load(table(first_rows), "capbank")
    for channel in capbank._geometry(bank)[6]:
        names = [name for name, _, _ in channel.tracks]
        for first, second in zip(names, names[1:]):
            assert {side(first), side(second)} != {"P", "N"}, f"channel under row {channel.upper + 1}: {names}"
        assert "P" in map(side, names) and "N" in map(side, names)


def test_p_and_n_trunks_lie_either_side_of_a_shield_and_end_at_their_deepest_track(first_rows):
    bank = capbank.load(table(first_rows), "capbank")
    *_, channels, total = capbank._geometry(bank)
    for trunks in capbank._trunks(channels, 0):
        names = [name for name, _, _ in trunks]
        sides = [side(name) for name in names]
        last_p, first_n = max(i for i, s in enumerate(sides) if s == "P"), min(i for i, s in enumerate(sides) if s == "N")
        assert names[0] == "VSS" and last_p < first_n and "VSS" in names[last_p + 1:first_n]
    pins = {name: shape for name, _, shape in capbank._draw(bank)[2]}
    # VG2 lies only in the channels of the middle rows, so its trunk stops well short of the array's foot
    assert -pins["VG2P"][1] < 0.7 * total and -pins["VSS"][1] == total


def test_write_layout_checks_the_map_first(small_bank, tmp_path):
    broken = capbank.Bank(small_bank.unit_ff, small_bank.split, small_bank.side, ("-- --", "-- --"))
    with pytest.raises(MidtankError, match="2 x 2"):
        capbank.write_layout(broken, tmp_path)


def test_magic_draws_a_small_bank(small_bank, tmp_path):
    gds = capbank.write_layout(small_bank, tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0


# EXTRACTED NETLIST

def extracted(c1p=0.0, c2n=0.0, share=2.5) -> str:
    lines = [".subckt capbank VSS VG1P VG1N OUT1P OUT1N VG2P VG2N OUT2P OUT2N TOP1P DFBP"]
    for index, (top, bottom) in enumerate((("VG1P", "OUT1P"), ("VG1N", "OUT1N"), ("VG2P", "OUT2P"),
                                            ("VG2N", "OUT2N"), ("TOP1P", "DFBP"))):
        lines.append(f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86 m=4")
        extra = c1p if top == "VG1P" else c2n if top == "VG2N" else 0.0
        lines.append(f"C{index} {top} {bottom} {4 * share + extra:.6f}f")
    lines.append("X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


LIMIT_FF = capbank.ACROSS_LIMIT * 4 * (capbank.model_ff(4.86) + 2.5)


def test_extraction_reads_devices_and_wiring():
    extraction = capbank.read_extraction(extracted(c1p=0.1))
    assert extraction.devices[("VG1P", "OUT1P")] == (pytest.approx(4 * 50.2002), 4)
    assert extraction.coupling("OUT1P", "VG1P") == pytest.approx(10.1)
    value, parasitic = capbank.across(extraction)["c1+"]
    assert value == pytest.approx(4 * 50.2002 + 10.1) and parasitic == pytest.approx(0.1)


@pytest.mark.parametrize("written", ["10.1f", "10.1fF", "1.01e-14", "0.0101p", "10100a"])
def test_extraction_reads_each_unit(written):
    text = f".subckt capbank A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86\nC0 A B {written}\n.ends\n"
    assert capbank.read_extraction(text).coupling("B", "A") == pytest.approx(10.1)


def test_parasitic_just_past_the_limit_fails():
    capbank.check_across(capbank.read_extraction(extracted(c1p=0.98 * LIMIT_FF)))
    with pytest.raises(MidtankError, match=r"c1\+: the parasitic across it"):
        capbank.check_across(capbank.read_extraction(extracted(c1p=1.02 * LIMIT_FF)))


@pytest.mark.parametrize("c1p, c2n, worst", [(0.3, 0.2, "c1+"), (0.2, 0.3, "c2-")])
def test_worst_parasitic_in_both_orders(c1p, c2n, worst):
    name, fraction = capbank.worst_across(capbank.read_extraction(extracted(c1p=c1p, c2n=c2n)))
    assert name == worst and fraction == pytest.approx(0.3 / (4 * (capbank.model_ff(4.86) + 2.5) + 0.3))


@pytest.mark.parametrize("first, last, parasitic", [(2.4, 2.5, 0.0), (2.5, 2.4, 0.4)])
def test_common_share_is_the_least_in_both_orders(first, last, parasitic):
    text = extracted().replace("C0 VG1P OUT1P 10.000000f", f"C0 VG1P OUT1P {4 * first}f")
    text = text.replace("C4 TOP1P DFBP 10.000000f", f"C4 TOP1P DFBP {4 * last}f")
    assert capbank.across(capbank.read_extraction(text))["c1+"][1] == pytest.approx(parasitic)


def test_cross_side_coupling_counts():
    text = extracted().replace(".ends", "Cx VG1P OUT1N 0.5f\n.ends")
    assert capbank.across(capbank.read_extraction(text))["c1+"][1] == pytest.approx(0.5)


@pytest.mark.parametrize("text, reason", [
    ("", "no .subckt"),
    (".subckt capbank A B\nC1 A B 1.0f\n.ends\n", "no sky130_fd_pr__cap_mim_m3_1 devices"),
    (extracted().replace("C0 VG1P OUT1P 10.000000f", "C0 VG1P OUT1P ten"), "no capacitance"),
    (extracted().replace("X0 VG1P OUT1P", "X0 VG1P"), "two nodes"),
    (extracted().replace("X1 VG1N OUT1N", "X1 VG1N OUTX"), r"no c1- between VG1N and OUT1N"),
])
def test_garbled_extraction_fails(text, reason):
    with pytest.raises(MidtankError, match=reason):
        capbank.across(capbank.read_extraction(text))


def test_extraction_of_dummies_alone_fails():
    text = ".subckt capbank VSS\nX0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86\n.ends\n"
    with pytest.raises(MidtankError, match="shorted dummy"):
        capbank.across(capbank.read_extraction(text))


# EXTRACTION WITH WIRE RESISTANCE

def pieces(c1p_pct: float, c2n_pct: float = 0.0) -> str:
    """An extracted netlist in which every net is split into pieces, as Magic writes it with resistance."""
    unit = capbank.model_ff(4.86)
    lines = [".subckt resonator VSS OUT1P OUT1N OUT2P OUT2N"]
    for index, (top, bottom) in enumerate((("vg1p", "OUT1P"), ("vg1n", "OUT1N"), ("vg2p", "OUT2P"),
                                            ("vg2n", "OUT2N"))):
        for part in range(2):
            lines.append(f"X{index}{part} {top}__a_1_{part}t{part} {bottom}__label5xt{part} "
                         "sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86 m=2")
            lines.append(f"Cw{index}{part} {bottom}__label5xn{part} {top}__a_1_{part}n{part} 5e-15")
        lines.append(f"Rw{index} {top}__a_1_0t0 {top}__a_1_1t1 12.5")
    value = 4 * unit + 4 * 2.5
    for top, bottom, pct in (("vg1p", "OUT1P", c1p_pct), ("vg2n", "OUT2N", c2n_pct)):
        if pct:
            # split over two pieces of each net, so only their sum reaches the limit
            lines.append(f"Cx1{top} {top}__a_9_9n1 {bottom}__label5xn7 {pct / 200 * value}f")
            lines.append(f"Cx2{top} {bottom}__label5xt8 {top}__a_9_9t2 {pct / 200 * value}f")
    lines.append("Cself vg1p__a_1_0t0 vg1p__a_1_1t1 40f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_pieces_of_a_net_are_summed():
    extraction = capbank.read_extraction(pieces(0.1))
    assert extraction.devices[("VG1P", "OUT1P")][1] == 4
    assert capbank.across(extraction)["c1+"][1] == pytest.approx(0.001 * (4 * capbank.model_ff(4.86) + 10), rel=1e-6)
    assert extraction.coupling("VG1P", "VG1P") == 0.0


@pytest.mark.parametrize("pct, fails", [(0.19, False), (0.21, True)])
def test_coupling_either_side_of_the_limit(pct, fails):
    extraction = capbank.read_extraction(pieces(pct))
    if fails:
        with pytest.raises(MidtankError, match=r"c1\+: the parasitic across it is 0\.21"):
            capbank.check_across(extraction)
    else:
        capbank.check_across(extraction)


@pytest.mark.parametrize("c1p, c2n, worst", [(0.15, 0.12, "c1+"), (0.12, 0.15, "c2-")])
def test_greatest_coupling_in_both_orders(c1p, c2n, worst):
    name, fraction = capbank.worst_across(capbank.read_extraction(pieces(c1p, c2n)))
    assert name == worst and fraction == pytest.approx(0.0015 / 1.0015, rel=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MidtankError, match="does not exist"):
        capbank.read_extraction_file(tmp_path / "resonator.spice")


@pytest.mark.parametrize("text, reason", [
    ("\x00\xff\xfe", "not text"),
    (pieces(0.1).replace("5e-15", "5e-15x"), "no capacitance"),
    (pieces(0.1).replace(".subckt", "*"), "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    path = tmp_path / "resonator.spice"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(MidtankError, match=reason):
        capbank.across(capbank.read_extraction_file(path))


def test_parasitics_command_prints_each_capacitor_and_fails_past_the_limit(tmp_path, capsys):
    from midtank import parasitics

    path = tmp_path / "resonator.spice"
    path.write_text(pieces(0.19))
    assert parasitics.main([str(path)]) == 0
    assert "c1+" in capsys.readouterr().out
    path.write_text(pieces(0.21))
    assert parasitics.main([str(path)]) == 1
    assert parasitics.main([str(tmp_path / "none.spice")]) == 2
