import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "flow"))

import cells  # noqa: E402
import flow  # noqa: E402
import generator_stress  # noqa: E402


def sta_text(setup=5.0, hold=0.2, antenna=0, margins=None, delays=None, done=True):
    margins = margins or [0.5] * 16
    delays = delays or [1.8] * 16
    lines = [
        "[INFO ORD-0030] Using 2 thread(s).",
        f"result setup_slack_ns {setup}",
        f"result hold_slack_ns {hold}",
        f"result antenna_violations {antenna}",
    ]
    lines += [f"result gate_margin ph{i} {value} _{i}_" for i, value in enumerate(margins)]
    lines += [f"result fall_delay ph{i} {value}" for i, value in enumerate(delays)]
    if done:
        lines.append("result done")
    return "\n".join(lines)


# sta result lines

def test_parse_sta_known_values():
    figures = flow.parse_sta(sta_text(setup=3.25, hold=-0.04, margins=[0.5] * 15 + [-0.1]))
    assert figures["setup_slack_ns"] == 3.25
    assert figures["hold_slack_ns"] == -0.04
    assert figures["margin"][15] == -0.1
    assert figures["delay"][0] == 1.8


@pytest.mark.parametrize("text", [
    sta_text(done=False),
    sta_text().replace("result hold_slack_ns 0.2\n", ""),
    sta_text().replace("result fall_delay ph7 1.8\n", ""),
    sta_text().replace("result gate_margin ph3 0.5", "result gate_margin ph3 nan"),
    sta_text().replace("result setup_slack_ns 5.0", "result setup_slack_ns"),
    sta_text().replace("result fall_delay ph2 1.8", "result fall_delay phx 1.8"),
    sta_text(setup=1e30),
    "",
])
def test_parse_sta_rejects_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


# spread and worst values

def test_rms_spread_known_answer():
    assert flow.rms_spread([1.0, 3.0]) == pytest.approx(1.0)
    assert flow.rms_spread([2.0, 2.0, 2.0]) == 0.0
    assert flow.rms_spread([0.0, 0.0, 0.0, 4.0]) == pytest.approx(3 ** 0.5)
    with pytest.raises(flow.FlowError):
        flow.rms_spread([1.0])


def timing(slow, fast):
    return {"slow": flow.parse_sta(sta_text(**slow)), "fast": flow.parse_sta(sta_text(**fast))}


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_summarize_takes_worst_corner(worse):
    bad = {"setup": 1.0, "hold": 0.05, "antenna": 2}
    good = {"setup": 4.0, "hold": 0.3, "antenna": 0}
    printed, failures = flow.summarize(timing(**{worse: bad, "slow" if worse == "fast" else "fast": good}), 3)
    assert printed["setup_slack_ns"] == "1.0000"
    assert printed["hold_slack_ns"] == "0.0500"
    assert printed["route_violations"] == "5"
    assert failures == []


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_summarize_fails_on_negative_gate_margin(corner):
    cases = {"slow": {}, "fast": {}}
    cases[corner] = {"margins": [0.4] * 8 + [-0.01] + [0.4] * 7}
    printed, failures = flow.summarize(timing(**cases), 0)
    assert printed[f"gate_margin_{corner}_ns"] == "-0.0100"
    assert len(failures) == 1 and corner in failures[0]


def test_summarize_fails_on_skew():
    # 0 and 50 ps alternating give 25 ps rms, 0 and 30 ps give 15 ps
    wide = [1.80, 1.85] * 8
    narrow = [1.80, 1.83] * 8
    printed, failures = flow.summarize(timing({"delays": wide}, {"delays": narrow}), 0)
    assert printed["phase_skew_slow_ps"] == "25.00"
    assert printed["phase_skew_fast_ps"] == "15.00"
    assert len(failures) == 1 and "slow" in failures[0]


# router count

def test_drc_count_agrees():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow.drc_count(metrics, report) == 2
    assert flow.drc_count(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


@pytest.mark.parametrize("metrics, report", [
    (json.dumps({"detailedroute__route__drc_errors": 1}), ""),
    (json.dumps({"other": 0}), ""),
    ("{not json", ""),
])
def test_drc_count_rejects(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.drc_count(metrics, report)


def test_delays_include_lines():
    text = flow.delays_include({"slow": {i: 1.5 + i / 1000 for i in range(16)},
                                "fast": {i: 0.6 for i in range(16)}})
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".param ph0_fall_slow=1.5000n" in lines
    assert ".param ph15_fall_slow=1.5150n" in lines
    assert ".param ph3_fall_fast=0.6000n" in lines
    assert ".param ph0_skew={vdd < 1.7 ? -7.50p : vdd > 1.9 ? 0.00p : -3.75p}" in lines
    assert ".model fall15 d_buffer rise_delay=100p fall_delay={100p + ph15_skew}" in lines
    assert len(lines) == 34 + 16 + 32


# cell netlist

KIT = {
    "sky130_fd_sc_hd__and2_0": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def design(cell_type="sky130_fd_sc_hd__and2_0", b_bit=3, ports=None):
    # ports in another order than the subcircuit's, as the routed netlist gives them
    ports = ports or {"ph": {"bits": list(range(10, 26))}, "clk": {"bits": [2]}, "rst_n": {"bits": [4]},
                      "sync": {"bits": [5]}, "slot": {"bits": [3, 7]}}
    return {"modules": {"phase_gen": {
        "ports": ports,
        "netnames": {"$auto$x": {"bits": [6], "hide_name": 1}},
        "cells": {
            "$and$1": {"type": cell_type, "connections": {"B": [b_bit], "A": [2], "X": [10]}},
            "$tie$2": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}},
        },
    }}}


def test_spice_netlist_orders_ports_and_pins():
    lines = cells.spice_netlist(design(), KIT).splitlines()
    assert lines[0] == (".subckt phase_gen clk rst_n slot0 slot1 sync "
                        + " ".join(f"ph{i}" for i in range(16)) + " vdd vss")
    assert lines[1] == "x0 clk slot0 vss vss vdd vdd ph0 sky130_fd_sc_hd__and2_0"
    assert lines[2] == "x1 vss vss vdd vdd n6 open_1_lo sky130_fd_sc_hd__conb_1"
    assert lines[-1] == ".ends phase_gen"


def test_spice_netlist_rejects_unknown_cell_constant_and_ports():
    with pytest.raises(cells.CellsError):
        cells.spice_netlist(design(cell_type="sky130_fd_sc_hd__nokit_1"), KIT)
    with pytest.raises(cells.CellsError):
        cells.spice_netlist(design(b_bit="1"), KIT)
    with pytest.raises(cells.CellsError):
        cells.spice_netlist(design(ports={"clk": {"bits": [2]}, "ph": {"bits": [10]}}), KIT)
    with pytest.raises(cells.CellsError):
        cells.spice_netlist({"modules": {}}, KIT)


def test_kit_ports_reads_subckt_lines():
    text = ".SUBCKT sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ENDS\n"
    assert cells.kit_ports(text) == {"sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


# routed wiring

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "phase_gen"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM

*NAME_MAP
*1 clk
*2 ph[0]
*3 ring\\[6\\]

*PORTS
*1 I
ph[0] O

*D_NET *1 0.0025
*CONN
*P *1 I
*I *7:A I *L 0.0017
*CAP
1 *1 0.001
2 *7:A 0.001
3 *7:A *2 0.0005
*RES
1 *1 *7:A 0.02
2 *7:A *7:1 0.005
*END

*D_NET *2 0.0004
*CONN
*I *7:X O *D sky130_fd_sc_hd__and2_0
*CAP
1 *7:X 0.0004 // to ground
*END

*D_NET *3 0.001
*CONN
*I *7:B I *L 0.0017
*END

*D_NET slot[0] 0.003
*END
"""


def write_spef(tmp_path, text):
    path = tmp_path / "phase_gen.spef"
    path.write_text(text)
    return path


def test_read_spef_known_answer(tmp_path):
    wiring = cells.read_spef(write_spef(tmp_path, SPEF))
    assert wiring.capacitance == pytest.approx({"clk": 2.5, "ph[0]": 0.4, "ring[6]": 1.0, "slot[0]": 3.0})
    assert wiring.resistance == pytest.approx({"clk": 25.0, "ph[0]": 0.0, "ring[6]": 0.0, "slot[0]": 0.0})


def test_read_spef_femtofarad_unit(tmp_path):
    text = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 10 FF").replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
    wiring = cells.read_spef(write_spef(tmp_path, text))
    assert wiring.capacitance["clk"] == pytest.approx(0.025)
    assert wiring.resistance["clk"] == pytest.approx(0.025)


@pytest.mark.parametrize("text", [
    SPEF.replace("*C_UNIT 1 PF\n", ""),
    SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 MF"),
    SPEF.replace("*3 ring\\[6\\]\n", ""),
    SPEF.replace("*D_NET slot[0] 0.003", "*D_NET *1 0.003"),
    SPEF.replace("*D_NET *2 0.0004", "*D_NET *2"),
    SPEF.replace("1 *1 *7:A 0.02", "1 *1 *7:A twenty"),
    SPEF.split("*D_NET")[0],
    "",
])
def test_read_spef_rejects_bad_files(tmp_path, text):
    with pytest.raises(cells.CellsError):
        cells.read_spef(write_spef(tmp_path, text))


def wired(capacitance):
    wiring = cells.Wiring()
    wiring.capacitance = dict(capacitance)
    wiring.resistance = {net: 0.0 for net in capacitance}
    return wiring


def wired_design():
    # a named net and a bus port as the routed Verilog gives them
    routed = design()
    module = routed["modules"]["phase_gen"]
    module["netnames"]["ring[6]"] = {"bits": [6]}
    module["ports"]["ph"]["offset"] = 0
    return routed


def test_bit_keys_name_bus_bits_as_spef():
    keys = cells.bit_keys(wired_design()["modules"]["phase_gen"])
    assert keys["clk"] == 2
    assert keys["ph[0]"] == 10 and keys["ph[15]"] == 25
    assert keys["slot[1]"] == 7
    assert keys["ring[6]"] == 6
    upto = {"ports": {"bus": {"bits": [4, 5], "upto": 1, "offset": 2}}, "netnames": {}}
    assert cells.bit_keys(upto) == {"bus[3]": 4, "bus[2]": 5}


def test_spice_netlist_adds_wiring_lines():
    wiring = wired({"clk": 2.5, "slot[0]": 3.0, "ph[0]": 0.4, "ring[6]": 1.25})
    lines = cells.spice_netlist(wired_design(), KIT, wiring).splitlines()
    assert lines[1] == "x0 clk slot0 vss vss vdd vdd ph0 sky130_fd_sc_hd__and2_0"
    assert lines[2] == "x1 vss vss vdd vdd ring_6_ open_1_lo sky130_fd_sc_hd__conb_1"
    assert lines[3:] == ["cwire0 clk vss 2.5f", "cwire1 ph0 vss 0.4f", "cwire2 ring_6_ vss 1.25f",
                         "cwire3 slot0 vss 3f", ".ends phase_gen"]
    assert cells.spice_netlist(wired_design(), KIT) == "\n".join(lines[:3] + lines[-1:]) + "\n"


def test_spice_netlist_rejects_wiring_that_does_not_match():
    with pytest.raises(cells.CellsError, match="not in the netlist"):
        cells.spice_netlist(wired_design(), KIT, wired({"clk": 2.5, "slot[0]": 3.0, "ph[0]": 0.4,
                                                        "ring[6]": 1.25, "net99": 1.0}))
    with pytest.raises(cells.CellsError, match="no SPEF entry"):
        cells.spice_netlist(wired_design(), KIT, wired({"clk": 2.5, "slot[0]": 3.0, "ph[0]": 0.4}))


# generator stress deck

def test_seconds_reads_spice_times():
    assert generator_stress.seconds("1.75u") == pytest.approx(1.75e-6)
    assert generator_stress.seconds("50p") == pytest.approx(5e-11)
    assert generator_stress.seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(generator_stress.StressError):
        generator_stress.seconds("1.75 us")


def test_progress_lines_stop_every_50_ns():
    lines = generator_stress.progress_lines("tran 50p 1.75u 0 1n")
    assert lines[0] == "stop when time = 50n"
    assert lines[33] == "stop when time = 1700n"
    assert lines[34] == "tran 50p 1.75u 0 1n"
    assert lines[36] == "while reached < 1.74825e-06"
    assert lines[-1] == 'echo "progress $&reached s"'
