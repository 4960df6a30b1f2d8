import pytest

from scripts import gen_sequencer_spice as gen

KIT = """* kit
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
X1 VGND A X VNB sky130_fd_pr__nfet_01v8 w=1u l=0.15u
.ends
"""


def netlist(extra=""):
    ports = " ".join(f"input {name};" if name not in ("VDD", "VSS") else f"inout {name};"
                     for name in ("clk", "cen", "wen", "sleep", "rstn", "VDD", "VSS"))
    buses = "input [3:0] a; input [15:0] d; output [3:0] a_q; output [15:0] d_q;"
    outputs = " ".join(f"output {name};" for name in ("en", "we", "rd", "clamp", "iso", "hdrn", "ready"))
    return f"""module sram_sequencer (clk);
 {ports} {buses} {outputs}
 wire \\state[4] ;
 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 sky130_fd_sc_hd__buf_2 output1 (.A(\\state[4] ), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD), .X(a_q[2]));
 sky130_fd_sc_hd__buf_2 clkload0 (.A(clk), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 {extra}
endmodule
"""


def test_cells_and_ports():
    lines = gen.spice(netlist(), "kit.spice", KIT, "pg.v")
    assert f".subckt sram_sequencer_gates {' '.join(gen.PORTS)}" in lines
    assert "xoutput1 n_state_4_ VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__buf_2" in lines
    assert "xclkload0 CLK VSS VSS VDD VDD nc_clkload0_X sky130_fd_sc_hd__buf_2" in lines
    assert not any("FILLER" in line for line in lines if not line.startswith("*"))
    assert "* 1 sky130_fd_sc_hd__fill_1" in lines
    assert ".include kit.spice" in lines


@pytest.mark.parametrize("extra", ["assign we = rd;",
                                   "sky130_fd_sc_hd__buf_2 tie (.A(1'b0), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));",
                                   "sky130_fd_sc_hd__buf_2 bare (.A(clk), .VGND(VSS), .VNB(VSS), .VPWR(VDD));",
                                   "sky130_fd_sc_hd__nand2_1 other (.A(clk));"])
def test_unexpected_netlists_fail(extra):
    with pytest.raises(gen.NetlistError):
        gen.spice(netlist(extra), "kit.spice", KIT, "pg.v")
