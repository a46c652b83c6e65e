from pathlib import Path

import pytest

from hemistep.netlist import NetlistError, cell_pins
from hemistep.routed import convert, main, spef_nets

CASES = Path(__file__).parent / "cases"
VERILOG = (CASES / "routed_small.v").read_text()
LAYOUT = (CASES / "routed_small.def").read_text()
WIRING = (CASES / "routed_small.spef").read_text()

LIBRARY = cell_pins("""
.subckt sg13g2_inv_1 Y A VDD VSS
.subckt sg13g2_buf_1 X A VDD VSS
.subckt sg13g2_nand2_1 Y A B VDD VSS
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.subckt sg13g2_tielo L_LO VDD VSS
""")


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = lines.index(f".ends {name}")
    return lines[start:end + 1]


def test_known_case_converts_with_its_wiring():
    text, counts, dropped, wire_ff = convert(VERILOG, LAYOUT, WIRING, LIBRARY)
    cells = subcircuit(text, "hs_logic_cells")
    assert cells[0] == (".subckt hs_logic_cells CKG RSTB Y BUSY SEN LAST DONE RAW_VALID RAW0 RAW1 RAW2 "
                        "CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VDD VSS")
    assert "Xsequencer_state_1___DFF_PN0_ n_sequencer_state_1 n_000 Y RSTB VDD VSS sg13g2_dfrbpq_1" in cells
    assert "X_002_ SEN BUSY n_sequencer_state_1 VDD VSS sg13g2_nand2_1" in cells

    # ground and coupling lumped: 1 fF, 0.1 fF a pin, 0.5 fF coupling, from pF
    assert "CCKG CKG VSS 1.6f" in cells
    assert "Cn_000 n_000 VSS 1.7f" in cells
    assert "CDONE DONE VSS 2.2f" in cells
    assert "VCODE0 CODE0 RAW0 0" in cells
    assert not any(line.startswith("CCODE0 ") for line in cells)
    assert wire_ff == pytest.approx(24.4)
    assert counts["sg13g2_inv_1"] == 12 and sum(counts.values()) == 16
    assert dropped == {"sg13g2_fill_1": 1, "sg13g2_fill_2": 1}


def test_input_port_load_keeps_only_the_port_pins():
    text, _, _, _ = convert(VERILOG, LAYOUT, WIRING, LIBRARY)
    pins = subcircuit(text, "hs_logic_pins")
    assert pins[0] == ".subckt hs_logic_pins CKG RSTB Y BUSY VDD VSS"
    assert pins[1:-1] == [
        "X_001_ p__001__Y CKG VDD VSS sg13g2_inv_1",
        "Xsequencer_state_1___DFF_PN0_ p_sequencer_state_1___DFF_PN0__Q VSS Y RSTB VDD VSS sg13g2_dfrbpq_1",
        "X_002_ p__002__Y BUSY VSS VDD VSS sg13g2_nand2_1",
        "CBUSY BUSY VSS 1.1f",
        "CCKG CKG VSS 1.6f",
        "CRSTB RSTB VSS 1.1f",
        "CY Y VSS 1.1f",
    ]


def test_capacitance_unit_is_honoured():
    totals, _ = spef_nets(WIRING.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert totals["in[0]"] == pytest.approx(0.0016)
    totals, _ = spef_nets(WIRING)
    assert totals["in[0]"] == pytest.approx(1.6)
    with pytest.raises(NetlistError):
        spef_nets(WIRING.replace("*C_UNIT 1 PF", "*C_UNIT 1 KF"))
    with pytest.raises(NetlistError):
        spef_nets(WIRING.replace("*C_UNIT 1 PF\n", ""))


@pytest.mark.parametrize("old, new", [
    ("*D_NET *1 0.0017", "*D_NET *1 0.0034"),                     # total unlike its parts
    ("*D_NET *1 0.0017", "*D_NET *1 O.0017"),                     # garbled number
    ("1 *1:1 0.0012", "1 *1:1 0.0012 0.0001 7"),                   # garbled capacitance
    ("*SPEF", "*SPAF"),                                            # not a SPEF file
    ("*CONN\n*I *100:Y O", "*CONN\n*I *999:Y O"),                 # instance not in the name map
    ("*I *100:Y O", "*I *100:Y Q"),                                # unknown direction
])
def test_garbled_wiring_fails(old, new):
    assert old in WIRING
    with pytest.raises(NetlistError):
        convert(VERILOG, LAYOUT, WIRING.replace(old, new, 1), LIBRARY)


def test_truncated_wiring_fails():
    with pytest.raises(NetlistError):
        convert(VERILOG, LAYOUT, WIRING[:len(WIRING) // 2], LIBRARY)


def test_net_missing_on_either_side_fails():
    first = WIRING.index("*D_NET *1 ")
    without = WIRING[:first] + WIRING[WIRING.index("*END", first) + 4:]
    with pytest.raises(NetlistError, match="missing from the wiring"):
        convert(VERILOG, LAYOUT, without, LIBRARY)

    extra = WIRING + "\n*D_NET stray 0.001\n*CAP\n1 stray:1 0.001\n*END\n"
    with pytest.raises(NetlistError, match="missing from the netlist"):
        convert(VERILOG, LAYOUT, extra, LIBRARY)


def test_layout_cell_on_a_signal_net_missing_from_the_netlist_fails():
    layout = LAYOUT.replace("END COMPONENTS", "    - ANTENNA_1 sg13g2_antennanp + PLACED ( 0 0 ) N ;\nEND COMPONENTS")
    layout = layout.replace("( PIN in[1] )", "( PIN in[1] ) ( ANTENNA_1 A )")
    with pytest.raises(NetlistError, match="ANTENNA_1"):
        convert(VERILOG, layout, WIRING, LIBRARY)


def test_netlist_cell_missing_from_the_layout_fails():
    with pytest.raises(NetlistError, match="not in the layout"):
        convert(VERILOG, LAYOUT.replace("- _003_ sg13g2_buf_1", "- _003x_ sg13g2_buf_1"), WIRING, LIBRARY)


def test_assignment_of_anything_but_an_output_fails():
    with pytest.raises(NetlistError):
        convert(VERILOG.replace("assign out[7] = out[4];", "assign _000_ = out[4];"), LAYOUT, WIRING, LIBRARY)


def test_failed_conversion_writes_nothing(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} {' '.join(pins)}\n.ends\n" for name, pins in LIBRARY.items()))
    output = tmp_path / "routed.spice"
    arguments = ["routed", str(CASES / "routed_small.v"), str(CASES / "routed_small.def"),
                 str(CASES / "routed_small.spef"), str(cells), str(output)]
    assert main(arguments) == 0
    assert "16 cells, 1 flip-flops, latches and clock gates, 24.4 fF of wiring" in capsys.readouterr().out

    output.unlink()
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(WIRING.replace("*END", "*EN", 1))
    arguments[3] = str(garbled)
    with pytest.raises(NetlistError):
        main(arguments)
    assert not output.exists()
