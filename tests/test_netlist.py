from midtank import cells, cli, netlist


def test_ota_subckt_lines(hand_design):
    text = netlist.subckt(cells.load(hand_design).ota)
    lines = text.splitlines()
    assert lines[0] == ".subckt ota VDD VSS INP INN OUTP OUTN CMFB VBN VBP VCP VCN"
    assert "XM1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 m=8" in lines
    assert "XM5 OUTN VCP XN VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 m=4" in lines
    assert lines[-1] == ".ends"


def test_bias_ties_the_replica_in_series(hand_design):
    bias = cells.load(hand_design).bias
    assert bias.device("MN4").s == "REP" == bias.device("MN5").d
    assert bias.device("MN4").g == bias.device("MN4").d == "VCMI"


def test_build_writes_netlists(tmp_path, hand_design, capsys):
    assert cli.main(["build", str(hand_design), "--out", str(tmp_path), "--no-layout"]) == 0
    written = (tmp_path / "netlist" / "ota.spice").read_text()
    assert written.startswith("* ota, written by midtank build from")
    assert (tmp_path / "netlist" / "bias.spice").exists()


def test_build_reports_a_bad_design(tmp_path, capsys):
    assert cli.main(["build", str(tmp_path / "none.toml"), "--no-layout"]) == 2
    assert "does not exist" in capsys.readouterr().err
