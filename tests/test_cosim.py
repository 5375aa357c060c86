"""Tests of flow/cosim.py (the sequencer's d_cosim view) and of the IP top's connection of seq."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import cosim  # noqa: E402

SPICE = """* gates
.SUBCKT seq clk done rst_n dac.1 dac.0 start.1 start.0 vdd vss
X0 a b c sky130_fd_sc_hd__inv_1
.ENDS seq
"""
VERILOG = """module seq(clk, done, rst_n, dac, start);
  input clk;
  wire clk;
  output done;
  input rst_n;
  output [1:0] dac;
  input [1:0] start;
endmodule
"""


def write(tmp_path, spice=SPICE, verilog=VERILOG):
    (tmp_path / "g.spice").write_text(spice)
    (tmp_path / "g.v").write_text(verilog)
    proc = subprocess.run([sys.executable, str(ROOT / "flow" / "cosim.py"), str(tmp_path / "g.spice"),
                           str(tmp_path / "g.v"), str(tmp_path / "w.v"), str(tmp_path / "w.spice")],
                          capture_output=True, text=True)
    return proc.returncode


def test_known_wrapper(tmp_path):
    assert write(tmp_path) == 0
    top = (tmp_path / "w.v").read_text()
    # d_cosim lists a vector from its most significant bit: clk rst_n start.1 start.0
    assert "input  wire [3:0] inputs" in top
    assert ".clk(inputs[3])" in top and ".rst_n(inputs[2])" in top
    assert ".start({inputs[1], inputs[0]})" in top
    assert ".done(outputs[2])" in top and ".dac({outputs[1], outputs[0]})" in top
    sub = (tmp_path / "w.spice").read_text()
    assert ".subckt seq clk done rst_n dac1 dac0 start1 start0 vdd vss" in sub
    assert "aseq [clk_d rst_n_d start1_d start0_d] [done_d dac1_d dac0_d] seq_icarus" in sub


def test_bits_listed_low_first_keep_their_places(tmp_path):
    spice = SPICE.replace("dac.1 dac.0", "dac.0 dac.1")
    assert write(tmp_path, spice=spice) == 0
    top = (tmp_path / "w.v").read_text()
    # dac.0 is listed first, so it is the higher bit of the output vector
    assert ".dac({outputs[0], outputs[1]})" in top


@pytest.mark.parametrize("spice, verilog", [
    (SPICE, VERILOG.replace("  input rst_n;\n", "")),            # no direction
    (SPICE.replace(" rst_n", ""), VERILOG),                      # a port left out
    (SPICE.replace("dac.1", "dac.2"), VERILOG),                  # bit out of range
    (SPICE.replace("dac.1 dac.0", "dac.0"), VERILOG),            # a bit missing
    (SPICE.replace(" vss", ""), VERILOG),                        # no supply
    (SPICE.replace(".SUBCKT seq", ".SUBCKT other"), VERILOG),    # no subcircuit seq
    (SPICE, "garbled\n"),
])
def test_bad_port_lists_fail(tmp_path, spice, verilog):
    assert write(tmp_path, spice, verilog) == 2
    assert not (tmp_path / "w.v").exists()


def joined(text):
    return re.sub(r"\n\+", " ", text)


def test_project_views_share_one_port_list():
    gates = cosim.spice_ports((ROOT / "spice" / "seq_gates.spice").read_text())
    view = cosim.spice_ports((ROOT / "spice" / "seq_cosim.spice").read_text())
    assert view == [cosim.node(p) for p in gates]


def test_ip_top_connects_each_port_of_seq():
    gates = cosim.spice_ports((ROOT / "spice" / "seq_gates.spice").read_text())
    top = joined((ROOT / "spice" / "shaft_trip.spice").read_text())
    nets = re.search(r"^xseq\s+(.*)\s+seq\s*$", top, re.M).group(1).split()
    assert len(nets) == len(gates)
    expected = {"rst_n": "test_en"}
    for port, net in zip(gates, nets):
        name, bit = cosim.split(port)
        want = expected.get(name, name)
        if bit is not None:
            want = {"dac": "d", "trip_code": "trip", "start": "start"}[name] + str(bit)
        assert net == want, f"seq port {port} on net {net}"
